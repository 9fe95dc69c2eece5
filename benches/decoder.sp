* novrix decoder, all 16 addresses

.param vdd=1.2
.param edge=40p
.options method=gear reltol=1e-4

vdd vddp 0 {vdd}

va0 a0 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 2n 0 {2n+edge} {vdd} 3n {vdd} {3n+edge} 0 4n 0
+ {4n+edge} {vdd} 5n {vdd} {5n+edge} 0 6n 0 {6n+edge} {vdd} 7n {vdd} {7n+edge} 0 8n 0
+ {8n+edge} {vdd} 9n {vdd} {9n+edge} 0 10n 0 {10n+edge} {vdd} 11n {vdd} {11n+edge} 0 12n 0
+ {12n+edge} {vdd} 13n {vdd} {13n+edge} 0 14n 0 {14n+edge} {vdd} 15n {vdd} {15n+edge} 0 16n
+ 0 {16n+edge} {vdd} 17n {vdd} {17n+edge} 0)
va1 a1 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 3n 0 {3n+edge} {vdd} 5n {vdd} {5n+edge} 0 7n 0
+ {7n+edge} {vdd} 9n {vdd} {9n+edge} 0 11n 0 {11n+edge} {vdd} 13n {vdd} {13n+edge} 0 15n 0
+ {15n+edge} {vdd} 17n {vdd} {17n+edge} 0)
va2 a2 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 5n 0 {5n+edge} {vdd} 9n {vdd} {9n+edge} 0 13n 0
+ {13n+edge} {vdd} 17n {vdd} {17n+edge} 0)
va3 a3 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 9n 0 {9n+edge} {vdd} 17n {vdd} {17n+edge} 0)

xdut a0 a1 a2 a3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vddp 0 novrix_decoder

* word-line driver inputs
cs0 s0 0 3f
cs1 s1 0 3f
cs2 s2 0 3f
cs3 s3 0 3f
cs4 s4 0 3f
cs5 s5 0 3f
cs6 s6 0 3f
cs7 s7 0 3f
cs8 s8 0 3f
cs9 s9 0 3f
cs10 s10 0 3f
cs11 s11 0 3f
cs12 s12 0 3f
cs13 s13 0 3f
cs14 s14 0 3f
cs15 s15 0 3f

.tran 2p 18n 0 2p
.save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15) v(vddp)

.control
run
let supply = 1e6
meas tran supply find v(vddp) at=0
set failed = 0
if supply > 1e5
  echo "Error: no supply level"
  set failed = 1
end
let half = supply/2
let errors = 0
let worst = 0
let previous = 15
foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = ($address+1)*1n + 20p
  let sample = ($address+2)*1n - 50p
  let rise_delay = 1e6
  let fall_delay = 1e6
  meas tran rise_delay trig at=$&start targ v(s$address) val=$&half td=$&start rise=1
  meas tran fall_delay trig at=$&start targ v(s$&previous) val=$&half td=$&start fall=1
  if rise_delay > 1e5 | fall_delay > 1e5
    echo "Error: no output edge for address $address"
    set failed = 1
  end
  if rise_delay > worst
    let worst = rise_delay
  end
  if fall_delay > worst
    let worst = fall_delay
  end
  foreach output 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = 1e6
    meas tran level find v(s$output) at=$&sample
    if level > 1e5
      echo "Error: no level of output $output"
      set failed = 1
    end
    if $output = $address
      if level < 0.9*supply
        let errors = errors + 1
      end
    else
      if level > 0.1*supply
        let errors = errors + 1
      end
    end
  end
  let previous = $address
end
if $failed = 0
  let worst_ps = worst*1e12
  echo "decoder_errors = $&errors"
  echo "decoder_delay_ps = $&worst_ps"
end
rusage
.endc

.end
