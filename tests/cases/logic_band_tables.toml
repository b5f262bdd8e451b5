# ==============================================================================
# logic_band_tables.toml         oscillator figures for the logic bench plant
# ==============================================================================

# Figures printed by the oscillator bench on the schematic, typed in from the
# runs named in each table. f_low and f_high are every band at group 0 with
# vctrl at 0.4 and 1.3 V (f_bNN_v04_ghz, f_bNN_v13_ghz). The gain rows are
# kvco_bBB_gG_v0509_mhzv and kvco_bBB_gG_v0913_mhzv for bands 3, 6 and 9,
# groups 0 to 3, slopes over 0.5 to 0.9 V and 0.9 to 1.3 V.

[tt]
run  = "signoff sim signoff/olovar.toml vco --corner tt"
vdd  = 1.8
f_low_ghz  = [
    3.19367, 3.16177, 3.13184, 3.10193,
    3.07475, 3.04634, 3.01956, 2.99259,
    2.96951, 2.94383, 2.91961, 2.89515,
    2.87296, 2.84961, 2.82751, 2.80519,
]
f_high_ghz = [
    3.26451, 3.23056, 3.19877, 3.16685,
    3.13805, 3.10793, 3.07978, 3.05134,
    3.02703, 2.99997, 2.97448, 2.94876,
    2.92546, 2.90094, 2.87783, 2.85444,
]

[tt.gain_mhz_per_v.b03]
g0 = [  81.708,   73.221]
g1 = [  95.884,   85.990]
g2 = [ 109.895,   98.792]
g3 = [ 123.711,  111.577]

[tt.gain_mhz_per_v.b06]
g0 = [  76.240,   67.712]
g1 = [  89.347,   80.000]
g2 = [ 102.354,   92.293]
g3 = [ 115.199,  104.559]

[tt.gain_mhz_per_v.b09]
g0 = [  71.252,   63.140]
g1 = [  83.483,   74.898]
g2 = [  95.609,   86.659]
g3 = [ 107.582,   98.446]

[ss_hot]
run  = "signoff sim signoff/olovar.toml vco --corner ss_hot"
vdd  = 1.71
f_low_ghz  = [
    3.11186, 3.07839, 3.04719, 3.01554,
    2.98748, 2.95745, 2.92934, 2.90082,
    2.87748, 2.85026, 2.82471, 2.79875,
    2.77575, 2.75093, 2.72765, 2.70392,
]
f_high_ghz = [
    3.17689, 3.14168, 3.10909, 3.07586,
    3.04653, 3.01504, 2.98559, 2.95572,
    2.93130, 2.90283, 2.87622, 2.84911,
    2.82497, 2.79909, 2.77497, 2.75024,
]

[ss_hot.gain_mhz_per_v.b03]
g0 = [  85.606,   46.115]
g1 = [ 101.808,   53.577]
g2 = [ 117.956,   61.053]
g3 = [ 134.039,   68.565]

[ss_hot.gain_mhz_per_v.b06]
g0 = [  80.346,   42.726]
g1 = [  95.666,   49.810]
g2 = [ 110.975,   56.888]
g3 = [ 126.241,   63.985]

[ss_hot.gain_mhz_per_v.b09]
g0 = [  75.680,   39.535]
g1 = [  90.297,   46.304]
g2 = [ 104.856,   53.108]
g3 = [ 119.384,   59.927]

[ff_cold]
run  = "signoff sim signoff/olovar.toml vco --corner ff_cold"
vdd  = 1.89
f_low_ghz  = [
    3.26363, 3.23305, 3.20410, 3.17529,
    3.14864, 3.12137, 3.09551, 3.06979,
    3.04672, 3.02220, 2.99892, 2.97555,
    2.95401, 2.93173, 2.91060, 2.88933,
]
f_high_ghz = [
    3.32841, 3.29599, 3.26530, 3.23479,
    3.20666, 3.17785, 3.15056, 3.12332,
    3.09900, 3.07330, 3.04880, 3.02431,
    3.00171, 2.97837, 2.95625, 2.93398,
]

[ff_cold.gain_mhz_per_v.b03]
g0 = [  60.312,   84.316]
g1 = [  71.288,   99.155]
g2 = [  81.976,  114.069]
g3 = [  92.455,  129.048]

[ff_cold.gain_mhz_per_v.b06]
g0 = [  55.261,   78.544]
g1 = [  65.291,   92.504]
g2 = [  74.773,  106.559]
g3 = [  84.374,  120.695]

[ff_cold.gain_mhz_per_v.b09]
g0 = [  50.844,   73.386]
g1 = [  60.111,   86.558]
g2 = [  69.153,   99.737]
g3 = [  77.979,  113.069]
