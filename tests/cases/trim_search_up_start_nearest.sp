* trim search on a stand-in bitline 10 mV above half the supply at code 3 and 70 mV below it at code 4
.param vdd=1.2 trim_code=0
vdd vdd 0 {vdd}
vwlb wlb 0 pwl(0 0 1n 0 1.05n {vdd})
.subckt column port
vbl bl 0 {0.85 - 0.08 * trim_code}
rbl bl port 1k
.ends
xcol port column
.include ../../benches/trim_search.inc
.end
