* one column's surroundings: supplies, clock, delay line, sleep switch and the control replicas,
* with the other 15 columns' load on every control line
.include ../netlist/novrix_column.spice

* A shunt of 10 Gohm on every node lets the operating point converge in every mismatch sample at ss_cold,
* where 1 Tohm failed in two of 30. It draws 60 pA at half the supply and its time constant on a 1 fF node
* is 10 us, both far outside what these decks measure.
.options rshunt=1e10 klu

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock and controls through kit buffers on the bench supply
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
xclock_buffer clk clock_source vbench 0 sg13g2_buf_4
vsleep sleep 0 0
* write-back enabled from the first compute on, so the latches' power-up state is never written
vwop wop_source 0 pwl(0 0 0.6n 0 0.65n {vdd})
xwop_buffer wop wop_source vbench 0 sg13g2_buf_1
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

* timing and power
xsleep sleep rst_n vddp vssa clamp clamp_n vdd 0 novrix_sleep_switch
xgate gclk clk vddp vddp 0 sg13g2_lgcp_1
xdelay clk gclk wop ibias trim0 trim1 trim2 clamp pa pb se_early pre_early wb clr_early vddp 0 novrix_delay_line
xreplica_se vddp 0 0 se_early 0 0 clamp se vddp 0 novrix_wordline_driver
xreplica_clear vddp 0 0 clr_early 0 0 clamp clr vddp 0 novrix_wordline_driver
xreplica_precharge vddp wb_column 0 pre_early vddp 0 clamp pre_n vddp 0 novrix_wordline_driver
xreplica_write pre_n 0 0 wb 0 0 clamp wb_column vddp 0 novrix_wordline_driver

* the precharge and write-enable replicas hold each other, so start the operating point from their idle state
.nodeset v(pre_n)=0 v(wb_column)=0 v(wb)=0

* the other 15 columns on the control lines: sense enables and clears, latch clears,
* precharge and write-driver gates, and the word-line drivers on the write enable
xload_se_n 0 se 0 0 sg13_lv_nmos w=15u l=0.13u
xload_se_p vdd se vdd vdd sg13_lv_pmos w=14u l=0.13u
xload_clear 0 clr 0 0 sg13_lv_nmos w=12u l=0.13u
xload_precharge vdd pre_n vdd vdd sg13_lv_pmos w=30u l=0.13u
xload_write 0 wb_column 0 0 sg13_lv_nmos w=15u l=0.13u
xload_rows_n 0 wb_column 0 0 sg13_lv_nmos w=11u l=0.13u
xload_rows_p vddp wb_column vddp vddp sg13_lv_pmos w=5.6u l=0.13u
xwire_se se 0 cparasitic c=12f
xwire_clear clr 0 cparasitic c=12f
xwire_precharge pre_n 0 cparasitic c=12f
xwire_write wb_column 0 cparasitic c=24f
.include capture_lines.inc
