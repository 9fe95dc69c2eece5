* trim search on a stand-in bitline that never sees word line B rise
.param vdd=1.2 trim_code=0
vdd vdd 0 {vdd}
vwlb wlb 0 0
.subckt column port
vbl bl 0 {0.3 + 0.08 * trim_code}
rbl bl port 1k
.ends
xcol port column
.include ../../benches/trim_search.inc
.end
