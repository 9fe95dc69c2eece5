* novrix write trip: bitline level that flips the cell with its word line open, on either side
.param vdd=1.2 side=1
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdda vdd 0 0 novrix_bitcell
* the cell draws its pull-up current through its column's array header
xsupply bl blb vdd 0 vdda vdd novrix_precharge
.nodeset v(xcell.q)={vdd*side} v(xcell.qb)={vdd*(1-side)}

.control
* q high, bl swept down
op
let supply = v(vdd)
dc vbl $&supply 0 -0.002
let bl_trip = -1
meas dc bl_trip find v(bl) when v(xcell.q)=v(xcell.qb)
if v(xcell.q)[0] < v(xcell.qb)[0]
  echo "Error: the cell did not start with q high"
  set failed
end
if bl_trip < 0
  echo "Error: the cell never flipped from bl"
  set failed
end
set trip_bl = "$&bl_trip"

* qb high, blb swept down
alterparam side=0
reset
op
let supply = v(vdd)
dc vblb $&supply 0 -0.002
let blb_trip = -1
meas dc blb_trip find v(blb) when v(xcell.q)=v(xcell.qb)
if v(xcell.qb)[0] < v(xcell.q)[0]
  echo "Error: the cell did not start with qb high"
  set failed
end
if blb_trip < 0
  echo "Error: the cell never flipped from blb"
  set failed
end
set trip_blb = "$&blb_trip"

* lower side against the floor, higher side against half the supply
if $?failed = 0
  let trip_bl_mv = $trip_bl * 1000
  let trip_blb_mv = $trip_blb * 1000
  let trip_mv = min(trip_bl_mv, trip_blb_mv)
  let trip_below_half_mv = v(vdd)[0] * 500 - max(trip_bl_mv, trip_blb_mv)
  echo "trip_bl_mv = $&trip_bl_mv"
  echo "trip_blb_mv = $&trip_blb_mv"
  echo "trip_mv = $&trip_mv"
  echo "trip_below_half_mv = $&trip_below_half_mv"
end
rusage
.endc
.end
