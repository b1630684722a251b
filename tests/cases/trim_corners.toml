# Figures of the production trim, typed in from
#   signoff sim doc/records/trim_search.toml trim_search --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0 -j 4
# by make records (doc/records/trim_search.txt; lna_core extracted, its circuit unchanged since
# commit cc4168b, lna_bias and the logic from their schematics; the routine that reads the
# roll-off from the current). Replace every table from a new run of the same command when the
# circuit changes.
#
# [typical] is the typical table (tt, no mismatch, 27 C, 1.8 V) as trim_search prints it:
# current_ma is typical_current_ma, gain_test_db is typical_test_db (0.9 GHz, code 8),
# gain_mid_db is typical_code0_db to typical_code15_db, and sheet_current_ma and sheet_rolloff_db
# are typical_sheet90_* and typical_sheet110_* (code 8, every res_high_po resistor times 0.9 and
# 1.1).
#
# Each [corner.NAME] is one die on transistors. current_ma and gain_test_db are the tester's
# (tester_current_ma, tester_gain_db at 27 C and 1.8 V), tester_mid_db is tester_code0_db to
# tester_code15_db, the mid-band gain of each code at the tester's 27 C and 1.8 V, and gain_mid_db
# is corner_code0_db to corner_code15_db, the same at the corner's own supply and temperature.

[typical]
current_ma = 10.6090
gain_test_db = 11.5985
gain_mid_db = [10.1297, 10.5083, 10.8443, 11.1463, 11.4212, 11.6736, 11.9077, 12.1270,
           12.3348, 12.5325, 12.7227, 12.9073, 13.0887, 13.2686, 13.4499, 13.6375]
sheet_current_ma = [12.0249, 9.4877]
sheet_rolloff_db = [0.6318, 0.8420]

[corner.tt]
current_ma = 10.6090
gain_test_db = 11.5985
tester_mid_db = [10.1297, 10.5083, 10.8443, 11.1463, 11.4212, 11.6736, 11.9077, 12.1270,
           12.3348, 12.5325, 12.7227, 12.9073, 13.0887, 13.2686, 13.4499, 13.6375]
gain_mid_db = [10.1297, 10.5083, 10.8443, 11.1463, 11.4212, 11.6736, 11.9077, 12.1270,
           12.3348, 12.5325, 12.7227, 12.9073, 13.0887, 13.2686, 13.4499, 13.6375]

[corner.ss_cold]
current_ma = 9.3624
gain_test_db = 12.1112
tester_mid_db = [10.7648, 11.1476, 11.4871, 11.7921, 12.0692, 12.3233, 12.5584, 12.7780,
           12.9852, 13.1815, 13.3693, 13.5505, 13.7271, 13.9007, 14.0738, 14.2509]
gain_mid_db = [10.4136, 10.8124, 11.1675, 11.4875, 11.7788, 12.0464, 12.2942, 12.5257,
           12.7440, 12.9507, 13.1480, 13.3377, 13.5216, 13.7010, 13.8777, 14.0551]

[corner.ff_hot]
current_ma = 12.4728
gain_test_db = 10.8980
tester_mid_db = [9.2900, 9.6677, 10.0031, 10.3049, 10.5802, 10.8336, 11.0692, 11.2909,
           11.5019, 11.7038, 11.8991, 12.0901, 12.2792, 12.4685, 12.6610, 12.8619]
gain_mid_db = [9.3236, 9.7040, 10.0419, 10.3459, 10.6230, 10.8782, 11.1155, 11.3387,
           11.5512, 11.7545, 11.9513, 12.1437, 12.3342, 12.5248, 12.7183, 12.9197]

[corner.ss_hot]
current_ma = 9.3624
gain_test_db = 12.1112
tester_mid_db = [10.7648, 11.1476, 11.4871, 11.7921, 12.0692, 12.3233, 12.5584, 12.7780,
           12.9852, 13.1815, 13.3693, 13.5505, 13.7271, 13.9007, 14.0738, 14.2509]
gain_mid_db = [10.6917, 11.0766, 11.4168, 11.7213, 11.9970, 12.2489, 12.4812, 12.6974,
           12.9006, 13.0926, 13.2757, 13.4519, 13.6231, 13.7908, 13.9576, 14.1273]

[corner.ff_cold]
current_ma = 12.4728
gain_test_db = 10.8980
tester_mid_db = [9.2900, 9.6677, 10.0031, 10.3049, 10.5802, 10.8336, 11.0692, 11.2909,
           11.5019, 11.7038, 11.8991, 12.0901, 12.2792, 12.4685, 12.6610, 12.8619]
gain_mid_db = [9.5097, 9.8830, 10.2155, 10.5157, 10.7902, 11.0436, 11.2798, 11.5024,
           11.7147, 11.9180, 12.1148, 12.3073, 12.4979, 12.6885, 12.8824, 13.0853]

# Tester currents of the 30 mismatch samples at tt, the lowest and the highest, from
#   signoff sim signoff/dunwakelna.toml trim --corner tt --samples 30
# on the circuit of commit b1bae17 (tester_current_ma=8.9242..12.537, sigma 8.4% of the typical
# 10.609 mA). The sign-off's own mismatch run at tt trims every sample of it.
[mismatch]
current_ma = [8.9242, 12.5370]
