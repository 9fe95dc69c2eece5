* novrix column alone: four in-place XORs of row 0 with row 1 into row 0, whose results alternate, ideal controls
* Every control comes from an ideal source with the delay line's timing at tt, code 6 (history bench, tt), so the
* deck holds the drawn column and nothing else. The word-line pulse is searched, as the trim does, so that the
* bitline of the column whose operand A holds 0 stands at half the supply as word line B rises.
.param vdd=1.2 pulse=0.45n
* clock edges every 10 ns from 0.5 ns; 60 ps control edges; the gap between the word lines and the sense window
.param first=0.5n period=10n edge=60p gap=0.18n sense=0.3n
* compute: latches cleared, precharge off, word line A, gap, word line B, sense, capture of dout
.param clear_at={first + 0.5n} clear_width=0.85n precharge_off={first + 1.35n} line_a={first + 1.47n}
.param line_b={line_a + pulse + gap} sense_at={line_b + pulse} sense_end={sense_at + sense}
* write-back from the falling edge: precharge off, write enable, word line D, all to just after the next edge
.param write_precharge_off={first + 5.52n} write_enable={first + 5.84n} line_d={first + 6.16n}

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vssa vssa 0 0

vclr clr 0 pulse(0 {vdd} {clear_at} {edge} {edge} {clear_width - edge} {period})
* precharge is off (pre_n high) from before word line A to 0.12 ns after sense, and through the write-back
vpre_compute pre_n pre_write pulse(0 {vdd} {precharge_off} {edge} {edge} {sense_end + 0.12n - precharge_off - edge} {period})
vpre_write pre_write 0 pulse(0 {vdd} {write_precharge_off} {edge} {edge} {first + 10.74n - write_precharge_off - edge} {period})
* row 0 is operand A and destination D, row 1 is operand B
vline_a wl_ad line_d_node pulse(0 {vdd} {line_a} {edge} {edge} {pulse - edge} {period})
vline_d line_d_node 0 pulse(0 {vdd} {line_d} {edge} {edge} {first + 10.72n - line_d - edge} {period})
vline_b wlb 0 pulse(0 {vdd} {line_b} {edge} {edge} {pulse - edge} {period})
vse se 0 pulse(0 {vdd} {sense_at} {edge} {edge} {sense - edge} {period})
vcapture capture 0 pulse(0 {vdd} {sense_end + 0.1n} {edge} {edge} {1.22n - edge} {period})
vcapture_n capture_n 0 pulse({vdd} 0 {sense_end + 0.2n} {edge} {edge} {1.22n - edge} {period})
vwrite wb 0 pulse(0 {vdd} {write_enable} {edge} {edge} {first + 10.42n - write_enable - edge} {period})

* two columns: row 0 starts at 0 in the first and at 1 in the second, row 1 holds 1 in both
xcol wl_ad wlb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se capture capture_n clr 0 0 0 0 wb dout_first vdd vddp vssa 0 novrix_column
xsecond wl_ad wlb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se capture capture_n clr 0 0 0 0 wb dout_second vdd vddp vssa 0 novrix_column
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xsecond.xcell0.q)={vdd} v(xsecond.xcell0.qb)=0 v(xsecond.xcell1.q)={vdd} v(xsecond.xcell1.qb)=0
.options klu

.save v(vdd) v(wlb) v(xcol.bl) v(xcol.xcell0.q) v(xsecond.xcell0.q) v(xcol.and_q) v(xsecond.and_q) v(xcol.nor_q)
.save v(xsecond.nor_q) v(dout_first) v(dout_second)

.control
* The pulse search: halve the interval of pulses for 7 steps, 6 ps at the end. A longer pulse discharges more,
* so a bitline above half the supply as word line B rises asks for a longer one. The interval lives in shell
* variables, because every tran starts a new plot.
set failed = 0
set shortest = 0.2e-9
set longest = 1.0e-9
foreach step 1 2 3 4 5 6 7
  let trial = ($shortest + $longest) / 2
  set trial_pulse = "$&trial"
  alterparam pulse = $trial_pulse
  reset
  tran 20p 4.5n 0 20p
  let supply = 1e6
  let bitline_at_b = 1e6
  meas tran supply find v(vdd) at=0.2n
  let half = supply / 2
  meas tran bitline_at_b find v(xcol.bl) when v(wlb)=$&half rise=1
  if bitline_at_b > 1e5
    echo "Error: no bitline value as word line B rose, pulse $trial_pulse"
    set failed = 1
  else
    if bitline_at_b > half
      set shortest = $trial_pulse
    else
      set longest = $trial_pulse
    end
  end
end
let chosen = ($shortest + $longest) / 2
set chosen_pulse = "$&chosen"
alterparam pulse = $chosen_pulse
reset
tran 10p 41.6n 0 20p
let supply = 1e6
let bitline_at_b = 1e6
meas tran supply find v(vdd) at=0.2n
let half = supply / 2
meas tran bitline_at_b find v(xcol.bl) when v(wlb)=$&half rise=1
if supply > 1e5 | bitline_at_b > 1e5
  echo "Error: no supply or bitline level at the chosen pulse"
  set failed = 1
end
let errors = 0
foreach start 0 1
  set column = xcol
  set output = dout_first
  set stored_node = v(xcol.xcell0.q)
  if $start = 1
    set column = xsecond
    set output = dout_second
    set stored_node = v(xsecond.xcell0.q)
  end
  let state = $start
  foreach cycle 0 1 2 3
    let latched_at = $cycle * 10e-9 + 0.5e-9 + 4.9e-9
    let stored_at = $cycle * 10e-9 + 0.5e-9 + 9.9e-9
    let held_at = $cycle * 10e-9 + 0.5e-9 + 11.0e-9
    let and_level = 1e6
    let nor_level = 1e6
    let stored = 1e6
    let held = 1e6
    meas tran and_level find v({$column}.and_q) at=$&latched_at
    meas tran nor_level find v({$column}.nor_q) at=$&latched_at
    meas tran stored find $stored_node at=$&stored_at
* dout must still hold 1 ns after the next edge, past the latch clear and before that cycle's sense
    meas tran held find v($output) at=$&held_at
    if and_level > 1e5 | nor_level > 1e5 | stored > 1e5 | held > 1e5
      echo "Error: no latch or cell value in $column, cycle $cycle"
      set failed = 1
    end
    let and_bit = and_level gt half
    let nor_bit = nor_level gt half
    let stored_bit = stored gt half
    let held_bit = held gt half
    let errors = errors + (and_bit ne state) + (nor_bit ne 0) + (stored_bit ne (1 - state)) + (held_bit ne (1 - state))
    let state = 1 - state
    echo "$column cycle $cycle: and $&and_level nor $&nor_level stored $&stored dout $&held"
  end
end
if $failed = 0
  let pulse_ns = $chosen_pulse * 1e9
  let bitline_error_mv = (bitline_at_b - half) * 1000
  echo "pulse_ns = $&pulse_ns"
  echo "bitline_error_mv = $&bitline_error_mv"
  echo "errors = $&errors"
end
rusage
.endc
.end
