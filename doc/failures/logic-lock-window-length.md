# logic: four lock windows show lock on a 0.05% error

With lock asserted after four clean windows of 256 reference cycles, a loop held 0.05% slow slips one divider cycle every 2000 reference cycles. A slip clears lock and starts the windows again, but the 1024 cycles that follow a slip can all be clean. In the logic bench's steady_error_0.05pct case run with the LOCK register set to 4, lock was asserted twice in 6000 cycles and shown for 21% of them, and the sequencer took the first assertion as a successful calibration, so cal_fail never rose. Eight windows (2048 cycles) always hold a slip at that error, and with them the same case never shows lock and raises cal_fail after 16 windows. The count of windows is now the LOCK register (4 to 15), with 8 after reset. Lock comes about 1000 cycles later after a cold start, a hop or a standby exit. The gate opens after its own wait at standby exit, and the 16-window limit for cal_fail still leaves eight windows for settling.
