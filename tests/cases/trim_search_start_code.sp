* trim search from start code 6 on a stand-in bitline that falls 80 mV a code and crosses half the supply between codes 1 and 2
.param vdd=1.2 trim_code=0
vdd vdd 0 {vdd}
vwlb wlb 0 pwl(0 0 1n 0 1.05n {vdd})
.subckt column port
vbl bl 0 {0.73 - 0.08 * trim_code}
rbl bl port 1k
.ends
xcol port column
.control
set trim_start_code = 6
.endc
.include ../../benches/trim_search.inc
.end
