* trim search, shared by the trim, disturb and macro benches
* The including deck has the column instance xcol, word line B on node wlb, the supply on node vdd
* and the parameter trim_code. Codes 3 and 4 run first. The search then walks away from the worse
* of the two while the bitline error as word line B rises keeps shrinking, stops where the error
* changes sign, since the error moves one way with the code, and leaves the best code in place.
* Results live in shell variables, because every tran starts a new plot.
.control
set best_code = -1
set best_abs = 1e6
set best_error = 1e6
set step = 0
set code = 3
set searching = 1
while $searching > 0
  alterparam trim_code = $code
  reset
  tran 20p 4n 0 20p
  let supply = 1e6
  meas tran supply find v(vdd) at=0.2n
  let half = supply / 2
  let bitline_at_b = 1e6
  meas tran bitline_at_b find v(xcol.bl) when v(wlb)=$&half rise=1
  if bitline_at_b > 1e5
    echo "Error: no bitline value as word line B rose, trim code $code"
    set searching = 0
  end
  let error_mv = (bitline_at_b - half) * 1000
  let error_abs = abs(error_mv)
  set bitline_error_code$code = "$&error_mv"
  echo "bitline_error_code$code = $&error_mv"
  let known_abs = $best_abs
  let better = error_abs lt known_abs
  if better
    set best_code = $code
    set best_abs = "$&error_abs"
    set best_error = "$&error_mv"
  end
  if $step = 0
    set first_error = "$&error_mv"
    set step = 1
    set code = 4
  else
    let first = $first_error
    let crossed = error_mv * first lt 0
    if crossed
      set searching = 0
    end
    if $step = 1
      if $best_code = 4
        set step = 2
        set code = 5
      else
        set step = 3
        set code = 2
      end
    else
      if better
        if $step = 2
          let next = $code + 1
        else
          let next = $code - 1
        end
        set code = "$&next"
      else
        set searching = 0
      end
    end
  end
  if $code > 7 | $code < 0
    set searching = 0
  end
end
if $best_code < 0
  echo "Error: trim search chose no code"
end
alterparam trim_code = $best_code
reset
echo "trim_code = $best_code"
echo "bitline_error_mv = $best_error"
.endc
