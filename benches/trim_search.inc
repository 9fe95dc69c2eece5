* trim search, shared by the trim, disturb and macro benches
* The including deck has the column instance xcol, word line B on node wlb, the supply on node vdd
* and the trim pins' sources vtrim0 to vtrim2; a control block ahead of this one may set trim_start_code.
* The search sets those sources with alter between runs, because alterparam needs a reset that reloads the
* whole deck and redoes its setup, about 2.5 s a code in a column deck.
* A longer pulse discharges more, so the bitline error as word line B rises falls as the code grows.
* The search walks from the start code the way the sign of the error points, stops where the sign
* changes or the codes run out, and leaves in place the nearest code at or below half the supply, or
* the nearest code of all where none reaches half or the one that does lies more than the specification's
* 120 mV below it. A pulse that leaves the bitline at or below half takes the line that both cells
* discharge low enough for the sense pair on the drawn column at ss_cold, which the code above half did
* not (design note Sense outputs on the drawn column).
* An error that does not shrink on the way means the bench no longer behaves so, and fails the search.
* Results live in shell variables, because every tran starts a new plot.
.control
set code = 3
if $?trim_start_code
  set code = $trim_start_code
end
set best_code = -1
set best_abs = 1e6
set best_error = 1e6
set near_code = -1
set near_abs = 1e6
set near_error = 1e6
set search_failed = 0
set direction = 0
set last_abs = 1e6
set searching = 1
while $searching > 0
  let trim_now = $code
  let trim_level = @vdd[dc]
  let trim_pin0 = trim_level * (trim_now - 2 * floor(trim_now / 2))
  let trim_pin1 = trim_level * (floor(trim_now / 2) - 2 * floor(trim_now / 4))
  let trim_pin2 = trim_level * floor(trim_now / 4)
  alter vtrim0 dc = $&trim_pin0
  alter vtrim1 dc = $&trim_pin1
  alter vtrim2 dc = $&trim_pin2

  * word line B rises through half the supply at 3.66 ns at ss_cold with code 7, the latest case
  tran 20p 3.9n 0 20p
  let supply = 1e6
  meas tran supply find v(vdd) at=0.2n
  let half = supply / 2
  let bitline_at_b = 1e6
  meas tran bitline_at_b find v(xcol.bl) when v(wlb)=$&half rise=1
  if bitline_at_b > 1e5
    echo "Error: no bitline value as word line B rose, trim code $code"
    set search_failed = 1
    break
  end

  * keep the nearest code at or below half, and the nearest of all
  let error_mv = (bitline_at_b - half) * 1000
  let error_abs = abs(error_mv)
  set bitline_error_code$code = "$&error_mv"
  echo "bitline_error_code$code = $&error_mv"
  let known_abs = $near_abs
  if error_abs lt known_abs
    set near_code = $code
    set near_abs = "$&error_abs"
    set near_error = "$&error_mv"
  end
  let known_abs = $best_abs
  if error_mv le 0 & error_abs lt known_abs
    set best_code = $code
    set best_abs = "$&error_abs"
    set best_error = "$&error_mv"
  end

  * next code
  set sign = 0
  if error_mv gt 0
    set sign = 1
  end
  if error_mv lt 0
    set sign = -1
  end
  if $direction = 0
    set direction = $sign
  else
    if $sign ne $direction
      break
    end
    let known_abs = $last_abs
    if error_abs ge known_abs
      echo "Error: bitline error grew on the walk to trim code $code"
      set search_failed = 1
      break
    end
  end
  set last_abs = "$&error_abs"
  let next = $code + $direction
  set code = "$&next"
  if $sign = 0 | $code > 7 | $code < 0
    set searching = 0
  end
end

if $search_failed = 1
  set best_code = -1
else
  if $best_code < 0 | $best_abs > 120
    set best_code = $near_code
    set best_error = $near_error
  end
end
if $best_code < 0
  echo "Error: trim search chose no code"
else
  let trim_now = $best_code
  let trim_level = @vdd[dc]
  let trim_pin0 = trim_level * (trim_now - 2 * floor(trim_now / 2))
  let trim_pin1 = trim_level * (floor(trim_now / 2) - 2 * floor(trim_now / 4))
  let trim_pin2 = trim_level * floor(trim_now / 4)
  alter vtrim0 dc = $&trim_pin0
  alter vtrim1 dc = $&trim_pin1
  alter vtrim2 dc = $&trim_pin2
  echo "trim_code = $best_code"
  echo "bitline_error_mv = $best_error"
end
.endc
