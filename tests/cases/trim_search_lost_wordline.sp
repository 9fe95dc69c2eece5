* trim search on a stand-in bitline that falls 80 mV a code, whose word line B stays low from code 4 up
.param vdd=1.2 trim_code=0
vdd vdd 0 {vdd}
vwlb wlb 0 pwl(0 0 1n 0 1.05n {trim_code < 4 ? vdd : 0})
.subckt column port
vbl bl 0 {0.9 - 0.08 * trim_code}
rbl bl port 1k
.ends
xcol port column
.include ../../benches/trim_search.inc
.end
