# Stand-ins for the standby deck's measures. The XOR of rows 3 and 12 is 0xcaca.
# Levels are in mV and uA. cells lists [row, bit, q_mv, qb_mv] for cells that do not hold the expected bit.
# supply_mv, the array supply's two readings, is 1020 and 1021 mV where it is not given.

[settled]
source_mv = [251.0, 254.0]
supply_mv = [1021.0, 1018.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
leakage_ua = 0.42
source_drift_mv = 3.0
supply_drift_mv = -3.0
wake_xor_errors = 0
stored_errors = 0

[settled_falling]
source_mv = [254.0, 251.0]
supply_mv = [1018.0, 1021.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
leakage_ua = 0.42
source_drift_mv = -3.0
supply_drift_mv = 3.0
wake_xor_errors = 0
stored_errors = 0

[rising_source]
source_mv = [250.0, 256.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
source_drift_mv = 6.0
error = "vssa or vdda moved"
absent = ["leakage_ua"]

[falling_source]
source_mv = [256.0, 250.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
source_drift_mv = -6.0
error = "vssa or vdda moved"
absent = ["leakage_ua"]

[falling_array_supply]
source_mv = [251.0, 252.0]
supply_mv = [1026.0, 1020.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
supply_drift_mv = -6.0
error = "vdda moved"
absent = ["leakage_ua"]

[rising_array_supply]
source_mv = [252.0, 251.0]
supply_mv = [1020.0, 1026.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
supply_drift_mv = 6.0
error = "vdda moved"
absent = ["leakage_ua"]

[current_into_supply]
source_mv = [251.0, 251.0]
sleep_ua = -0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
error = "delivered no current"
absent = ["leakage_ua"]

[two_wrong_result_bits]
source_mv = [251.0, 251.0]
sleep_ua = 0.8
dout_xor = 0xcbc8
dout_hold = 0xcbc8
leakage_ua = 0.8
wake_xor_errors = 4
stored_errors = 0

[dout_falls_in_the_idle_cycle]
source_mv = [251.0, 251.0]
sleep_ua = 0.8
dout_xor = 0xcaca
dout_hold = 0x0000
wake_xor_errors = 8
stored_errors = 0

[unsettled_bias]
source_mv = [251.0, 251.0]
sleep_ua = 0.8
dout_xor = 0xffff
dout_hold = 0xffff
cells = [[9, 0, 1320.0, 250.0], [9, 2, 1320.0, 250.0], [9, 4, 1320.0, 250.0], [9, 5, 1320.0, 250.0],
         [9, 8, 1320.0, 250.0], [9, 10, 1320.0, 250.0], [9, 12, 1320.0, 250.0], [9, 13, 1320.0, 250.0]]
wake_xor_errors = 16
stored_errors = 8

[disturbed_cells]
source_mv = [251.0, 251.0]
sleep_ua = 0.8
dout_xor = 0xcaca
dout_hold = 0xcaca
cells = [[0, 15, 250.0, 1320.0], [3, 0, 700.0, 700.0], [12, 7, 1320.0, 1320.0]]
stored_errors = 3

[no_array_source]
missing = "source"
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
error = "no such vector"
absent = ["leakage_ua", "source_drift_mv"]

[no_array_supply]
missing = "array_supply"
source_mv = [251.0, 251.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
error = "no such vector"
absent = ["leakage_ua", "supply_drift_mv"]

[no_cell]
missing = "cell"
source_mv = [251.0, 251.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
error = "stored_errors: no such variable"
absent = ["stored_errors"]

[run_ends_in_sleep]
finish = "0.6u"
source_mv = [251.0, 251.0]
sleep_ua = 0.42
dout_xor = 0xcaca
dout_hold = 0xcaca
error = "failed"
absent = ["leakage_ua", "source_drift_mv", "wake_xor_errors", "stored_errors"]
