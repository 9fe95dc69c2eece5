* novrix sleep switch, header, footer and source-bias clamp

.param vdd=1.2
.param edge=100p
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
varray vdd_array 0 {vdd}

vsleep sleep 0 pwl(0 0 40n 0 {40n+edge} {vdd} 5u {vdd} {5u+edge} 0)
vrst rst_n 0 pwl(0 {vdd} 30n {vdd} {30n+edge} 0 35n 0 {35n+edge} {vdd})

xdut sleep rst_n vddp vssa clamp clamp_n vdd 0 novrix_sleep_switch

* periphery on vddp: own capacitance, leakage, 3 mA steady, then one clock-edge spike
cperiphery vddp 0 2p
rperiphery vddp 0 100k
iperiphery vddp 0 pwl(0 0 5n 0 5.2n 3m 15n 3m 15.2n 0 22n 0 22.1n 3m 22.2n 0)

* array on vssa: 1.5 mA reading and writing back, 0.5 uA of leakage in sleep
carray vssa 0 0.3p
iarray vdd_array vssa pwl(0 0 5n 0 5.2n 1.5m 15n 1.5m 15.2n 0.5u)

* word-line clamp gates and precharge clamps, and the gates of the 16 columns' array headers
cclamp clamp 0 40f
xheaders vdd clamp vdd vdd sg13_lv_pmos w=96u l=0.2u
cclamp_n clamp_n 0 40f

.tran 20p 5.3u 0 0.5n
.save v(vddp) v(vssa) v(clamp) v(clamp_n) v(vdd) i(vdd)

.control
run
let supply = v(vdd)[0]

meas tran vddp_loaded find v(vddp) at=14n
meas tran vddp_spike min v(vddp) from=21.9n to=25n
meas tran vssa_awake find v(vssa) at=14n
let clamp_awake = 1e6
let clamp_n_awake = 1e6
let clamp_reset = 1e6
let clamp_n_reset = 1e6
let clamp_sleep = 1e6
let clamp_n_sleep = 1e6
meas tran clamp_awake find v(clamp) at=29n
meas tran clamp_n_awake find v(clamp_n) at=29n
meas tran clamp_reset find v(clamp) at=34n
meas tran clamp_n_reset find v(clamp_n) at=34n
meas tran clamp_sleep find v(clamp) at=4.9u
meas tran clamp_n_sleep find v(clamp_n) at=4.9u
meas tran vssa_sleep find v(vssa) at=4.9u
meas tran vssa_sleep_start find v(vssa) at=3.9u
meas tran vddp_sleep avg v(vddp) from=3.9u to=4.9u
meas tran supply_sleep avg i(vdd) from=3.9u to=4.9u
let wake_level = 0.9*supply
meas tran wake trig v(vddp) val=0.1 td=5u rise=1 targ v(vddp) val=$&wake_level td=5u rise=1
meas tran vssa_woken find v(vssa) at=5.3u

let droop_mv = (supply-vddp_loaded)*1e3
let spike_mv = (supply-vddp_spike)*1e3
let vssa_awake_mv = vssa_awake*1e3
let vssa_sleep_mv = vssa_sleep*1e3
let vssa_drift_mv = (vssa_sleep-vssa_sleep_start)*1e3
let header_na = vddp_sleep/100k*1e9
let own_na = -supply_sleep*1e9 - header_na
let total_na = -supply_sleep*1e9
let wake_ns = wake*1e9
let vssa_woken_mv = vssa_woken*1e3

set clamp_found = 1
if clamp_awake > 1e5 | clamp_n_awake > 1e5 | clamp_reset > 1e5 | clamp_n_reset > 1e5 | clamp_sleep > 1e5 | clamp_n_sleep > 1e5
  echo "Error: no clamp level"
  set clamp_found = 0
end
let clamp_errors = 0
if clamp_awake > 0.1*supply
  let clamp_errors = clamp_errors + 1
end
if clamp_n_awake < 0.9*supply
  let clamp_errors = clamp_errors + 1
end
if clamp_reset < 0.9*supply
  let clamp_errors = clamp_errors + 1
end
if clamp_n_reset > 0.1*supply
  let clamp_errors = clamp_errors + 1
end
if clamp_sleep < 0.9*supply
  let clamp_errors = clamp_errors + 1
end
if clamp_n_sleep > 0.1*supply
  let clamp_errors = clamp_errors + 1
end

echo "vddp_droop_mv = $&droop_mv"
echo "vddp_spike_droop_mv = $&spike_mv"
echo "vssa_awake_mv = $&vssa_awake_mv"
echo "vssa_sleep_mv = $&vssa_sleep_mv"
echo "vssa_sleep_drift_mv = $&vssa_drift_mv"
echo "header_off_na = $&header_na"
echo "switch_sleep_na = $&own_na"
echo "sleep_supply_na = $&total_na"
if $clamp_found = 1
  echo "clamp_errors = $&clamp_errors"
end
echo "wake_ns = $&wake_ns"
echo "vssa_woken_mv = $&vssa_woken_mv"
rusage
.endc

.end
