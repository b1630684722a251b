# Figures of the production trim, typed in from
#   signoff sim doc/records/trim_search.toml trim_search --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0
# by make records (doc/records/trim_search.txt; lna_core extracted, lna_bias and the logic
# from their schematics). Replace every table from a new run of the same command when the circuit changes.
#
# [typical] is the typical model (tt, no mismatch, 27 C, 1.8 V) as trim_search prints it:
# current_ma is typical_current_ma, gain_test_db is typical_test_db (0.9 GHz, code 8) and
# gain_mid_db is typical_code0_db to typical_code15_db.
#
# Each [corner.NAME] is one die on transistors. current_ma and gain_test_db are the tester's
# (tester_current_ma, tester_gain_db at 27 C and 1.8 V), and gain_mid_db is corner_code0_db to
# corner_code15_db, the mid-band gain of each code at the corner's own supply and temperature.

[typical]
current_ma = 10.5349
gain_test_db = 12.5407
gain_mid_db = [10.3692, 11.1269, 11.6762, 12.0928, 12.4195, 12.6823, 12.8979, 13.0778,
           13.2299, 13.3599, 13.4722, 13.5698, 13.6553, 13.7307, 13.7973, 13.8565]

[corner.tt]
current_ma = 10.5349
gain_test_db = 12.4863
gain_mid_db = [10.3274, 11.0820, 11.6292, 12.0441, 12.3699, 12.6319, 12.8470, 13.0264,
           13.1784, 13.3084, 13.4207, 13.5183, 13.6041, 13.6795, 13.7464, 13.8056]

[corner.ss_cold]
current_ma = 9.2475
gain_test_db = 13.0242
gain_mid_db = [10.0264, 10.8478, 11.4513, 11.9137, 12.2796, 12.5760, 12.8209, 13.0262,
           13.2007, 13.3507, 13.4808, 13.5943, 13.6942, 13.7824, 13.8608, 13.9304]

[corner.ff_hot]
current_ma = 12.4349
gain_test_db = 11.7345
gain_mid_db = [9.6932, 10.4287, 10.9598, 11.3606, 11.6741, 11.9252, 12.1307, 12.3013,
           12.4456, 12.5682, 12.6738, 12.7652, 12.8453, 12.9153, 12.9772, 13.0317]

[corner.ss_hot]
current_ma = 9.2475
gain_test_db = 13.0242
gain_mid_db = [10.6710, 11.4776, 12.0651, 12.5118, 12.8630, 13.1458, 13.3780, 13.5714,
           13.7346, 13.8736, 13.9929, 14.0953, 14.1836, 14.2592, 14.3232, 14.3757]

[corner.ff_cold]
current_ma = 12.4349
gain_test_db = 11.7345
gain_mid_db = [9.9265, 10.6266, 11.1323, 11.5141, 11.8133, 12.0530, 12.2495, 12.4129,
           12.5515, 12.6695, 12.7716, 12.8602, 12.9382, 13.0068, 13.0679, 13.1222]

# Tester currents of the 30 mismatch samples at tt, the lowest and the highest, from
#   signoff sim signoff/dunwakelna.toml trim --corner tt --samples 30
# on the circuit of commit 99e227b (tester_current_ma=8.2307..11.583, sigma 0.766, against a
# typical 9.8806 mA then). That run was not repeated on the present circuit, whose typical
# current is 10.535 mA. The sign-off's own mismatch run at tt trims every sample of it.
[mismatch]
current_ma = [8.2307, 11.5827]
