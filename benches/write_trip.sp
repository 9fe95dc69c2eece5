* novrix write trip: bitline level that flips the cell with its word line open
.param vdd=1.2
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
xcell bl blb wl vdd 0 0 novrix_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.control
op
let start = v(vdd)
dc vbl $&start 0 -0.002
let supply = v(vdd)[0]
let trip = 1e6
meas dc trip find v(bl) when v(xcell.q)=v(xcell.qb)
if trip > 1e5
  echo "Error: the cell never flipped"
end
let trip_mv = trip * 1000
let below_half_mv = (supply / 2 - trip) * 1000
echo "trip_mv = $&trip_mv"
echo "trip_below_half_mv = $&below_half_mv"
rusage
.endc
.end
