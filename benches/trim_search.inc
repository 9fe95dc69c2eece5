* trim search, shared by the trim, disturb and macro benches
* The including deck has the column instance xcol, word line B on node wlb, the supply on node vdd
* and the parameter trim_code. Each code runs one compute cycle, and the code whose bitline lies
* nearest half the supply as word line B rises is left in place. The result is kept in shell
* variables, because every tran starts a new plot and vectors do not carry over.
.control
set best_code = -1
set best_abs = 1e6
set best_error = 1e6
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  tran 10p 4n
  let supply = 1e6
  meas tran supply find v(vdd) at=0.2n
  let half = supply / 2
  let bitline_at_b = 1e6
  meas tran bitline_at_b find v(xcol.bl) when v(wlb)=$&half rise=1
  if bitline_at_b > 1e5
    echo "Error: no bitline value as word line B rose, trim code $code"
  end
  let error_mv = (bitline_at_b - half) * 1000
  let error_abs = abs(error_mv)
  let known_abs = $best_abs
  if error_abs < known_abs
    set best_code = $code
    set best_abs = "$&error_abs"
    set best_error = "$&error_mv"
  end
  set bitline_error_code$code = "$&error_mv"
  echo "bitline_error_code$code = $&error_mv"
end
if $best_code < 0
  echo "Error: trim search chose no code"
end
alterparam trim_code = $best_code
reset
echo "trim_code = $best_code"
echo "bitline_error_mv = $best_error"
.endc
