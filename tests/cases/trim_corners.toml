# Figures of the production trim, typed in from
#   signoff sim doc/records/trim_search.toml trim_search --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0
# on the circuit of commit 99e227b (lna_core extracted, lna_bias and the logic from their
# schematics). Replace every table from a new run of the same command when the circuit changes.
#
# [typical] is the typical model (tt, no mismatch, 27 C, 1.8 V) as trim_search prints it:
# current_ma is typical_current_ma, gain_test_db is typical_test_db (0.9 GHz, code 8) and
# gain_mid_db is typical_code0_db to typical_code15_db.
#
# Each [corner.NAME] is one die on transistors. current_ma and gain_test_db are the tester's
# (tester_current_ma, tester_gain_db at 27 C and 1.8 V), and gain_mid_db is corner_code0_db to
# corner_code15_db, the mid-band gain of each code at the corner's own supply and temperature.

[typical]
current_ma = 9.8806
gain_test_db = 11.9058
gain_mid_db = [9.4922, 10.2643, 10.8282, 11.2577, 11.5953, 11.8670, 12.0900, 12.2757,
           12.4326, 12.5663, 12.6814, 12.7810, 12.8677, 12.9434, 13.0097, 13.0676]

[corner.tt]
current_ma = 9.8806
gain_test_db = 11.8641
gain_mid_db = [9.4634, 10.2324, 10.7942, 11.2221, 11.5586, 11.8296, 12.0521, 12.2374,
           12.3941, 12.5278, 12.6430, 12.7426, 12.8295, 12.9055, 12.9720, 13.0301]

[corner.ss_cold]
current_ma = 8.1593
gain_test_db = 12.5114
gain_mid_db = [8.7964, 9.6235, 10.2296, 10.6920, 11.0558, 11.3487, 11.5891, 11.7893,
           11.9585, 12.1028, 12.2272, 12.3350, 12.4291, 12.5116, 12.5841, 12.6480]

[corner.ff_hot]
current_ma = 12.8341
gain_test_db = 11.5942
gain_mid_db = [9.6800, 10.4157, 10.9498, 11.3539, 11.6698, 11.9226, 12.1287, 12.2992,
           12.4423, 12.5634, 12.6669, 12.7553, 12.8317, 12.8973, 12.9538, 13.0018]

[corner.ss_hot]
current_ma = 8.1593
gain_test_db = 12.5114
gain_mid_db = [10.2677, 11.0334, 11.5852, 12.0003, 12.3228, 12.5792, 12.7867, 12.9565,
           13.0966, 13.2119, 13.3062, 13.3814, 13.4396, 13.4829, 13.5142, 13.5361]

[corner.ff_cold]
current_ma = 12.8341
gain_test_db = 11.5942
gain_mid_db = [9.4675, 10.2799, 10.8649, 11.3043, 11.6452, 11.9162, 12.1359, 12.3170,
           12.4686, 12.5967, 12.7062, 12.8004, 12.8823, 12.9537, 13.0164, 13.0717]

# Tester currents of the 30 mismatch samples at tt, the lowest and the highest, from
#   signoff sim signoff/dunwakelna.toml trim --corner tt --samples 30
# on the same circuit (tester_current_ma=8.2307..11.583, sigma 0.766).
[mismatch]
current_ma = [8.2307, 11.5827]
