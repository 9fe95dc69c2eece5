* trim search on a stand-in bitline that falls 140 mV a code, 10 mV above half the supply at code 3 and 130 mV below
* it at code 4, too far below for the code at or below half
.param vdd=1.2
vdd vdd 0 {vdd}
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vwlb wlb 0 pwl(0 0 1n 0 1.05n {vdd})
.subckt column port trim0 trim1 trim2
bbl bl 0 v=1.03 - 0.14 * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / 1.2
rbl bl port 1k
.ends
xcol port trim0_source trim1_source trim2_source column
.include ../../benches/trim_search.inc
.end
