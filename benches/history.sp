* novrix history: row 0 XOR row 1 into row 0, four cycles in a row, so every result differs from the last,
* at the trim code that the trim search finds for the first compute
.param vdd=1.2 trim_code=3
.include column_bench.inc

* row 0 is both operand A and destination D, row 1 is operand B
xdriver_ad vddp 0 vddp pa pb wb_column clamp wl_ad vddp 0 novrix_wordline_driver
xdriver_b 0 vddp 0 pa pb wb_column clamp wlb vddp 0 novrix_wordline_driver
xload_ad 0 wl_ad 0 0 sg13_lv_nmos w=5.6u l=0.13u
xload_b 0 wlb 0 0 sg13_lv_nmos w=5.6u l=0.13u
xwire_ad wl_ad 0 cparasitic c=10f
xwire_b wlb 0 cparasitic c=10f

* two columns: row 0 starts at 0 in the first and at 1 in the second, row 1 holds 1 in both
xcol wl_ad wlb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se capture capture_n clr 0 clamp 0 0 wb_column dout_first vdd vddp vssa 0 novrix_column
xsecond wl_ad wlb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se capture capture_n clr 0 clamp 0 0 wb_column dout_second vdd vddp vssa 0 novrix_column
xcol_load first_load dout_first vbench 0 sg13g2_inv_1
xsecond_load second_load dout_second vbench 0 sg13g2_inv_1
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xsecond.xcell0.q)={vdd} v(xsecond.xcell0.qb)=0 v(xsecond.xcell1.q)={vdd} v(xsecond.xcell1.qb)=0

.save v(vdd) v(xcol.xcell0.q) v(xsecond.xcell0.q) v(xcol.and_q) v(xsecond.and_q) v(xcol.nor_q) v(xsecond.nor_q)
.save v(dout_first) v(dout_second) v(xcol.bl) v(wlb)

* The first column is the trim search's: its row 0 holds 0 and its row 1 holds 1, as in the trim bench.
* On the extracted column the search ends at code 6 or 7 at every corner, so it starts at 6.
.control
set trim_start_code = 6
.endc
.include trim_search.inc

.control
tran 10p 41.6n 0 20p
let supply = 1e6
meas tran supply find v(vdd) at=0.2n
set failed = 0
* the trim search ahead of this block leaves its code in best_code, -1 where it chose none
if $?best_code
  if $best_code < 0
    echo "Error: no trim code"
    set failed = 1
  end
else
  echo "Error: no trim search ran"
  set failed = 1
end
if supply > 1e5
  echo "Error: no supply level"
  set failed = 1
end
let half = supply / 2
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
    let latched_at = $cycle * 10e-9 + 5.3e-9
    let stored_at = $cycle * 10e-9 + 10.4e-9
    let held_at = $cycle * 10e-9 + 11.5e-9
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
  echo "errors = $&errors"
end
rusage
.endc
.end
