* novrix word-line driver into a 25 fF word line

.param vdd=1.2
.param edge=40p
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddp vddp 0 pwl(0 {vdd} 16n {vdd} 16.5n 0 20n 0 20.5n {vdd})

* selects are static, pulses come from the delay line
vsa sa 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 10n 0 10.05n {vdd} 13n {vdd} 13.05n 0)
vsb sb 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0)
vsd sd 0 pwl(0 0 6n 0 6.05n {vdd} 9.5n {vdd} 9.55n 0)
vpa pa 0 pwl(0 0 1n 0 {1n+edge} {vdd} 1.3n {vdd} {1.3n+edge} 0
+ 11n 0 {11n+edge} {vdd} 11.3n {vdd} {11.3n+edge} 0
+ 14n 0 {14n+edge} {vdd} 14.3n {vdd} {14.3n+edge} 0
+ 17n 0 {17n+edge} {vdd} 17.3n {vdd} {17.3n+edge} 0)
vpb pb 0 pwl(0 0 4n 0 {4n+edge} {vdd} 4.3n {vdd} {4.3n+edge} 0)
vwb wb 0 pwl(0 0 7n 0 {7n+edge} {vdd} 8n {vdd} {8n+edge} 0)
vclamp clamp 0 pwl(0 0 10n 0 {10n+edge} {vdd} 12.5n {vdd} {12.5n+edge} 0 15.5n 0 {15.5n+edge} {vdd})

xdut sa sb sd pa pb wb clamp wl vddp 0 novrix_wordline_driver
cwl wl 0 25f

.tran 2p 22n 0 2p
.save v(wl) v(pa) v(pb) v(wb) v(vdd)

.control
run
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
meas tran pa_width trig v(pa) val=$&half rise=1 targ v(pa) val=$&half fall=1
meas tran wl_delay_rise trig v(pa) val=$&half rise=1 targ v(wl) val=$&half rise=1
meas tran wl_delay_fall trig v(pa) val=$&half fall=1 targ v(wl) val=$&half fall=1
meas tran wl_rise trig v(wl) val=$&low rise=1 targ v(wl) val=$&high rise=1
meas tran wl_fall trig v(wl) val=$&high fall=1 targ v(wl) val=$&low fall=1
meas tran wl_width_a trig v(wl) val=$&half rise=1 targ v(wl) val=$&half fall=1
meas tran pb_width trig v(pb) val=$&half rise=1 targ v(pb) val=$&half fall=1
meas tran wl_width_b trig v(wl) val=$&half rise=2 targ v(wl) val=$&half fall=2
meas tran wb_width trig v(wb) val=$&half rise=1 targ v(wb) val=$&half fall=1
meas tran wl_width_d trig v(wl) val=$&half rise=3 targ v(wl) val=$&half fall=3
meas tran wl_clamped_max max v(wl) from=10.2n to=13n
meas tran wl_unselected_max max v(wl) from=13.2n to=15.4n
meas tran wl_vddp_off_max max v(wl) from=15.6n to=22n


let delay_rise_ps = wl_delay_rise*1e12
let delay_fall_ps = wl_delay_fall*1e12
let rise_ps = wl_rise*1e12
let fall_ps = wl_fall*1e12
let width_a_error_ps = (wl_width_a-pa_width)*1e12
let width_b_error_ps = (wl_width_b-pb_width)*1e12
let width_d_error_ps = (wl_width_d-wb_width)*1e12
let width_mismatch_pct = 100*abs(wl_width_b-wl_width_a)/wl_width_a
let clamped_mv = wl_clamped_max*1e3
let unselected_mv = wl_unselected_max*1e3
let vddp_off_mv = wl_vddp_off_max*1e3
echo "wl_delay_rise_ps = $&delay_rise_ps"
echo "wl_delay_fall_ps = $&delay_fall_ps"
echo "wl_rise_ps = $&rise_ps"
echo "wl_fall_ps = $&fall_ps"
echo "wl_width_error_a_ps = $&width_a_error_ps"
echo "wl_width_error_b_ps = $&width_b_error_ps"
echo "wl_width_error_d_ps = $&width_d_error_ps"
echo "wl_width_mismatch_pct = $&width_mismatch_pct"
echo "wl_clamped_max_mv = $&clamped_mv"
echo "wl_unselected_max_mv = $&unselected_mv"
echo "wl_vddp_off_max_mv = $&vddp_off_mv"
rusage
.endc

.end
