* novrix standby: whole-macro supply current in sleep, then a wake with write on the op pins
.param vdd=1.32
.options klu
.include ../netlist/novrix_macro.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* host sequence: asleep with the clock stopped low and no bias until 38 ns, reset from 38 to 50 ns
* with write on the op pins, bias back at 40 ns, sleep released at 42 ns, then idle, idle, read row 5, idle
vsleep sleep_source 0 pwl(0 {vdd} 42n {vdd} 42.05n 0)
xsleep_buffer sleep sleep_source vbench 0 sg13g2_buf_1
vreset rst_n_source 0 pwl(0 {vdd} 38n {vdd} 38.05n 0 50n 0 50.05n {vdd})
xreset_buffer rst_n rst_n_source vbench 0 sg13g2_buf_1
vclock clock_source 0 pulse(0 {vdd} 60n 50p 50p 9.95n 20n)
xclock_buffer clk clock_source vbench 0 sg13g2_buf_4
vop0 op0_source 0 pwl(0 0 38n 0 38.05n {vdd} 50n {vdd} 50.05n 0)
xop0_buffer op0 op0_source vbench 0 sg13g2_buf_1
vop1 op1_source 0 pwl(0 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0)
xop1_buffer op1 op1_source vbench 0 sg13g2_buf_1
vaddr0 addr0_source 0 pwl(0 0 90.5n 0 90.55n {vdd})
xaddr0_buffer addr_a0 addr0_source vbench 0 sg13g2_buf_1
vaddr2 addr2_source 0 pwl(0 0 90.5n 0 90.55n {vdd})
xaddr2_buffer addr_a2 addr2_source vbench 0 sg13g2_buf_1
vlow low_source 0 0
xlow_buffer low low_source vbench 0 sg13g2_buf_4
vtrim trim_source 0 {vdd}
xtrim_buffer trim trim_source vbench 0 sg13g2_buf_1
ibias vbench ibias pwl(0 0 40n 0 40.1n 10u)
ribias vbench ibias 10meg

* macro at trim code 3, every other input low
xmacro clk rst_n op0 op1 addr_a0 low addr_a2 low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ trim trim low sleep ibias vdd 0 novrix_macro
xload0 dout_load0 dout0 vbench 0 sg13g2_inv_1
xload1 dout_load1 dout1 vbench 0 sg13g2_inv_1
xload2 dout_load2 dout2 vbench 0 sg13g2_inv_1
xload3 dout_load3 dout3 vbench 0 sg13g2_inv_1
xload4 dout_load4 dout4 vbench 0 sg13g2_inv_1
xload5 dout_load5 dout5 vbench 0 sg13g2_inv_1
xload6 dout_load6 dout6 vbench 0 sg13g2_inv_1
xload7 dout_load7 dout7 vbench 0 sg13g2_inv_1
xload8 dout_load8 dout8 vbench 0 sg13g2_inv_1
xload9 dout_load9 dout9 vbench 0 sg13g2_inv_1
xload10 dout_load10 dout10 vbench 0 sg13g2_inv_1
xload11 dout_load11 dout11 vbench 0 sg13g2_inv_1
xload12 dout_load12 dout12 vbench 0 sg13g2_inv_1
xload13 dout_load13 dout13 vbench 0 sg13g2_inv_1
xload14 dout_load14 dout14 vbench 0 sg13g2_inv_1
xload15 dout_load15 dout15 vbench 0 sg13g2_inv_1

.ic v(xmacro.xcolumn0.xcell0.q)={vdd} v(xmacro.xcolumn0.xcell0.qb)=0
.ic v(xmacro.xcolumn1.xcell0.q)=0 v(xmacro.xcolumn1.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell0.q)=0 v(xmacro.xcolumn2.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell0.q)={vdd} v(xmacro.xcolumn3.xcell0.qb)=0
.ic v(xmacro.xcolumn4.xcell0.q)=0 v(xmacro.xcolumn4.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell0.q)={vdd} v(xmacro.xcolumn5.xcell0.qb)=0
.ic v(xmacro.xcolumn6.xcell0.q)={vdd} v(xmacro.xcolumn6.xcell0.qb)=0
.ic v(xmacro.xcolumn7.xcell0.q)=0 v(xmacro.xcolumn7.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell0.q)={vdd} v(xmacro.xcolumn8.xcell0.qb)=0
.ic v(xmacro.xcolumn9.xcell0.q)=0 v(xmacro.xcolumn9.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell0.q)={vdd} v(xmacro.xcolumn10.xcell0.qb)=0
.ic v(xmacro.xcolumn11.xcell0.q)=0 v(xmacro.xcolumn11.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell0.q)=0 v(xmacro.xcolumn12.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell0.q)={vdd} v(xmacro.xcolumn13.xcell0.qb)=0
.ic v(xmacro.xcolumn14.xcell0.q)=0 v(xmacro.xcolumn14.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell0.q)={vdd} v(xmacro.xcolumn15.xcell0.qb)=0
.ic v(xmacro.xcolumn0.xcell1.q)=0 v(xmacro.xcolumn0.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell1.q)={vdd} v(xmacro.xcolumn1.xcell1.qb)=0
.ic v(xmacro.xcolumn2.xcell1.q)={vdd} v(xmacro.xcolumn2.xcell1.qb)=0
.ic v(xmacro.xcolumn3.xcell1.q)=0 v(xmacro.xcolumn3.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell1.q)={vdd} v(xmacro.xcolumn4.xcell1.qb)=0
.ic v(xmacro.xcolumn5.xcell1.q)=0 v(xmacro.xcolumn5.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell1.q)=0 v(xmacro.xcolumn6.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell1.q)={vdd} v(xmacro.xcolumn7.xcell1.qb)=0
.ic v(xmacro.xcolumn8.xcell1.q)=0 v(xmacro.xcolumn8.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell1.q)={vdd} v(xmacro.xcolumn9.xcell1.qb)=0
.ic v(xmacro.xcolumn10.xcell1.q)=0 v(xmacro.xcolumn10.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell1.q)={vdd} v(xmacro.xcolumn11.xcell1.qb)=0
.ic v(xmacro.xcolumn12.xcell1.q)={vdd} v(xmacro.xcolumn12.xcell1.qb)=0
.ic v(xmacro.xcolumn13.xcell1.q)=0 v(xmacro.xcolumn13.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell1.q)={vdd} v(xmacro.xcolumn14.xcell1.qb)=0
.ic v(xmacro.xcolumn15.xcell1.q)=0 v(xmacro.xcolumn15.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell2.q)={vdd} v(xmacro.xcolumn0.xcell2.qb)=0
.ic v(xmacro.xcolumn1.xcell2.q)=0 v(xmacro.xcolumn1.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell2.q)=0 v(xmacro.xcolumn2.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell2.q)={vdd} v(xmacro.xcolumn3.xcell2.qb)=0
.ic v(xmacro.xcolumn4.xcell2.q)=0 v(xmacro.xcolumn4.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell2.q)={vdd} v(xmacro.xcolumn5.xcell2.qb)=0
.ic v(xmacro.xcolumn6.xcell2.q)={vdd} v(xmacro.xcolumn6.xcell2.qb)=0
.ic v(xmacro.xcolumn7.xcell2.q)=0 v(xmacro.xcolumn7.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell2.q)={vdd} v(xmacro.xcolumn8.xcell2.qb)=0
.ic v(xmacro.xcolumn9.xcell2.q)=0 v(xmacro.xcolumn9.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell2.q)={vdd} v(xmacro.xcolumn10.xcell2.qb)=0
.ic v(xmacro.xcolumn11.xcell2.q)=0 v(xmacro.xcolumn11.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell2.q)=0 v(xmacro.xcolumn12.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell2.q)={vdd} v(xmacro.xcolumn13.xcell2.qb)=0
.ic v(xmacro.xcolumn14.xcell2.q)=0 v(xmacro.xcolumn14.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell2.q)={vdd} v(xmacro.xcolumn15.xcell2.qb)=0
.ic v(xmacro.xcolumn0.xcell3.q)=0 v(xmacro.xcolumn0.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell3.q)={vdd} v(xmacro.xcolumn1.xcell3.qb)=0
.ic v(xmacro.xcolumn2.xcell3.q)={vdd} v(xmacro.xcolumn2.xcell3.qb)=0
.ic v(xmacro.xcolumn3.xcell3.q)=0 v(xmacro.xcolumn3.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell3.q)={vdd} v(xmacro.xcolumn4.xcell3.qb)=0
.ic v(xmacro.xcolumn5.xcell3.q)=0 v(xmacro.xcolumn5.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell3.q)=0 v(xmacro.xcolumn6.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell3.q)={vdd} v(xmacro.xcolumn7.xcell3.qb)=0
.ic v(xmacro.xcolumn8.xcell3.q)=0 v(xmacro.xcolumn8.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell3.q)={vdd} v(xmacro.xcolumn9.xcell3.qb)=0
.ic v(xmacro.xcolumn10.xcell3.q)=0 v(xmacro.xcolumn10.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell3.q)={vdd} v(xmacro.xcolumn11.xcell3.qb)=0
.ic v(xmacro.xcolumn12.xcell3.q)={vdd} v(xmacro.xcolumn12.xcell3.qb)=0
.ic v(xmacro.xcolumn13.xcell3.q)=0 v(xmacro.xcolumn13.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell3.q)={vdd} v(xmacro.xcolumn14.xcell3.qb)=0
.ic v(xmacro.xcolumn15.xcell3.q)=0 v(xmacro.xcolumn15.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell4.q)={vdd} v(xmacro.xcolumn0.xcell4.qb)=0
.ic v(xmacro.xcolumn1.xcell4.q)=0 v(xmacro.xcolumn1.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell4.q)=0 v(xmacro.xcolumn2.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell4.q)={vdd} v(xmacro.xcolumn3.xcell4.qb)=0
.ic v(xmacro.xcolumn4.xcell4.q)=0 v(xmacro.xcolumn4.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell4.q)={vdd} v(xmacro.xcolumn5.xcell4.qb)=0
.ic v(xmacro.xcolumn6.xcell4.q)={vdd} v(xmacro.xcolumn6.xcell4.qb)=0
.ic v(xmacro.xcolumn7.xcell4.q)=0 v(xmacro.xcolumn7.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell4.q)={vdd} v(xmacro.xcolumn8.xcell4.qb)=0
.ic v(xmacro.xcolumn9.xcell4.q)=0 v(xmacro.xcolumn9.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell4.q)={vdd} v(xmacro.xcolumn10.xcell4.qb)=0
.ic v(xmacro.xcolumn11.xcell4.q)=0 v(xmacro.xcolumn11.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell4.q)=0 v(xmacro.xcolumn12.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell4.q)={vdd} v(xmacro.xcolumn13.xcell4.qb)=0
.ic v(xmacro.xcolumn14.xcell4.q)=0 v(xmacro.xcolumn14.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell4.q)={vdd} v(xmacro.xcolumn15.xcell4.qb)=0
.ic v(xmacro.xcolumn0.xcell5.q)=0 v(xmacro.xcolumn0.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell5.q)={vdd} v(xmacro.xcolumn1.xcell5.qb)=0
.ic v(xmacro.xcolumn2.xcell5.q)={vdd} v(xmacro.xcolumn2.xcell5.qb)=0
.ic v(xmacro.xcolumn3.xcell5.q)=0 v(xmacro.xcolumn3.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell5.q)={vdd} v(xmacro.xcolumn4.xcell5.qb)=0
.ic v(xmacro.xcolumn5.xcell5.q)=0 v(xmacro.xcolumn5.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell5.q)=0 v(xmacro.xcolumn6.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell5.q)={vdd} v(xmacro.xcolumn7.xcell5.qb)=0
.ic v(xmacro.xcolumn8.xcell5.q)=0 v(xmacro.xcolumn8.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell5.q)={vdd} v(xmacro.xcolumn9.xcell5.qb)=0
.ic v(xmacro.xcolumn10.xcell5.q)=0 v(xmacro.xcolumn10.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell5.q)={vdd} v(xmacro.xcolumn11.xcell5.qb)=0
.ic v(xmacro.xcolumn12.xcell5.q)={vdd} v(xmacro.xcolumn12.xcell5.qb)=0
.ic v(xmacro.xcolumn13.xcell5.q)=0 v(xmacro.xcolumn13.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell5.q)={vdd} v(xmacro.xcolumn14.xcell5.qb)=0
.ic v(xmacro.xcolumn15.xcell5.q)=0 v(xmacro.xcolumn15.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell6.q)={vdd} v(xmacro.xcolumn0.xcell6.qb)=0
.ic v(xmacro.xcolumn1.xcell6.q)=0 v(xmacro.xcolumn1.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell6.q)=0 v(xmacro.xcolumn2.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell6.q)={vdd} v(xmacro.xcolumn3.xcell6.qb)=0
.ic v(xmacro.xcolumn4.xcell6.q)=0 v(xmacro.xcolumn4.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell6.q)={vdd} v(xmacro.xcolumn5.xcell6.qb)=0
.ic v(xmacro.xcolumn6.xcell6.q)={vdd} v(xmacro.xcolumn6.xcell6.qb)=0
.ic v(xmacro.xcolumn7.xcell6.q)=0 v(xmacro.xcolumn7.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell6.q)={vdd} v(xmacro.xcolumn8.xcell6.qb)=0
.ic v(xmacro.xcolumn9.xcell6.q)=0 v(xmacro.xcolumn9.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell6.q)={vdd} v(xmacro.xcolumn10.xcell6.qb)=0
.ic v(xmacro.xcolumn11.xcell6.q)=0 v(xmacro.xcolumn11.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell6.q)=0 v(xmacro.xcolumn12.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell6.q)={vdd} v(xmacro.xcolumn13.xcell6.qb)=0
.ic v(xmacro.xcolumn14.xcell6.q)=0 v(xmacro.xcolumn14.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell6.q)={vdd} v(xmacro.xcolumn15.xcell6.qb)=0
.ic v(xmacro.xcolumn0.xcell7.q)=0 v(xmacro.xcolumn0.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell7.q)={vdd} v(xmacro.xcolumn1.xcell7.qb)=0
.ic v(xmacro.xcolumn2.xcell7.q)={vdd} v(xmacro.xcolumn2.xcell7.qb)=0
.ic v(xmacro.xcolumn3.xcell7.q)=0 v(xmacro.xcolumn3.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell7.q)={vdd} v(xmacro.xcolumn4.xcell7.qb)=0
.ic v(xmacro.xcolumn5.xcell7.q)=0 v(xmacro.xcolumn5.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell7.q)=0 v(xmacro.xcolumn6.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell7.q)={vdd} v(xmacro.xcolumn7.xcell7.qb)=0
.ic v(xmacro.xcolumn8.xcell7.q)=0 v(xmacro.xcolumn8.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell7.q)={vdd} v(xmacro.xcolumn9.xcell7.qb)=0
.ic v(xmacro.xcolumn10.xcell7.q)=0 v(xmacro.xcolumn10.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell7.q)={vdd} v(xmacro.xcolumn11.xcell7.qb)=0
.ic v(xmacro.xcolumn12.xcell7.q)={vdd} v(xmacro.xcolumn12.xcell7.qb)=0
.ic v(xmacro.xcolumn13.xcell7.q)=0 v(xmacro.xcolumn13.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell7.q)={vdd} v(xmacro.xcolumn14.xcell7.qb)=0
.ic v(xmacro.xcolumn15.xcell7.q)=0 v(xmacro.xcolumn15.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell8.q)={vdd} v(xmacro.xcolumn0.xcell8.qb)=0
.ic v(xmacro.xcolumn1.xcell8.q)=0 v(xmacro.xcolumn1.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell8.q)=0 v(xmacro.xcolumn2.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell8.q)={vdd} v(xmacro.xcolumn3.xcell8.qb)=0
.ic v(xmacro.xcolumn4.xcell8.q)=0 v(xmacro.xcolumn4.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell8.q)={vdd} v(xmacro.xcolumn5.xcell8.qb)=0
.ic v(xmacro.xcolumn6.xcell8.q)={vdd} v(xmacro.xcolumn6.xcell8.qb)=0
.ic v(xmacro.xcolumn7.xcell8.q)=0 v(xmacro.xcolumn7.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell8.q)={vdd} v(xmacro.xcolumn8.xcell8.qb)=0
.ic v(xmacro.xcolumn9.xcell8.q)=0 v(xmacro.xcolumn9.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell8.q)={vdd} v(xmacro.xcolumn10.xcell8.qb)=0
.ic v(xmacro.xcolumn11.xcell8.q)=0 v(xmacro.xcolumn11.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell8.q)=0 v(xmacro.xcolumn12.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell8.q)={vdd} v(xmacro.xcolumn13.xcell8.qb)=0
.ic v(xmacro.xcolumn14.xcell8.q)=0 v(xmacro.xcolumn14.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell8.q)={vdd} v(xmacro.xcolumn15.xcell8.qb)=0
.ic v(xmacro.xcolumn0.xcell9.q)=0 v(xmacro.xcolumn0.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell9.q)={vdd} v(xmacro.xcolumn1.xcell9.qb)=0
.ic v(xmacro.xcolumn2.xcell9.q)={vdd} v(xmacro.xcolumn2.xcell9.qb)=0
.ic v(xmacro.xcolumn3.xcell9.q)=0 v(xmacro.xcolumn3.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell9.q)={vdd} v(xmacro.xcolumn4.xcell9.qb)=0
.ic v(xmacro.xcolumn5.xcell9.q)=0 v(xmacro.xcolumn5.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell9.q)=0 v(xmacro.xcolumn6.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell9.q)={vdd} v(xmacro.xcolumn7.xcell9.qb)=0
.ic v(xmacro.xcolumn8.xcell9.q)=0 v(xmacro.xcolumn8.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell9.q)={vdd} v(xmacro.xcolumn9.xcell9.qb)=0
.ic v(xmacro.xcolumn10.xcell9.q)=0 v(xmacro.xcolumn10.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell9.q)={vdd} v(xmacro.xcolumn11.xcell9.qb)=0
.ic v(xmacro.xcolumn12.xcell9.q)={vdd} v(xmacro.xcolumn12.xcell9.qb)=0
.ic v(xmacro.xcolumn13.xcell9.q)=0 v(xmacro.xcolumn13.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell9.q)={vdd} v(xmacro.xcolumn14.xcell9.qb)=0
.ic v(xmacro.xcolumn15.xcell9.q)=0 v(xmacro.xcolumn15.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell10.q)={vdd} v(xmacro.xcolumn0.xcell10.qb)=0
.ic v(xmacro.xcolumn1.xcell10.q)=0 v(xmacro.xcolumn1.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell10.q)=0 v(xmacro.xcolumn2.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell10.q)={vdd} v(xmacro.xcolumn3.xcell10.qb)=0
.ic v(xmacro.xcolumn4.xcell10.q)=0 v(xmacro.xcolumn4.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell10.q)={vdd} v(xmacro.xcolumn5.xcell10.qb)=0
.ic v(xmacro.xcolumn6.xcell10.q)={vdd} v(xmacro.xcolumn6.xcell10.qb)=0
.ic v(xmacro.xcolumn7.xcell10.q)=0 v(xmacro.xcolumn7.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell10.q)={vdd} v(xmacro.xcolumn8.xcell10.qb)=0
.ic v(xmacro.xcolumn9.xcell10.q)=0 v(xmacro.xcolumn9.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell10.q)={vdd} v(xmacro.xcolumn10.xcell10.qb)=0
.ic v(xmacro.xcolumn11.xcell10.q)=0 v(xmacro.xcolumn11.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell10.q)=0 v(xmacro.xcolumn12.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell10.q)={vdd} v(xmacro.xcolumn13.xcell10.qb)=0
.ic v(xmacro.xcolumn14.xcell10.q)=0 v(xmacro.xcolumn14.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell10.q)={vdd} v(xmacro.xcolumn15.xcell10.qb)=0
.ic v(xmacro.xcolumn0.xcell11.q)=0 v(xmacro.xcolumn0.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell11.q)={vdd} v(xmacro.xcolumn1.xcell11.qb)=0
.ic v(xmacro.xcolumn2.xcell11.q)={vdd} v(xmacro.xcolumn2.xcell11.qb)=0
.ic v(xmacro.xcolumn3.xcell11.q)=0 v(xmacro.xcolumn3.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell11.q)={vdd} v(xmacro.xcolumn4.xcell11.qb)=0
.ic v(xmacro.xcolumn5.xcell11.q)=0 v(xmacro.xcolumn5.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell11.q)=0 v(xmacro.xcolumn6.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell11.q)={vdd} v(xmacro.xcolumn7.xcell11.qb)=0
.ic v(xmacro.xcolumn8.xcell11.q)=0 v(xmacro.xcolumn8.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell11.q)={vdd} v(xmacro.xcolumn9.xcell11.qb)=0
.ic v(xmacro.xcolumn10.xcell11.q)=0 v(xmacro.xcolumn10.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell11.q)={vdd} v(xmacro.xcolumn11.xcell11.qb)=0
.ic v(xmacro.xcolumn12.xcell11.q)={vdd} v(xmacro.xcolumn12.xcell11.qb)=0
.ic v(xmacro.xcolumn13.xcell11.q)=0 v(xmacro.xcolumn13.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell11.q)={vdd} v(xmacro.xcolumn14.xcell11.qb)=0
.ic v(xmacro.xcolumn15.xcell11.q)=0 v(xmacro.xcolumn15.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell12.q)={vdd} v(xmacro.xcolumn0.xcell12.qb)=0
.ic v(xmacro.xcolumn1.xcell12.q)=0 v(xmacro.xcolumn1.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell12.q)=0 v(xmacro.xcolumn2.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell12.q)={vdd} v(xmacro.xcolumn3.xcell12.qb)=0
.ic v(xmacro.xcolumn4.xcell12.q)=0 v(xmacro.xcolumn4.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell12.q)={vdd} v(xmacro.xcolumn5.xcell12.qb)=0
.ic v(xmacro.xcolumn6.xcell12.q)={vdd} v(xmacro.xcolumn6.xcell12.qb)=0
.ic v(xmacro.xcolumn7.xcell12.q)=0 v(xmacro.xcolumn7.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell12.q)={vdd} v(xmacro.xcolumn8.xcell12.qb)=0
.ic v(xmacro.xcolumn9.xcell12.q)=0 v(xmacro.xcolumn9.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell12.q)={vdd} v(xmacro.xcolumn10.xcell12.qb)=0
.ic v(xmacro.xcolumn11.xcell12.q)=0 v(xmacro.xcolumn11.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell12.q)=0 v(xmacro.xcolumn12.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell12.q)={vdd} v(xmacro.xcolumn13.xcell12.qb)=0
.ic v(xmacro.xcolumn14.xcell12.q)=0 v(xmacro.xcolumn14.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell12.q)={vdd} v(xmacro.xcolumn15.xcell12.qb)=0
.ic v(xmacro.xcolumn0.xcell13.q)=0 v(xmacro.xcolumn0.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell13.q)={vdd} v(xmacro.xcolumn1.xcell13.qb)=0
.ic v(xmacro.xcolumn2.xcell13.q)={vdd} v(xmacro.xcolumn2.xcell13.qb)=0
.ic v(xmacro.xcolumn3.xcell13.q)=0 v(xmacro.xcolumn3.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell13.q)={vdd} v(xmacro.xcolumn4.xcell13.qb)=0
.ic v(xmacro.xcolumn5.xcell13.q)=0 v(xmacro.xcolumn5.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell13.q)=0 v(xmacro.xcolumn6.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell13.q)={vdd} v(xmacro.xcolumn7.xcell13.qb)=0
.ic v(xmacro.xcolumn8.xcell13.q)=0 v(xmacro.xcolumn8.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell13.q)={vdd} v(xmacro.xcolumn9.xcell13.qb)=0
.ic v(xmacro.xcolumn10.xcell13.q)=0 v(xmacro.xcolumn10.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell13.q)={vdd} v(xmacro.xcolumn11.xcell13.qb)=0
.ic v(xmacro.xcolumn12.xcell13.q)={vdd} v(xmacro.xcolumn12.xcell13.qb)=0
.ic v(xmacro.xcolumn13.xcell13.q)=0 v(xmacro.xcolumn13.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell13.q)={vdd} v(xmacro.xcolumn14.xcell13.qb)=0
.ic v(xmacro.xcolumn15.xcell13.q)=0 v(xmacro.xcolumn15.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell14.q)={vdd} v(xmacro.xcolumn0.xcell14.qb)=0
.ic v(xmacro.xcolumn1.xcell14.q)=0 v(xmacro.xcolumn1.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell14.q)=0 v(xmacro.xcolumn2.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell14.q)={vdd} v(xmacro.xcolumn3.xcell14.qb)=0
.ic v(xmacro.xcolumn4.xcell14.q)=0 v(xmacro.xcolumn4.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell14.q)={vdd} v(xmacro.xcolumn5.xcell14.qb)=0
.ic v(xmacro.xcolumn6.xcell14.q)={vdd} v(xmacro.xcolumn6.xcell14.qb)=0
.ic v(xmacro.xcolumn7.xcell14.q)=0 v(xmacro.xcolumn7.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell14.q)={vdd} v(xmacro.xcolumn8.xcell14.qb)=0
.ic v(xmacro.xcolumn9.xcell14.q)=0 v(xmacro.xcolumn9.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell14.q)={vdd} v(xmacro.xcolumn10.xcell14.qb)=0
.ic v(xmacro.xcolumn11.xcell14.q)=0 v(xmacro.xcolumn11.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell14.q)=0 v(xmacro.xcolumn12.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell14.q)={vdd} v(xmacro.xcolumn13.xcell14.qb)=0
.ic v(xmacro.xcolumn14.xcell14.q)=0 v(xmacro.xcolumn14.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell14.q)={vdd} v(xmacro.xcolumn15.xcell14.qb)=0
.ic v(xmacro.xcolumn0.xcell15.q)=0 v(xmacro.xcolumn0.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell15.q)={vdd} v(xmacro.xcolumn1.xcell15.qb)=0
.ic v(xmacro.xcolumn2.xcell15.q)={vdd} v(xmacro.xcolumn2.xcell15.qb)=0
.ic v(xmacro.xcolumn3.xcell15.q)=0 v(xmacro.xcolumn3.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell15.q)={vdd} v(xmacro.xcolumn4.xcell15.qb)=0
.ic v(xmacro.xcolumn5.xcell15.q)=0 v(xmacro.xcolumn5.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell15.q)=0 v(xmacro.xcolumn6.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell15.q)={vdd} v(xmacro.xcolumn7.xcell15.qb)=0
.ic v(xmacro.xcolumn8.xcell15.q)=0 v(xmacro.xcolumn8.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell15.q)={vdd} v(xmacro.xcolumn9.xcell15.qb)=0
.ic v(xmacro.xcolumn10.xcell15.q)=0 v(xmacro.xcolumn10.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell15.q)={vdd} v(xmacro.xcolumn11.xcell15.qb)=0
.ic v(xmacro.xcolumn12.xcell15.q)={vdd} v(xmacro.xcolumn12.xcell15.qb)=0
.ic v(xmacro.xcolumn13.xcell15.q)=0 v(xmacro.xcolumn13.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell15.q)={vdd} v(xmacro.xcolumn14.xcell15.qb)=0
.ic v(xmacro.xcolumn15.xcell15.q)=0 v(xmacro.xcolumn15.xcell15.qb)={vdd}

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xmacro.xcolumn0.xcell0.q) v(xmacro.xcolumn1.xcell0.q) v(xmacro.xcolumn2.xcell0.q) v(xmacro.xcolumn3.xcell0.q) v(xmacro.xcolumn4.xcell0.q) v(xmacro.xcolumn5.xcell0.q) v(xmacro.xcolumn6.xcell0.q) v(xmacro.xcolumn7.xcell0.q)
.save v(xmacro.xcolumn8.xcell0.q) v(xmacro.xcolumn9.xcell0.q) v(xmacro.xcolumn10.xcell0.q) v(xmacro.xcolumn11.xcell0.q) v(xmacro.xcolumn12.xcell0.q) v(xmacro.xcolumn13.xcell0.q) v(xmacro.xcolumn14.xcell0.q) v(xmacro.xcolumn15.xcell0.q)
.save v(xmacro.xcolumn0.xcell1.q) v(xmacro.xcolumn1.xcell1.q) v(xmacro.xcolumn2.xcell1.q) v(xmacro.xcolumn3.xcell1.q) v(xmacro.xcolumn4.xcell1.q) v(xmacro.xcolumn5.xcell1.q) v(xmacro.xcolumn6.xcell1.q) v(xmacro.xcolumn7.xcell1.q)
.save v(xmacro.xcolumn8.xcell1.q) v(xmacro.xcolumn9.xcell1.q) v(xmacro.xcolumn10.xcell1.q) v(xmacro.xcolumn11.xcell1.q) v(xmacro.xcolumn12.xcell1.q) v(xmacro.xcolumn13.xcell1.q) v(xmacro.xcolumn14.xcell1.q) v(xmacro.xcolumn15.xcell1.q)
.save v(xmacro.xcolumn0.xcell2.q) v(xmacro.xcolumn1.xcell2.q) v(xmacro.xcolumn2.xcell2.q) v(xmacro.xcolumn3.xcell2.q) v(xmacro.xcolumn4.xcell2.q) v(xmacro.xcolumn5.xcell2.q) v(xmacro.xcolumn6.xcell2.q) v(xmacro.xcolumn7.xcell2.q)
.save v(xmacro.xcolumn8.xcell2.q) v(xmacro.xcolumn9.xcell2.q) v(xmacro.xcolumn10.xcell2.q) v(xmacro.xcolumn11.xcell2.q) v(xmacro.xcolumn12.xcell2.q) v(xmacro.xcolumn13.xcell2.q) v(xmacro.xcolumn14.xcell2.q) v(xmacro.xcolumn15.xcell2.q)
.save v(xmacro.xcolumn0.xcell3.q) v(xmacro.xcolumn1.xcell3.q) v(xmacro.xcolumn2.xcell3.q) v(xmacro.xcolumn3.xcell3.q) v(xmacro.xcolumn4.xcell3.q) v(xmacro.xcolumn5.xcell3.q) v(xmacro.xcolumn6.xcell3.q) v(xmacro.xcolumn7.xcell3.q)
.save v(xmacro.xcolumn8.xcell3.q) v(xmacro.xcolumn9.xcell3.q) v(xmacro.xcolumn10.xcell3.q) v(xmacro.xcolumn11.xcell3.q) v(xmacro.xcolumn12.xcell3.q) v(xmacro.xcolumn13.xcell3.q) v(xmacro.xcolumn14.xcell3.q) v(xmacro.xcolumn15.xcell3.q)
.save v(xmacro.xcolumn0.xcell4.q) v(xmacro.xcolumn1.xcell4.q) v(xmacro.xcolumn2.xcell4.q) v(xmacro.xcolumn3.xcell4.q) v(xmacro.xcolumn4.xcell4.q) v(xmacro.xcolumn5.xcell4.q) v(xmacro.xcolumn6.xcell4.q) v(xmacro.xcolumn7.xcell4.q)
.save v(xmacro.xcolumn8.xcell4.q) v(xmacro.xcolumn9.xcell4.q) v(xmacro.xcolumn10.xcell4.q) v(xmacro.xcolumn11.xcell4.q) v(xmacro.xcolumn12.xcell4.q) v(xmacro.xcolumn13.xcell4.q) v(xmacro.xcolumn14.xcell4.q) v(xmacro.xcolumn15.xcell4.q)
.save v(xmacro.xcolumn0.xcell5.q) v(xmacro.xcolumn1.xcell5.q) v(xmacro.xcolumn2.xcell5.q) v(xmacro.xcolumn3.xcell5.q) v(xmacro.xcolumn4.xcell5.q) v(xmacro.xcolumn5.xcell5.q) v(xmacro.xcolumn6.xcell5.q) v(xmacro.xcolumn7.xcell5.q)
.save v(xmacro.xcolumn8.xcell5.q) v(xmacro.xcolumn9.xcell5.q) v(xmacro.xcolumn10.xcell5.q) v(xmacro.xcolumn11.xcell5.q) v(xmacro.xcolumn12.xcell5.q) v(xmacro.xcolumn13.xcell5.q) v(xmacro.xcolumn14.xcell5.q) v(xmacro.xcolumn15.xcell5.q)
.save v(xmacro.xcolumn0.xcell6.q) v(xmacro.xcolumn1.xcell6.q) v(xmacro.xcolumn2.xcell6.q) v(xmacro.xcolumn3.xcell6.q) v(xmacro.xcolumn4.xcell6.q) v(xmacro.xcolumn5.xcell6.q) v(xmacro.xcolumn6.xcell6.q) v(xmacro.xcolumn7.xcell6.q)
.save v(xmacro.xcolumn8.xcell6.q) v(xmacro.xcolumn9.xcell6.q) v(xmacro.xcolumn10.xcell6.q) v(xmacro.xcolumn11.xcell6.q) v(xmacro.xcolumn12.xcell6.q) v(xmacro.xcolumn13.xcell6.q) v(xmacro.xcolumn14.xcell6.q) v(xmacro.xcolumn15.xcell6.q)
.save v(xmacro.xcolumn0.xcell7.q) v(xmacro.xcolumn1.xcell7.q) v(xmacro.xcolumn2.xcell7.q) v(xmacro.xcolumn3.xcell7.q) v(xmacro.xcolumn4.xcell7.q) v(xmacro.xcolumn5.xcell7.q) v(xmacro.xcolumn6.xcell7.q) v(xmacro.xcolumn7.xcell7.q)
.save v(xmacro.xcolumn8.xcell7.q) v(xmacro.xcolumn9.xcell7.q) v(xmacro.xcolumn10.xcell7.q) v(xmacro.xcolumn11.xcell7.q) v(xmacro.xcolumn12.xcell7.q) v(xmacro.xcolumn13.xcell7.q) v(xmacro.xcolumn14.xcell7.q) v(xmacro.xcolumn15.xcell7.q)
.save v(xmacro.xcolumn0.xcell8.q) v(xmacro.xcolumn1.xcell8.q) v(xmacro.xcolumn2.xcell8.q) v(xmacro.xcolumn3.xcell8.q) v(xmacro.xcolumn4.xcell8.q) v(xmacro.xcolumn5.xcell8.q) v(xmacro.xcolumn6.xcell8.q) v(xmacro.xcolumn7.xcell8.q)
.save v(xmacro.xcolumn8.xcell8.q) v(xmacro.xcolumn9.xcell8.q) v(xmacro.xcolumn10.xcell8.q) v(xmacro.xcolumn11.xcell8.q) v(xmacro.xcolumn12.xcell8.q) v(xmacro.xcolumn13.xcell8.q) v(xmacro.xcolumn14.xcell8.q) v(xmacro.xcolumn15.xcell8.q)
.save v(xmacro.xcolumn0.xcell9.q) v(xmacro.xcolumn1.xcell9.q) v(xmacro.xcolumn2.xcell9.q) v(xmacro.xcolumn3.xcell9.q) v(xmacro.xcolumn4.xcell9.q) v(xmacro.xcolumn5.xcell9.q) v(xmacro.xcolumn6.xcell9.q) v(xmacro.xcolumn7.xcell9.q)
.save v(xmacro.xcolumn8.xcell9.q) v(xmacro.xcolumn9.xcell9.q) v(xmacro.xcolumn10.xcell9.q) v(xmacro.xcolumn11.xcell9.q) v(xmacro.xcolumn12.xcell9.q) v(xmacro.xcolumn13.xcell9.q) v(xmacro.xcolumn14.xcell9.q) v(xmacro.xcolumn15.xcell9.q)
.save v(xmacro.xcolumn0.xcell10.q) v(xmacro.xcolumn1.xcell10.q) v(xmacro.xcolumn2.xcell10.q) v(xmacro.xcolumn3.xcell10.q) v(xmacro.xcolumn4.xcell10.q) v(xmacro.xcolumn5.xcell10.q) v(xmacro.xcolumn6.xcell10.q) v(xmacro.xcolumn7.xcell10.q)
.save v(xmacro.xcolumn8.xcell10.q) v(xmacro.xcolumn9.xcell10.q) v(xmacro.xcolumn10.xcell10.q) v(xmacro.xcolumn11.xcell10.q) v(xmacro.xcolumn12.xcell10.q) v(xmacro.xcolumn13.xcell10.q) v(xmacro.xcolumn14.xcell10.q) v(xmacro.xcolumn15.xcell10.q)
.save v(xmacro.xcolumn0.xcell11.q) v(xmacro.xcolumn1.xcell11.q) v(xmacro.xcolumn2.xcell11.q) v(xmacro.xcolumn3.xcell11.q) v(xmacro.xcolumn4.xcell11.q) v(xmacro.xcolumn5.xcell11.q) v(xmacro.xcolumn6.xcell11.q) v(xmacro.xcolumn7.xcell11.q)
.save v(xmacro.xcolumn8.xcell11.q) v(xmacro.xcolumn9.xcell11.q) v(xmacro.xcolumn10.xcell11.q) v(xmacro.xcolumn11.xcell11.q) v(xmacro.xcolumn12.xcell11.q) v(xmacro.xcolumn13.xcell11.q) v(xmacro.xcolumn14.xcell11.q) v(xmacro.xcolumn15.xcell11.q)
.save v(xmacro.xcolumn0.xcell12.q) v(xmacro.xcolumn1.xcell12.q) v(xmacro.xcolumn2.xcell12.q) v(xmacro.xcolumn3.xcell12.q) v(xmacro.xcolumn4.xcell12.q) v(xmacro.xcolumn5.xcell12.q) v(xmacro.xcolumn6.xcell12.q) v(xmacro.xcolumn7.xcell12.q)
.save v(xmacro.xcolumn8.xcell12.q) v(xmacro.xcolumn9.xcell12.q) v(xmacro.xcolumn10.xcell12.q) v(xmacro.xcolumn11.xcell12.q) v(xmacro.xcolumn12.xcell12.q) v(xmacro.xcolumn13.xcell12.q) v(xmacro.xcolumn14.xcell12.q) v(xmacro.xcolumn15.xcell12.q)
.save v(xmacro.xcolumn0.xcell13.q) v(xmacro.xcolumn1.xcell13.q) v(xmacro.xcolumn2.xcell13.q) v(xmacro.xcolumn3.xcell13.q) v(xmacro.xcolumn4.xcell13.q) v(xmacro.xcolumn5.xcell13.q) v(xmacro.xcolumn6.xcell13.q) v(xmacro.xcolumn7.xcell13.q)
.save v(xmacro.xcolumn8.xcell13.q) v(xmacro.xcolumn9.xcell13.q) v(xmacro.xcolumn10.xcell13.q) v(xmacro.xcolumn11.xcell13.q) v(xmacro.xcolumn12.xcell13.q) v(xmacro.xcolumn13.xcell13.q) v(xmacro.xcolumn14.xcell13.q) v(xmacro.xcolumn15.xcell13.q)
.save v(xmacro.xcolumn0.xcell14.q) v(xmacro.xcolumn1.xcell14.q) v(xmacro.xcolumn2.xcell14.q) v(xmacro.xcolumn3.xcell14.q) v(xmacro.xcolumn4.xcell14.q) v(xmacro.xcolumn5.xcell14.q) v(xmacro.xcolumn6.xcell14.q) v(xmacro.xcolumn7.xcell14.q)
.save v(xmacro.xcolumn8.xcell14.q) v(xmacro.xcolumn9.xcell14.q) v(xmacro.xcolumn10.xcell14.q) v(xmacro.xcolumn11.xcell14.q) v(xmacro.xcolumn12.xcell14.q) v(xmacro.xcolumn13.xcell14.q) v(xmacro.xcolumn14.xcell14.q) v(xmacro.xcolumn15.xcell14.q)
.save v(xmacro.xcolumn0.xcell15.q) v(xmacro.xcolumn1.xcell15.q) v(xmacro.xcolumn2.xcell15.q) v(xmacro.xcolumn3.xcell15.q) v(xmacro.xcolumn4.xcell15.q) v(xmacro.xcolumn5.xcell15.q) v(xmacro.xcolumn6.xcell15.q) v(xmacro.xcolumn7.xcell15.q)
.save v(xmacro.xcolumn8.xcell15.q) v(xmacro.xcolumn9.xcell15.q) v(xmacro.xcolumn10.xcell15.q) v(xmacro.xcolumn11.xcell15.q) v(xmacro.xcolumn12.xcell15.q) v(xmacro.xcolumn13.xcell15.q) v(xmacro.xcolumn14.xcell15.q) v(xmacro.xcolumn15.xcell15.q)
.save i(vdd) v(vdd) v(xmacro.vssa) v(xmacro.vddp)
.tran 0.1n 125n 0 0.1n



.control
run
meas tran supply find v(vdd) at=1n
meas tran charge integ i(vdd) from=20n to=36n
meas tran array_source avg v(xmacro.vssa) from=20n to=36n
meas tran periphery_supply avg v(xmacro.vddp) from=20n to=36n
meas tran dout_b0 find v(dout0) at=119.7n
meas tran dout_b1 find v(dout1) at=119.7n
meas tran dout_b2 find v(dout2) at=119.7n
meas tran dout_b3 find v(dout3) at=119.7n
meas tran dout_b4 find v(dout4) at=119.7n
meas tran dout_b5 find v(dout5) at=119.7n
meas tran dout_b6 find v(dout6) at=119.7n
meas tran dout_b7 find v(dout7) at=119.7n
meas tran dout_b8 find v(dout8) at=119.7n
meas tran dout_b9 find v(dout9) at=119.7n
meas tran dout_b10 find v(dout10) at=119.7n
meas tran dout_b11 find v(dout11) at=119.7n
meas tran dout_b12 find v(dout12) at=119.7n
meas tran dout_b13 find v(dout13) at=119.7n
meas tran dout_b14 find v(dout14) at=119.7n
meas tran dout_b15 find v(dout15) at=119.7n
meas tran q_cell0 find v(xmacro.xcolumn0.xcell0.q) at=124n
meas tran q_cell1 find v(xmacro.xcolumn1.xcell0.q) at=124n
meas tran q_cell2 find v(xmacro.xcolumn2.xcell0.q) at=124n
meas tran q_cell3 find v(xmacro.xcolumn3.xcell0.q) at=124n
meas tran q_cell4 find v(xmacro.xcolumn4.xcell0.q) at=124n
meas tran q_cell5 find v(xmacro.xcolumn5.xcell0.q) at=124n
meas tran q_cell6 find v(xmacro.xcolumn6.xcell0.q) at=124n
meas tran q_cell7 find v(xmacro.xcolumn7.xcell0.q) at=124n
meas tran q_cell8 find v(xmacro.xcolumn8.xcell0.q) at=124n
meas tran q_cell9 find v(xmacro.xcolumn9.xcell0.q) at=124n
meas tran q_cell10 find v(xmacro.xcolumn10.xcell0.q) at=124n
meas tran q_cell11 find v(xmacro.xcolumn11.xcell0.q) at=124n
meas tran q_cell12 find v(xmacro.xcolumn12.xcell0.q) at=124n
meas tran q_cell13 find v(xmacro.xcolumn13.xcell0.q) at=124n
meas tran q_cell14 find v(xmacro.xcolumn14.xcell0.q) at=124n
meas tran q_cell15 find v(xmacro.xcolumn15.xcell0.q) at=124n
meas tran q_cell16 find v(xmacro.xcolumn0.xcell1.q) at=124n
meas tran q_cell17 find v(xmacro.xcolumn1.xcell1.q) at=124n
meas tran q_cell18 find v(xmacro.xcolumn2.xcell1.q) at=124n
meas tran q_cell19 find v(xmacro.xcolumn3.xcell1.q) at=124n
meas tran q_cell20 find v(xmacro.xcolumn4.xcell1.q) at=124n
meas tran q_cell21 find v(xmacro.xcolumn5.xcell1.q) at=124n
meas tran q_cell22 find v(xmacro.xcolumn6.xcell1.q) at=124n
meas tran q_cell23 find v(xmacro.xcolumn7.xcell1.q) at=124n
meas tran q_cell24 find v(xmacro.xcolumn8.xcell1.q) at=124n
meas tran q_cell25 find v(xmacro.xcolumn9.xcell1.q) at=124n
meas tran q_cell26 find v(xmacro.xcolumn10.xcell1.q) at=124n
meas tran q_cell27 find v(xmacro.xcolumn11.xcell1.q) at=124n
meas tran q_cell28 find v(xmacro.xcolumn12.xcell1.q) at=124n
meas tran q_cell29 find v(xmacro.xcolumn13.xcell1.q) at=124n
meas tran q_cell30 find v(xmacro.xcolumn14.xcell1.q) at=124n
meas tran q_cell31 find v(xmacro.xcolumn15.xcell1.q) at=124n
meas tran q_cell32 find v(xmacro.xcolumn0.xcell2.q) at=124n
meas tran q_cell33 find v(xmacro.xcolumn1.xcell2.q) at=124n
meas tran q_cell34 find v(xmacro.xcolumn2.xcell2.q) at=124n
meas tran q_cell35 find v(xmacro.xcolumn3.xcell2.q) at=124n
meas tran q_cell36 find v(xmacro.xcolumn4.xcell2.q) at=124n
meas tran q_cell37 find v(xmacro.xcolumn5.xcell2.q) at=124n
meas tran q_cell38 find v(xmacro.xcolumn6.xcell2.q) at=124n
meas tran q_cell39 find v(xmacro.xcolumn7.xcell2.q) at=124n
meas tran q_cell40 find v(xmacro.xcolumn8.xcell2.q) at=124n
meas tran q_cell41 find v(xmacro.xcolumn9.xcell2.q) at=124n
meas tran q_cell42 find v(xmacro.xcolumn10.xcell2.q) at=124n
meas tran q_cell43 find v(xmacro.xcolumn11.xcell2.q) at=124n
meas tran q_cell44 find v(xmacro.xcolumn12.xcell2.q) at=124n
meas tran q_cell45 find v(xmacro.xcolumn13.xcell2.q) at=124n
meas tran q_cell46 find v(xmacro.xcolumn14.xcell2.q) at=124n
meas tran q_cell47 find v(xmacro.xcolumn15.xcell2.q) at=124n
meas tran q_cell48 find v(xmacro.xcolumn0.xcell3.q) at=124n
meas tran q_cell49 find v(xmacro.xcolumn1.xcell3.q) at=124n
meas tran q_cell50 find v(xmacro.xcolumn2.xcell3.q) at=124n
meas tran q_cell51 find v(xmacro.xcolumn3.xcell3.q) at=124n
meas tran q_cell52 find v(xmacro.xcolumn4.xcell3.q) at=124n
meas tran q_cell53 find v(xmacro.xcolumn5.xcell3.q) at=124n
meas tran q_cell54 find v(xmacro.xcolumn6.xcell3.q) at=124n
meas tran q_cell55 find v(xmacro.xcolumn7.xcell3.q) at=124n
meas tran q_cell56 find v(xmacro.xcolumn8.xcell3.q) at=124n
meas tran q_cell57 find v(xmacro.xcolumn9.xcell3.q) at=124n
meas tran q_cell58 find v(xmacro.xcolumn10.xcell3.q) at=124n
meas tran q_cell59 find v(xmacro.xcolumn11.xcell3.q) at=124n
meas tran q_cell60 find v(xmacro.xcolumn12.xcell3.q) at=124n
meas tran q_cell61 find v(xmacro.xcolumn13.xcell3.q) at=124n
meas tran q_cell62 find v(xmacro.xcolumn14.xcell3.q) at=124n
meas tran q_cell63 find v(xmacro.xcolumn15.xcell3.q) at=124n
meas tran q_cell64 find v(xmacro.xcolumn0.xcell4.q) at=124n
meas tran q_cell65 find v(xmacro.xcolumn1.xcell4.q) at=124n
meas tran q_cell66 find v(xmacro.xcolumn2.xcell4.q) at=124n
meas tran q_cell67 find v(xmacro.xcolumn3.xcell4.q) at=124n
meas tran q_cell68 find v(xmacro.xcolumn4.xcell4.q) at=124n
meas tran q_cell69 find v(xmacro.xcolumn5.xcell4.q) at=124n
meas tran q_cell70 find v(xmacro.xcolumn6.xcell4.q) at=124n
meas tran q_cell71 find v(xmacro.xcolumn7.xcell4.q) at=124n
meas tran q_cell72 find v(xmacro.xcolumn8.xcell4.q) at=124n
meas tran q_cell73 find v(xmacro.xcolumn9.xcell4.q) at=124n
meas tran q_cell74 find v(xmacro.xcolumn10.xcell4.q) at=124n
meas tran q_cell75 find v(xmacro.xcolumn11.xcell4.q) at=124n
meas tran q_cell76 find v(xmacro.xcolumn12.xcell4.q) at=124n
meas tran q_cell77 find v(xmacro.xcolumn13.xcell4.q) at=124n
meas tran q_cell78 find v(xmacro.xcolumn14.xcell4.q) at=124n
meas tran q_cell79 find v(xmacro.xcolumn15.xcell4.q) at=124n
meas tran q_cell80 find v(xmacro.xcolumn0.xcell5.q) at=124n
meas tran q_cell81 find v(xmacro.xcolumn1.xcell5.q) at=124n
meas tran q_cell82 find v(xmacro.xcolumn2.xcell5.q) at=124n
meas tran q_cell83 find v(xmacro.xcolumn3.xcell5.q) at=124n
meas tran q_cell84 find v(xmacro.xcolumn4.xcell5.q) at=124n
meas tran q_cell85 find v(xmacro.xcolumn5.xcell5.q) at=124n
meas tran q_cell86 find v(xmacro.xcolumn6.xcell5.q) at=124n
meas tran q_cell87 find v(xmacro.xcolumn7.xcell5.q) at=124n
meas tran q_cell88 find v(xmacro.xcolumn8.xcell5.q) at=124n
meas tran q_cell89 find v(xmacro.xcolumn9.xcell5.q) at=124n
meas tran q_cell90 find v(xmacro.xcolumn10.xcell5.q) at=124n
meas tran q_cell91 find v(xmacro.xcolumn11.xcell5.q) at=124n
meas tran q_cell92 find v(xmacro.xcolumn12.xcell5.q) at=124n
meas tran q_cell93 find v(xmacro.xcolumn13.xcell5.q) at=124n
meas tran q_cell94 find v(xmacro.xcolumn14.xcell5.q) at=124n
meas tran q_cell95 find v(xmacro.xcolumn15.xcell5.q) at=124n
meas tran q_cell96 find v(xmacro.xcolumn0.xcell6.q) at=124n
meas tran q_cell97 find v(xmacro.xcolumn1.xcell6.q) at=124n
meas tran q_cell98 find v(xmacro.xcolumn2.xcell6.q) at=124n
meas tran q_cell99 find v(xmacro.xcolumn3.xcell6.q) at=124n
meas tran q_cell100 find v(xmacro.xcolumn4.xcell6.q) at=124n
meas tran q_cell101 find v(xmacro.xcolumn5.xcell6.q) at=124n
meas tran q_cell102 find v(xmacro.xcolumn6.xcell6.q) at=124n
meas tran q_cell103 find v(xmacro.xcolumn7.xcell6.q) at=124n
meas tran q_cell104 find v(xmacro.xcolumn8.xcell6.q) at=124n
meas tran q_cell105 find v(xmacro.xcolumn9.xcell6.q) at=124n
meas tran q_cell106 find v(xmacro.xcolumn10.xcell6.q) at=124n
meas tran q_cell107 find v(xmacro.xcolumn11.xcell6.q) at=124n
meas tran q_cell108 find v(xmacro.xcolumn12.xcell6.q) at=124n
meas tran q_cell109 find v(xmacro.xcolumn13.xcell6.q) at=124n
meas tran q_cell110 find v(xmacro.xcolumn14.xcell6.q) at=124n
meas tran q_cell111 find v(xmacro.xcolumn15.xcell6.q) at=124n
meas tran q_cell112 find v(xmacro.xcolumn0.xcell7.q) at=124n
meas tran q_cell113 find v(xmacro.xcolumn1.xcell7.q) at=124n
meas tran q_cell114 find v(xmacro.xcolumn2.xcell7.q) at=124n
meas tran q_cell115 find v(xmacro.xcolumn3.xcell7.q) at=124n
meas tran q_cell116 find v(xmacro.xcolumn4.xcell7.q) at=124n
meas tran q_cell117 find v(xmacro.xcolumn5.xcell7.q) at=124n
meas tran q_cell118 find v(xmacro.xcolumn6.xcell7.q) at=124n
meas tran q_cell119 find v(xmacro.xcolumn7.xcell7.q) at=124n
meas tran q_cell120 find v(xmacro.xcolumn8.xcell7.q) at=124n
meas tran q_cell121 find v(xmacro.xcolumn9.xcell7.q) at=124n
meas tran q_cell122 find v(xmacro.xcolumn10.xcell7.q) at=124n
meas tran q_cell123 find v(xmacro.xcolumn11.xcell7.q) at=124n
meas tran q_cell124 find v(xmacro.xcolumn12.xcell7.q) at=124n
meas tran q_cell125 find v(xmacro.xcolumn13.xcell7.q) at=124n
meas tran q_cell126 find v(xmacro.xcolumn14.xcell7.q) at=124n
meas tran q_cell127 find v(xmacro.xcolumn15.xcell7.q) at=124n
meas tran q_cell128 find v(xmacro.xcolumn0.xcell8.q) at=124n
meas tran q_cell129 find v(xmacro.xcolumn1.xcell8.q) at=124n
meas tran q_cell130 find v(xmacro.xcolumn2.xcell8.q) at=124n
meas tran q_cell131 find v(xmacro.xcolumn3.xcell8.q) at=124n
meas tran q_cell132 find v(xmacro.xcolumn4.xcell8.q) at=124n
meas tran q_cell133 find v(xmacro.xcolumn5.xcell8.q) at=124n
meas tran q_cell134 find v(xmacro.xcolumn6.xcell8.q) at=124n
meas tran q_cell135 find v(xmacro.xcolumn7.xcell8.q) at=124n
meas tran q_cell136 find v(xmacro.xcolumn8.xcell8.q) at=124n
meas tran q_cell137 find v(xmacro.xcolumn9.xcell8.q) at=124n
meas tran q_cell138 find v(xmacro.xcolumn10.xcell8.q) at=124n
meas tran q_cell139 find v(xmacro.xcolumn11.xcell8.q) at=124n
meas tran q_cell140 find v(xmacro.xcolumn12.xcell8.q) at=124n
meas tran q_cell141 find v(xmacro.xcolumn13.xcell8.q) at=124n
meas tran q_cell142 find v(xmacro.xcolumn14.xcell8.q) at=124n
meas tran q_cell143 find v(xmacro.xcolumn15.xcell8.q) at=124n
meas tran q_cell144 find v(xmacro.xcolumn0.xcell9.q) at=124n
meas tran q_cell145 find v(xmacro.xcolumn1.xcell9.q) at=124n
meas tran q_cell146 find v(xmacro.xcolumn2.xcell9.q) at=124n
meas tran q_cell147 find v(xmacro.xcolumn3.xcell9.q) at=124n
meas tran q_cell148 find v(xmacro.xcolumn4.xcell9.q) at=124n
meas tran q_cell149 find v(xmacro.xcolumn5.xcell9.q) at=124n
meas tran q_cell150 find v(xmacro.xcolumn6.xcell9.q) at=124n
meas tran q_cell151 find v(xmacro.xcolumn7.xcell9.q) at=124n
meas tran q_cell152 find v(xmacro.xcolumn8.xcell9.q) at=124n
meas tran q_cell153 find v(xmacro.xcolumn9.xcell9.q) at=124n
meas tran q_cell154 find v(xmacro.xcolumn10.xcell9.q) at=124n
meas tran q_cell155 find v(xmacro.xcolumn11.xcell9.q) at=124n
meas tran q_cell156 find v(xmacro.xcolumn12.xcell9.q) at=124n
meas tran q_cell157 find v(xmacro.xcolumn13.xcell9.q) at=124n
meas tran q_cell158 find v(xmacro.xcolumn14.xcell9.q) at=124n
meas tran q_cell159 find v(xmacro.xcolumn15.xcell9.q) at=124n
meas tran q_cell160 find v(xmacro.xcolumn0.xcell10.q) at=124n
meas tran q_cell161 find v(xmacro.xcolumn1.xcell10.q) at=124n
meas tran q_cell162 find v(xmacro.xcolumn2.xcell10.q) at=124n
meas tran q_cell163 find v(xmacro.xcolumn3.xcell10.q) at=124n
meas tran q_cell164 find v(xmacro.xcolumn4.xcell10.q) at=124n
meas tran q_cell165 find v(xmacro.xcolumn5.xcell10.q) at=124n
meas tran q_cell166 find v(xmacro.xcolumn6.xcell10.q) at=124n
meas tran q_cell167 find v(xmacro.xcolumn7.xcell10.q) at=124n
meas tran q_cell168 find v(xmacro.xcolumn8.xcell10.q) at=124n
meas tran q_cell169 find v(xmacro.xcolumn9.xcell10.q) at=124n
meas tran q_cell170 find v(xmacro.xcolumn10.xcell10.q) at=124n
meas tran q_cell171 find v(xmacro.xcolumn11.xcell10.q) at=124n
meas tran q_cell172 find v(xmacro.xcolumn12.xcell10.q) at=124n
meas tran q_cell173 find v(xmacro.xcolumn13.xcell10.q) at=124n
meas tran q_cell174 find v(xmacro.xcolumn14.xcell10.q) at=124n
meas tran q_cell175 find v(xmacro.xcolumn15.xcell10.q) at=124n
meas tran q_cell176 find v(xmacro.xcolumn0.xcell11.q) at=124n
meas tran q_cell177 find v(xmacro.xcolumn1.xcell11.q) at=124n
meas tran q_cell178 find v(xmacro.xcolumn2.xcell11.q) at=124n
meas tran q_cell179 find v(xmacro.xcolumn3.xcell11.q) at=124n
meas tran q_cell180 find v(xmacro.xcolumn4.xcell11.q) at=124n
meas tran q_cell181 find v(xmacro.xcolumn5.xcell11.q) at=124n
meas tran q_cell182 find v(xmacro.xcolumn6.xcell11.q) at=124n
meas tran q_cell183 find v(xmacro.xcolumn7.xcell11.q) at=124n
meas tran q_cell184 find v(xmacro.xcolumn8.xcell11.q) at=124n
meas tran q_cell185 find v(xmacro.xcolumn9.xcell11.q) at=124n
meas tran q_cell186 find v(xmacro.xcolumn10.xcell11.q) at=124n
meas tran q_cell187 find v(xmacro.xcolumn11.xcell11.q) at=124n
meas tran q_cell188 find v(xmacro.xcolumn12.xcell11.q) at=124n
meas tran q_cell189 find v(xmacro.xcolumn13.xcell11.q) at=124n
meas tran q_cell190 find v(xmacro.xcolumn14.xcell11.q) at=124n
meas tran q_cell191 find v(xmacro.xcolumn15.xcell11.q) at=124n
meas tran q_cell192 find v(xmacro.xcolumn0.xcell12.q) at=124n
meas tran q_cell193 find v(xmacro.xcolumn1.xcell12.q) at=124n
meas tran q_cell194 find v(xmacro.xcolumn2.xcell12.q) at=124n
meas tran q_cell195 find v(xmacro.xcolumn3.xcell12.q) at=124n
meas tran q_cell196 find v(xmacro.xcolumn4.xcell12.q) at=124n
meas tran q_cell197 find v(xmacro.xcolumn5.xcell12.q) at=124n
meas tran q_cell198 find v(xmacro.xcolumn6.xcell12.q) at=124n
meas tran q_cell199 find v(xmacro.xcolumn7.xcell12.q) at=124n
meas tran q_cell200 find v(xmacro.xcolumn8.xcell12.q) at=124n
meas tran q_cell201 find v(xmacro.xcolumn9.xcell12.q) at=124n
meas tran q_cell202 find v(xmacro.xcolumn10.xcell12.q) at=124n
meas tran q_cell203 find v(xmacro.xcolumn11.xcell12.q) at=124n
meas tran q_cell204 find v(xmacro.xcolumn12.xcell12.q) at=124n
meas tran q_cell205 find v(xmacro.xcolumn13.xcell12.q) at=124n
meas tran q_cell206 find v(xmacro.xcolumn14.xcell12.q) at=124n
meas tran q_cell207 find v(xmacro.xcolumn15.xcell12.q) at=124n
meas tran q_cell208 find v(xmacro.xcolumn0.xcell13.q) at=124n
meas tran q_cell209 find v(xmacro.xcolumn1.xcell13.q) at=124n
meas tran q_cell210 find v(xmacro.xcolumn2.xcell13.q) at=124n
meas tran q_cell211 find v(xmacro.xcolumn3.xcell13.q) at=124n
meas tran q_cell212 find v(xmacro.xcolumn4.xcell13.q) at=124n
meas tran q_cell213 find v(xmacro.xcolumn5.xcell13.q) at=124n
meas tran q_cell214 find v(xmacro.xcolumn6.xcell13.q) at=124n
meas tran q_cell215 find v(xmacro.xcolumn7.xcell13.q) at=124n
meas tran q_cell216 find v(xmacro.xcolumn8.xcell13.q) at=124n
meas tran q_cell217 find v(xmacro.xcolumn9.xcell13.q) at=124n
meas tran q_cell218 find v(xmacro.xcolumn10.xcell13.q) at=124n
meas tran q_cell219 find v(xmacro.xcolumn11.xcell13.q) at=124n
meas tran q_cell220 find v(xmacro.xcolumn12.xcell13.q) at=124n
meas tran q_cell221 find v(xmacro.xcolumn13.xcell13.q) at=124n
meas tran q_cell222 find v(xmacro.xcolumn14.xcell13.q) at=124n
meas tran q_cell223 find v(xmacro.xcolumn15.xcell13.q) at=124n
meas tran q_cell224 find v(xmacro.xcolumn0.xcell14.q) at=124n
meas tran q_cell225 find v(xmacro.xcolumn1.xcell14.q) at=124n
meas tran q_cell226 find v(xmacro.xcolumn2.xcell14.q) at=124n
meas tran q_cell227 find v(xmacro.xcolumn3.xcell14.q) at=124n
meas tran q_cell228 find v(xmacro.xcolumn4.xcell14.q) at=124n
meas tran q_cell229 find v(xmacro.xcolumn5.xcell14.q) at=124n
meas tran q_cell230 find v(xmacro.xcolumn6.xcell14.q) at=124n
meas tran q_cell231 find v(xmacro.xcolumn7.xcell14.q) at=124n
meas tran q_cell232 find v(xmacro.xcolumn8.xcell14.q) at=124n
meas tran q_cell233 find v(xmacro.xcolumn9.xcell14.q) at=124n
meas tran q_cell234 find v(xmacro.xcolumn10.xcell14.q) at=124n
meas tran q_cell235 find v(xmacro.xcolumn11.xcell14.q) at=124n
meas tran q_cell236 find v(xmacro.xcolumn12.xcell14.q) at=124n
meas tran q_cell237 find v(xmacro.xcolumn13.xcell14.q) at=124n
meas tran q_cell238 find v(xmacro.xcolumn14.xcell14.q) at=124n
meas tran q_cell239 find v(xmacro.xcolumn15.xcell14.q) at=124n
meas tran q_cell240 find v(xmacro.xcolumn0.xcell15.q) at=124n
meas tran q_cell241 find v(xmacro.xcolumn1.xcell15.q) at=124n
meas tran q_cell242 find v(xmacro.xcolumn2.xcell15.q) at=124n
meas tran q_cell243 find v(xmacro.xcolumn3.xcell15.q) at=124n
meas tran q_cell244 find v(xmacro.xcolumn4.xcell15.q) at=124n
meas tran q_cell245 find v(xmacro.xcolumn5.xcell15.q) at=124n
meas tran q_cell246 find v(xmacro.xcolumn6.xcell15.q) at=124n
meas tran q_cell247 find v(xmacro.xcolumn7.xcell15.q) at=124n
meas tran q_cell248 find v(xmacro.xcolumn8.xcell15.q) at=124n
meas tran q_cell249 find v(xmacro.xcolumn9.xcell15.q) at=124n
meas tran q_cell250 find v(xmacro.xcolumn10.xcell15.q) at=124n
meas tran q_cell251 find v(xmacro.xcolumn11.xcell15.q) at=124n
meas tran q_cell252 find v(xmacro.xcolumn12.xcell15.q) at=124n
meas tran q_cell253 find v(xmacro.xcolumn13.xcell15.q) at=124n
meas tran q_cell254 find v(xmacro.xcolumn14.xcell15.q) at=124n
meas tran q_cell255 find v(xmacro.xcolumn15.xcell15.q) at=124n
let leakage_ua = -charge / 16e-9 * 1e6
echo "leakage_ua = $&leakage_ua"
echo "array_source_v = $&array_source"
echo "periphery_supply_v = $&periphery_supply"
let half = supply / 2
let errors = 0
let expected = 23190
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wanted = floor(expected / 2^$bit) - 2 * floor(expected / 2^($bit + 1))
  let seen = dout_b$bit gt half
  let errors = errors + (seen ne wanted)
end
echo "wake_read_errors = $&errors"

* rows alternate between 0xa569 and 0x5a96, starting with row 0
let stored_errors = 0
let cell = 0
while cell lt 256
  let row = floor(cell / 16)
  let bit = cell - 16 * row
  let odd = row - 2 * floor(row / 2)
  let word = odd * 23190 + (1 - odd) * 42345
  let wanted = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
  let number = cell
  let seen = q_cell$&number gt half
  let stored_errors = stored_errors + (seen ne wanted)
  let cell = cell + 1
end
echo "stored_errors = $&stored_errors"
rusage
.endc
.end
