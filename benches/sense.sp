* novrix sense: the sense pair and latch on split bitlines, switching at 0.6 vdd and holding at 0.3 vdd
.param vdd=1.2

vdd vddp 0 {vdd}
vbench vbench 0 {vdd}

* bitlines from the bench through 1 kohm onto their own capacitance
* cases every 4 ns: bl high and blb at 0.4 vdd, the mirror, then 0.65 against 0.35 vdd both ways
vbl bl_source 0 pwl(0 {vdd} 1n {vdd} 1.05n {vdd} 3n {vdd} 3.05n {vdd}
+ 5n {vdd} 5.05n {0.4*vdd} 7n {0.4*vdd} 7.05n {vdd}
+ 9n {vdd} 9.05n {0.65*vdd} 11n {0.65*vdd} 11.05n {vdd}
+ 13n {vdd} 13.05n {0.35*vdd} 15n {0.35*vdd} 15.05n {vdd})
vblb blb_source 0 pwl(0 {vdd} 1n {vdd} 1.05n {0.4*vdd} 3n {0.4*vdd} 3.05n {vdd}
+ 5n {vdd} 5.05n {vdd} 7n {vdd} 7.05n {vdd}
+ 9n {vdd} 9.05n {0.35*vdd} 11n {0.35*vdd} 11.05n {vdd}
+ 13n {vdd} 13.05n {0.65*vdd} 15n {0.65*vdd} 15.05n {vdd})
rbl bl_source bl 1k
rblb blb_source blb 1k
xwire_bl bl 0 cparasitic c=16f
xwire_blb blb 0 cparasitic c=16f

* latch clear ahead of each case and sense enable for 0.3 ns in each case, through kit buffers
vclr clr_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.4n 4n)
xclr_buffer clr clr_source vbench 0 sg13g2_buf_2
vse se_source 0 pulse(0 {vdd} 1.6n 50p 50p 0.25n 4n)
xse_buffer se se_source vbench 0 sg13g2_buf_2

xsense bl blb se sa sb vddp vddp 0 novrix_sense
xlatch sa sb clr 0 0 capture capture_n and_q nor_q xr dout vddp 0 novrix_latch
.include capture_lines.inc
xdout_load dout_load dout vbench 0 sg13g2_inv_1

.control
tran 10p 16n 0 10p
let supply = 1e6
meas tran supply find v(vddp) at=0.5n
let failed = supply gt 1e5
let half = supply / 2
let errors = 0
foreach case 0 1 2 3
  let at_time = $case * 4e-9 + 3e-9
  let and_level = 1e6
  let nor_level = 1e6
  meas tran and_level find v(and_q) at=$&at_time
  meas tran nor_level find v(nor_q) at=$&at_time
  if and_level > 1e5 | nor_level > 1e5
    echo "Error: no latch value in case $case"
    let failed = 1
  end
  let and_bit = and_level gt half
  let nor_bit = nor_level gt half
  let and_wanted = $case eq 0
  let nor_wanted = $case eq 1
  let errors = errors + (and_bit ne and_wanted) + (nor_bit ne nor_wanted)
end

* sa switches in the first case and sb in its mirror; sa holds in the third case and sb in the fourth
let switch_high = 1e6
let switch_high_b = 1e6
let hold_high = 1e6
let hold_high_b = 1e6
meas tran switch_high max v(sa) from=1.6n to=2.2n
meas tran switch_high_b max v(sb) from=5.6n to=6.2n
meas tran hold_high max v(sa) from=9.6n to=10.2n
meas tran hold_high_b max v(sb) from=13.6n to=14.2n
if switch_high > 1e5 | switch_high_b > 1e5 | hold_high > 1e5 | hold_high_b > 1e5
  echo "Error: no sense output level"
  let failed = 1
end
if supply > 1e5
  echo "Error: no supply level"
end
if failed = 0
  let hold_margin_mv = (half - max(hold_high, hold_high_b)) * 1000
  let switch_margin_mv = (min(switch_high, switch_high_b) - half) * 1000
  echo "sense_errors = $&errors"
  echo "hold_margin_mv = $&hold_margin_mv"
  echo "switch_margin_mv = $&switch_margin_mv"
end
rusage
.endc
.end
