# Record run read past its stops

The pump bench's record run decides each bit at a stop of the transient: it reads q at the last point, alters the next trial code and sets the next stop. When one stop did not fire, the run went on to its end, every later stop was set in the past and ignored by ngspice with only a warning, and every later decision read the run's last point. The bench printed a restore error of 654.7 mV for a DAC that it had never asked to rise (failure note "DAC output stops rising in one mismatch sample"). Nothing in the bench compared the instant read with the instant planned.

The control now echoes the time reached at every stop (record_read_I_B_s, record_start_I_s, probe_step_K_s), and the bench fails with the name of the first read that lies more than 100 ps (one source edge) from its plan, or with the warning's text where the log holds it. The stops are `stop when time ge`, each deleted once it has fired. A stop on a source's corner can pause one 10 ps step after it, which the first run with these stops showed at the start of the second record (8300.01 ns against 8300.00 ns), so the check allows one edge and no more. Unit tests give the check a run whose read time differs from its plan, a read 1 ns late, a missing and a non-finite read, and the warning, and each must fail.
