* novrix macro: sequencer, rows and 16 columns
.include ../build/netlist/novrix_sequencer.spice
.include novrix_rows.spice
.include novrix_column.spice

.subckt novrix_macro clk rst_n op0 op1 addr_a0 addr_a1 addr_a2 addr_a3 addr_b0 addr_b1 addr_b2 addr_b3
+ addr_d0 addr_d1 addr_d2 addr_d3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ trim0 trim1 trim2 sleep ibias vdd vss

* The 30 flops' reset pins load rst_n by about 0.1 pF, and a host's slow edge left them resolving together for
* most of a nanosecond at sf_cold, where the whole-macro transient stopped. One buffer gives them a sharp edge.
xreset_buffer rst_n_core rst_n vddp vss sg13g2_buf_4

* sequencer, on the switched supply
xsequencer clk rst_n_core op0 op1 addr_a0 addr_a1 addr_a2 addr_a3 addr_b0 addr_b1 addr_b2 addr_b3 addr_d0 addr_d1 addr_d2 addr_d3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ gclk ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 rd0 rd1 rd2 rd3 wop wsel rsel
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ vddp vss novrix_sequencer

* rows
xrows ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 rd0 rd1 rd2 rd3 clk gclk wop ibias trim0 trim1 trim2
+ sleep rst_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr wb_column clamp vddp vssa vdd vss novrix_rows

* columns
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data0 wsel wb_column dout0 vdd vddp vssa vss novrix_column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data1 wsel wb_column dout1 vdd vddp vssa vss novrix_column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data2 wsel wb_column dout2 vdd vddp vssa vss novrix_column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data3 wsel wb_column dout3 vdd vddp vssa vss novrix_column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data4 wsel wb_column dout4 vdd vddp vssa vss novrix_column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data5 wsel wb_column dout5 vdd vddp vssa vss novrix_column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data6 wsel wb_column dout6 vdd vddp vssa vss novrix_column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data7 wsel wb_column dout7 vdd vddp vssa vss novrix_column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data8 wsel wb_column dout8 vdd vddp vssa vss novrix_column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data9 wsel wb_column dout9 vdd vddp vssa vss novrix_column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data10 wsel wb_column dout10 vdd vddp vssa vss novrix_column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data11 wsel wb_column dout11 vdd vddp vssa vss novrix_column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data12 wsel wb_column dout12 vdd vddp vssa vss novrix_column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data13 wsel wb_column dout13 vdd vddp vssa vss novrix_column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data14 wsel wb_column dout14 vdd vddp vssa vss novrix_column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rsel clamp data15 wsel wb_column dout15 vdd vddp vssa vss novrix_column
.ends novrix_macro
