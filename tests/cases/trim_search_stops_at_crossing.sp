* trim search on a stand-in bitline that falls 80 mV a code and crosses half the supply between codes 2 and 3
.param vdd=1.2
vdd vdd 0 {vdd}
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vwlb wlb 0 pwl(0 0 1n 0 1.05n {vdd})
.subckt column port trim0 trim1 trim2
bbl bl 0 v=0.77 - 0.08 * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / 1.2
rbl bl port 1k
.ends
xcol port trim0_source trim1_source trim2_source column
.include ../../benches/trim_search.inc
.end
