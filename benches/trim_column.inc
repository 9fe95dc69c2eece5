* one column with its delay line, sleep switch and the word-line drivers of rows A, B and D
* Cell A (row 0) holds 0 and cell B (row 1) holds 1, so bitline bl falls under word line A and the
* high node of cell B sits on it while word line B is open.
.include ../netlist/novrix_column.spice

* A shunt of 1 Tohm on every node lets the operating point converge at ss_cold.
.options rshunt=1e12

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock and controls through kit buffers on the bench supply
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
xclock_buffer clk clock_source vbench 0 sg13g2_buf_4
vsleep sleep 0 0
vreset rst_n_source 0 {vdd}
xreset_buffer rst_n rst_n_source vbench 0 sg13g2_buf_1
vtrim0 trim0_source 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1_source 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2_source 0 {vdd * floor(trim_code / 4)}
xtrim0_buffer trim0 trim0_source vbench 0 sg13g2_buf_1
xtrim1_buffer trim1 trim1_source vbench 0 sg13g2_buf_1
xtrim2_buffer trim2 trim2_source vbench 0 sg13g2_buf_1
ibias vbench ibias_meter 10u
ribias vbench ibias_meter 10meg
vibias_meter ibias_meter ibias 0

* timing, power and rows
xsleep sleep rst_n vddp vssa clamp clamp_n vdd 0 novrix_sleep_switch
xgate gclk clk vddp vddp 0 sg13g2_lgcp_1
xdelay clk gclk vddp ibias trim0 trim1 trim2 clamp pa pb se_early pre_early wb vddp 0 novrix_delay_line
xreplica_se vddp 0 0 se_early 0 0 clamp se vddp 0 novrix_wordline_driver
xreplica_precharge vddp 0 0 pre_early 0 0 clamp pre_n vddp 0 novrix_wordline_driver
xreplica_write vddp 0 0 wb 0 0 clamp wb_column vddp 0 novrix_wordline_driver
xdriver_a vddp 0 0 pa pb wb clamp wla vddp 0 novrix_wordline_driver
xdriver_b 0 vddp 0 pa pb wb clamp wlb vddp 0 novrix_wordline_driver
xdriver_d 0 0 vddp pa pb wb clamp wld vddp 0 novrix_wordline_driver

* the other 15 columns on each word line and control line: 30 access gates and their wire
xload_a 0 wla 0 0 sg13_lv_nmos w=6u l=0.13u
xload_b 0 wlb 0 0 sg13_lv_nmos w=6u l=0.13u
xload_d 0 wld 0 0 sg13_lv_nmos w=6u l=0.13u
xwire_a wla 0 cparasitic c=10f
xwire_b wlb 0 cparasitic c=10f
xwire_d wld 0 cparasitic c=10f
xload_se 0 se 0 0 sg13_lv_nmos w=60u l=0.13u
xload_precharge vdd pre_n vdd vdd sg13_lv_pmos w=30u l=0.13u
xload_write 0 wb_column 0 0 sg13_lv_nmos w=15u l=0.13u

* column: rows 0, 1 and 2 are A, B and D; the read select is low and din is unused
xcol wla wlb wld 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se 0 clamp 0 0 wb_column dout vdd vddp vssa 0 novrix_column
xdout_load dout_load dout vbench 0 sg13g2_inv_1

.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
