* novrix disturb: storage-node disturbance of the operand cells during a trimmed compute
.param vdd=1.2 trim_code=3
.include trim_column.inc

* The mirror column holds 1 in cell A and 0 in cell B. These two pairs carry the worst disturbance:
* cell B's low node faces a full bitline and its high node a half-discharged one, on either side.
xcol_10 wla wlb wld 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se capture capture_n clr 0 clamp 0 0 wb_column dout_10 vdd vddp vssa 0 novrix_column
xdout_10_load dout_10_load dout_10 vbench 0 sg13g2_inv_1
.ic v(xcol_10.xcell0.q)={vdd} v(xcol_10.xcell0.qb)=0 v(xcol_10.xcell1.q)=0 v(xcol_10.xcell1.qb)={vdd}

* On the extracted column the search ends at code 6 or 7 at every corner, so it starts at 6.
.control
set trim_start_code = 6
.endc
.include trim_search.inc

.control
* one compute with the chosen code. Word line B closes by 4.45 ns at ss_cold with code 7, so the
* flip check at 4.75 ns sees settled cells and the tran stops short of the clock's fall at 5.5 ns.
tran 20p 4.8n 0 20p
let supply = 1e6
meas tran supply find v(vdd) at=0.2n
set failed = 0
if supply > 1e5
  echo "Error: no supply level"
  set failed = 1
end
if $?best_code
  if $best_code < 0
    set failed = 1
  end
end
set disturbance = 0
set flips = 0
* each storage pair by its literal node names, which the extracted column renames as it does the schematic's
foreach pair 0 1 2 3
  if $pair = 0
    set cell = "xcol cell 0"
    set q_node = v(xcol.xcell0.q)
    set qb_node = v(xcol.xcell0.qb)
  end
  if $pair = 1
    set cell = "xcol cell 1"
    set q_node = v(xcol.xcell1.q)
    set qb_node = v(xcol.xcell1.qb)
  end
  if $pair = 2
    set cell = "xcol_10 cell 0"
    set q_node = v(xcol_10.xcell0.q)
    set qb_node = v(xcol_10.xcell0.qb)
  end
  if $pair = 3
    set cell = "xcol_10 cell 1"
    set q_node = v(xcol_10.xcell1.q)
    set qb_node = v(xcol_10.xcell1.qb)
  end
    let q_start = 1e6
    let q_end = 1e6
    let q_top = 1e6
    let q_bottom = 1e6
    let qb_top = 1e6
    let qb_bottom = 1e6
    meas tran q_start find $q_node at=0.4n
    meas tran q_end find $q_node at=4.75n
    meas tran q_top max $q_node from=0.5n to=4.5n
    meas tran q_bottom min $q_node from=0.5n to=4.5n
    meas tran qb_top max $qb_node from=0.5n to=4.5n
    meas tran qb_bottom min $qb_node from=0.5n to=4.5n
    if q_start > 1e5 | q_end > 1e5 | q_top > 1e5 | q_bottom > 1e5 | qb_top > 1e5 | qb_bottom > 1e5
      echo "Error: no storage-node value in $cell"
      set failed = 1
    end
    if q_start > supply / 2
      let high_drop = (supply - q_bottom) * 1000
      let low_rise = qb_top * 1000
      let flipped = q_end lt supply / 2
    else
      let high_drop = (supply - qb_bottom) * 1000
      let low_rise = q_top * 1000
      let flipped = q_end gt supply / 2
    end
    let moved = high_drop
    if low_rise > high_drop
      let moved = low_rise
    end
    let known = $disturbance
    if moved > known
      set disturbance = "$&moved"
    end
    if flipped
      let counted = $flips + 1
      set flips = "$&counted"
    end
    echo "moved by $&moved mV: $cell"
end
if $failed = 0
  echo "disturbance_mv = $disturbance"
  echo "flips = $flips"
end
rusage
.endc
.end
