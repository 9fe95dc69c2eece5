novrix delay line, XOR, write and read cycles at 100 MHz, trim sweep

.param vdd=1.2
.param code=0
.param write_back=1
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}

* supplies
vsupply vddp 0 {vdd}
vbench bench 0 {vdd}
vground vss 0 0

* host bias
ibias bench ibias 10u
rbias bench ibias 10meg

* clock, and the gated clock of the XOR cycle (1 ns) and the read cycle (21 ns)
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clk_source clk 200
vgclk gclk_source 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0)
rgclk gclk_source gclk 200

* write-back in the XOR and write cycles
vwop wop_source 0 pwl(0 0 1.3n 0 1.35n {vdd*write_back} 21.3n {vdd*write_back} 21.35n 0)
rwop wop_source wop 500

* static pins
vtrim0 trim0_source 0 {vdd*bit0}
vtrim1 trim1_source 0 {vdd*bit1}
vtrim2 trim2_source 0 {vdd*bit2}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k

xdut clk gclk wop ibias trim0 trim1 trim2 clamp pa pb se_early pre_early wb clr_early vddp vss novrix_delay_line

* replica drivers and word line A, as in the rows
xreplica_se vddp vss vss se_early vss vss clamp se vddp vss novrix_wordline_driver
xreplica_clear vddp vss vss clr_early vss vss clamp clr vddp vss novrix_wordline_driver
xreplica_precharge vddp wb_column vss pre_early vddp vss clamp pre_n vddp vss novrix_wordline_driver
xreplica_write pre_n vss vss wb vss vss clamp wb_column vddp vss novrix_wordline_driver
xdriver_a vddp vss vss pa pb wb_column clamp wla vddp vss novrix_wordline_driver

* the precharge and write-enable replicas hold each other, so start the operating point from their idle state
.nodeset v(pre_n)=0 v(wb_column)=0 v(wb)=0

* 16 word-line drivers on pa, pb and the write enable, 16 columns and the dout capture generator on the
* control lines, 32 access gates on word line A
cpa pa 0 40f
cpb pb 0 40f
xload_se_n vss se vss vss sg13_lv_nmos w=16u l=0.13u
xload_se_p vddp se vddp vddp sg13_lv_pmos w=15.5u l=0.13u
xload_clear vss clr vss vss sg13_lv_nmos w=12.8u l=0.13u
xload_precharge vddp pre_n vddp vddp sg13_lv_pmos w=32u l=0.13u
xload_write vss wb_column vss vss sg13_lv_nmos w=16u l=0.13u
xload_rows_n vss wb_column vss vss sg13_lv_nmos w=12u l=0.13u
xload_rows_p vddp wb_column vddp vddp sg13_lv_pmos w=6u l=0.13u
xload_wla vss wla vss vss sg13_lv_nmos w=6.4u l=0.13u
xwire_se se vss cparasitic c=12f
xwire_clear clr vss cparasitic c=12f
xwire_precharge pre_n vss cparasitic c=12f
xwire_write wb_column vss cparasitic c=24f
xwire_wla wla vss cparasitic c=10f

* reltol stays at 1e-4: at 1e-3 the sense width moved by 2.7 ps and the trim span by 0.02 at ff_hot, several
* times what a smaller maximum step changes
.options method=gear reltol=1e-4
.save v(vddp) v(clk) v(gclk) v(pa) v(pb) v(se) v(pre_n) v(wb) v(wb_column) v(wla) i(vsupply)

.control
let codes = 8
let width_a = vector(8)
let width_b = vector(8)
let mismatch = 0
let gap_min = 1
let gap_max = 0
let sense_max = 0
let failed = 0
let code_index = 0

while code_index < codes
  alterparam code = $&code_index

* codes 0 to 6 run one read cycle alone, to 0.5 ns after gclk falls: with the write-back held off the
* first gated clock pulse is a read, and its pulses match those of the sequence's read cycle
  if code_index < codes - 1
    alterparam write_back = 0
    set read_pulse = 1
    reset
    tran 10p 6.5n 0 10p
  else
    alterparam write_back = 1
    set read_pulse = 2
    reset
    tran 10p 30n 0 10p
  end
  let half = 0.5*v(vddp)[0]

* a failed measure leaves its -1 in place
  let pa_rise = -1
  let pa_fall = -1
  let pb_rise = -1
  let pb_fall = -1
  let se_rise = -1
  let se_fall = -1
  meas tran pa_rise when v(pa)=$&half rise=$read_pulse
  meas tran pa_fall when v(pa)=$&half fall=$read_pulse
  meas tran pb_rise when v(pb)=$&half rise=$read_pulse
  meas tran pb_fall when v(pb)=$&half fall=$read_pulse
  meas tran se_rise when v(se)=$&half rise=$read_pulse
  meas tran se_fall when v(se)=$&half fall=$read_pulse
  if pa_rise < 0 or pa_fall < 0 or pb_rise < 0 or pb_fall < 0 or se_rise < 0 or se_fall < 0
    let failed = failed + 1
  end

  let width_a[code_index] = pa_fall - pa_rise
  let width_b[code_index] = pb_fall - pb_rise
  let difference = 100*abs(width_b[code_index] - width_a[code_index])/width_a[code_index]
  if difference > mismatch
    let mismatch = difference
  end
  let gap = 1e9*(pb_rise - pa_fall)
  if gap < gap_min
    let gap_min = gap
  end
  if gap > gap_max
    let gap_max = gap
  end
  let sense = 1e9*(se_fall - se_rise)
  if sense > sense_max
    let sense_max = sense
  end
  let code_index = code_index + 1
end

* fixed windows, edges and stray pulses from the code 7 run
let gclk_rise = -1
let pre_fall = -1
let wla_rise = -1
* the gaps may be negative, so a failed measure leaves -1 ms there instead
let release_xor = -1e-3
let release_write = -1e-3
let wait_xor = -1e-3
let wait_write = -1e-3
let pre_read = -1
meas tran gclk_rise when v(gclk)=$&half rise=2

* at the columns pre_n rises for each compute and each write-back, and falls after each sense and
* at the edges that end the two write-backs
meas tran pre_fall when v(pre_n)=$&half fall=3
meas tran wla_rise when v(wla)=$&half rise=2
meas tran release_xor trig v(wb_column) val=$&half fall=1 targ v(pre_n) val=$&half fall=2
meas tran release_write trig v(wb_column) val=$&half fall=2 targ v(pre_n) val=$&half fall=3
meas tran wait_xor trig v(pre_n) val=$&half rise=2 targ v(wb_column) val=$&half rise=1
meas tran wait_write trig v(pre_n) val=$&half rise=3 targ v(wb_column) val=$&half rise=2
meas tran pre_read find v(pre_n) at=30n
if gclk_rise < 0 or pre_fall < 0 or wla_rise < 0
  let failed = failed + 1
end
if release_xor < -1e-6 or release_write < -1e-6 or wait_xor < -1e-6 or wait_write < -1e-6 or pre_read < 0
  let failed = failed + 1
end

let end_last = 1e9*(se_fall - gclk_rise)
let t1 = 1e9*(pa_rise - gclk_rise)
let precharge = 1e9*(wla_rise - pre_fall)
let release = 1e9*release_write
if 1e9*release_xor < release
  let release = 1e9*release_xor
end
let wait = 1e9*wait_write
if 1e9*wait_xor < wait
  let wait = 1e9*wait_xor
end

let low = 0.1*v(vddp)[0]
let high = 0.9*v(vddp)[0]
let pa_edge = -1
let se_edge = -1
let pre_edge = -1
let wb_edge = -1
meas tran pa_edge trig v(pa) val=$&low rise=2 targ v(pa) val=$&high rise=2
meas tran se_edge trig v(se) val=$&low rise=2 targ v(se) val=$&high rise=2
meas tran pre_edge trig v(pre_n) val=$&high fall=3 targ v(pre_n) val=$&low fall=3
meas tran wb_edge trig v(wb_column) val=$&low rise=1 targ v(wb_column) val=$&high rise=1
if pa_edge < 0 or se_edge < 0 or pre_edge < 0 or wb_edge < 0
  let failed = failed + 1
end
let edge = 1e12*pa_edge
if 1e12*se_edge > edge
  let edge = 1e12*se_edge
end
if 1e12*pre_edge > edge
  let edge = 1e12*pre_edge
end
if 1e12*wb_edge > edge
  let edge = 1e12*wb_edge
end

* pa, pb and se must stay low while gclk is low
meas tran pa_stray max v(pa) from=6.1n to=20.9n
meas tran pb_stray max v(pb) from=6.1n to=20.9n
meas tran se_stray max v(se) from=6.1n to=20.9n
let stray = pa_stray
if pb_stray > stray
  let stray = pb_stray
end
if se_stray > stray
  let stray = se_stray
end

* supply energy of the XOR cycle, loads included
meas tran charge integ i(vsupply) from=1n to=11n
let energy = -charge*v(vddp)[0]*1e12

if failed > 0
  echo measure_failures = $&failed
else
  echo t1_ns = $&t1
  echo precharge_ns = $&precharge
  echo gap_ns = $&gap_min
  echo gap_max_ns = $&gap_max
  echo sense_ns = $&sense_max
  echo release_ns = $&release
  echo write_wait_ns = $&wait
  echo precharge_after_read_v = $&pre_read
  let value = 1e9*width_a[0]
  echo t_code0_ns = $&value
  let value = 1e9*width_a[1]
  echo t_code1_ns = $&value
  let value = 1e9*width_a[2]
  echo t_code2_ns = $&value
  let value = 1e9*width_a[3]
  echo t_code3_ns = $&value
  let value = 1e9*width_a[4]
  echo t_code4_ns = $&value
  let value = 1e9*width_a[5]
  echo t_code5_ns = $&value
  let value = 1e9*width_a[6]
  echo t_code6_ns = $&value
  let value = 1e9*width_a[7]
  echo t_code7_ns = $&value
  echo pa_pb_mismatch_pct = $&mismatch
  let span = width_a[7]/width_a[0]
  echo trim_span = $&span
  echo end_ns = $&end_last
  echo edge_ps = $&edge
  echo stray_pulse_v = $&stray
  echo cycle_energy_pj = $&energy
end
rusage
.endc

.end
