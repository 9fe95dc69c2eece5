* novrix disturb: storage-node disturbance of the operand cells during a trimmed compute
.param vdd=1.2 trim_code=3
.include trim_column.inc

* three more columns on the same word lines, so that the four operand pairs are all present
xcol_10 wla wlb wld 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se 0 clamp 0 0 wb dout_10 vdd vddp vssa 0 novrix_column
xcol_11 wla wlb wld 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se 0 clamp 0 0 wb dout_11 vdd vddp vssa 0 novrix_column
xcol_00 wla wlb wld 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se 0 clamp 0 0 wb dout_00 vdd vddp vssa 0 novrix_column
.ic v(xcol_10.xcell0.q)={vdd} v(xcol_10.xcell0.qb)=0 v(xcol_10.xcell1.q)=0 v(xcol_10.xcell1.qb)={vdd}
.ic v(xcol_11.xcell0.q)={vdd} v(xcol_11.xcell0.qb)=0 v(xcol_11.xcell1.q)={vdd} v(xcol_11.xcell1.qb)=0
.ic v(xcol_00.xcell0.q)=0 v(xcol_00.xcell0.qb)={vdd} v(xcol_00.xcell1.q)=0 v(xcol_00.xcell1.qb)={vdd}

.include trim_search.inc

.control
* one compute and its write-back with the chosen code; the compute windows end by 4.5 ns
tran 10p 10.4n
meas tran supply find v(vdd) at=0.2n
set disturbance = 0
set flips = 0
foreach column xcol xcol_10 xcol_11 xcol_00
  foreach cell xcell0 xcell1
    let q_start = 1e6
    let q_end = 1e6
    let q_top = 1e6
    let q_bottom = 1e6
    let qb_top = 1e6
    let qb_bottom = 1e6
    meas tran q_start find v($column.$cell.q) at=0.4n
    meas tran q_end find v($column.$cell.q) at=10.3n
    meas tran q_top max v($column.$cell.q) from=0.5n to=4.5n
    meas tran q_bottom min v($column.$cell.q) from=0.5n to=4.5n
    meas tran qb_top max v($column.$cell.qb) from=0.5n to=4.5n
    meas tran qb_bottom min v($column.$cell.qb) from=0.5n to=4.5n
    if q_start > 1e5 | q_end > 1e5 | q_top > 1e5 | q_bottom > 1e5 | qb_top > 1e5 | qb_bottom > 1e5
      echo "Error: no storage-node value in $column $cell"
    end
    if q_start > supply / 2
      let moved = max(supply - q_bottom, qb_top) * 1000
      let flipped = q_end lt supply / 2
    else
      let moved = max(q_top, supply - qb_bottom) * 1000
      let flipped = q_end gt supply / 2
    end
    let known = $disturbance
    if moved > known
      set disturbance = "$&moved"
    end
    if flipped
      let counted = $flips + 1
      set flips = "$&counted"
    end
    echo "moved by $&moved mV: $column $cell"
  end
end
echo "disturbance_mv = $disturbance"
echo "flips = $flips"
.endc
.end
