* novrix rows: three decoders, 16 word-line drivers, the delay line and the sleep switch
.subckt novrix_rows ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 rd0 rd1 rd2 rd3 clk gclk wop ibias trim0 trim1 trim2
+ sleep rst_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr wb_column clamp vddp vssa vdd vss

* decoders
xdecode_a ra0 ra1 ra2 ra3 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 vddp vss novrix_decoder
xdecode_b rb0 rb1 rb2 rb3 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vddp vss novrix_decoder
xdecode_d rd0 rd1 rd2 rd3 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 vddp vss novrix_decoder

* word-line drivers
xdriver0 sa0 sb0 sd0 pa pb wb_column clamp wl0 vddp vss novrix_wordline_driver
xdriver1 sa1 sb1 sd1 pa pb wb_column clamp wl1 vddp vss novrix_wordline_driver
xdriver2 sa2 sb2 sd2 pa pb wb_column clamp wl2 vddp vss novrix_wordline_driver
xdriver3 sa3 sb3 sd3 pa pb wb_column clamp wl3 vddp vss novrix_wordline_driver
xdriver4 sa4 sb4 sd4 pa pb wb_column clamp wl4 vddp vss novrix_wordline_driver
xdriver5 sa5 sb5 sd5 pa pb wb_column clamp wl5 vddp vss novrix_wordline_driver
xdriver6 sa6 sb6 sd6 pa pb wb_column clamp wl6 vddp vss novrix_wordline_driver
xdriver7 sa7 sb7 sd7 pa pb wb_column clamp wl7 vddp vss novrix_wordline_driver
xdriver8 sa8 sb8 sd8 pa pb wb_column clamp wl8 vddp vss novrix_wordline_driver
xdriver9 sa9 sb9 sd9 pa pb wb_column clamp wl9 vddp vss novrix_wordline_driver
xdriver10 sa10 sb10 sd10 pa pb wb_column clamp wl10 vddp vss novrix_wordline_driver
xdriver11 sa11 sb11 sd11 pa pb wb_column clamp wl11 vddp vss novrix_wordline_driver
xdriver12 sa12 sb12 sd12 pa pb wb_column clamp wl12 vddp vss novrix_wordline_driver
xdriver13 sa13 sb13 sd13 pa pb wb_column clamp wl13 vddp vss novrix_wordline_driver
xdriver14 sa14 sb14 sd14 pa pb wb_column clamp wl14 vddp vss novrix_wordline_driver
xdriver15 sa15 sb15 sd15 pa pb wb_column clamp wl15 vddp vss novrix_wordline_driver

* timing and power
xdelay clk gclk wop ibias trim0 trim1 trim2 clamp pa pb se_early pre_early wb clr_early vddp vss novrix_delay_line

* Sense enable, latch clear, precharge and the write drivers' enable pass through replicas of the word-line
* driver, so that they move when the word lines do at the cells and not one driver delay early.
xreplica_se vddp vss vss se_early vss vss clamp se vddp vss novrix_wordline_driver
xreplica_clear vddp vss vss clr_early vss vss clamp clr vddp vss novrix_wordline_driver

* The latches' dout capture closes a fixed time after se falls, so it is made once here from se and
* driven along the columns by buffers rather than tracking the word lines through a replica.
xdout_hold se capture capture_n vddp vss novrix_dout_hold

* Precharge stays off while the columns' write enable is high, and the write enable waits for precharge to go
* off, so the pull-downs and the precharge never conduct together. Each wait is one replica driver long.
* Word line D follows the columns' write enable, so a cell opens only onto a driven bitline pair.
xreplica_precharge vddp wb_column vss pre_early vddp vss clamp pre_n vddp vss novrix_wordline_driver
xreplica_write pre_n vss vss wb vss vss clamp wb_column vddp vss novrix_wordline_driver
xsleep sleep rst_n vddp vssa clamp clamp_n vdd vss novrix_sleep_switch

* word-line wire, 16 columns of about 4.5 um
xwire_wl0 wl0 vss cparasitic c=10f
xwire_wl1 wl1 vss cparasitic c=10f
xwire_wl2 wl2 vss cparasitic c=10f
xwire_wl3 wl3 vss cparasitic c=10f
xwire_wl4 wl4 vss cparasitic c=10f
xwire_wl5 wl5 vss cparasitic c=10f
xwire_wl6 wl6 vss cparasitic c=10f
xwire_wl7 wl7 vss cparasitic c=10f
xwire_wl8 wl8 vss cparasitic c=10f
xwire_wl9 wl9 vss cparasitic c=10f
xwire_wl10 wl10 vss cparasitic c=10f
xwire_wl11 wl11 vss cparasitic c=10f
xwire_wl12 wl12 vss cparasitic c=10f
xwire_wl13 wl13 vss cparasitic c=10f
xwire_wl14 wl14 vss cparasitic c=10f
xwire_wl15 wl15 vss cparasitic c=10f

* control wire along the 16 columns
xwire_pa pa vss cparasitic c=12f
xwire_pb pb vss cparasitic c=12f
xwire_se se vss cparasitic c=12f
xwire_clr clr vss cparasitic c=12f
xwire_capture capture vss cparasitic c=12f
xwire_capture_n capture_n vss cparasitic c=12f
xwire_pre_n pre_n vss cparasitic c=12f
xwire_wb wb vss cparasitic c=2f
xwire_wb_column wb_column vss cparasitic c=24f
.ends novrix_rows
