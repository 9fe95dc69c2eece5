* novrix column: 16 cells and the column periphery

.subckt novrix_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se capture capture_n clr rd clamp din wsel wb dout vdd vddp vssa vss

xcell0 bl blb wl0 vdda vdd vssa vss novrix_bitcell
xcell1 bl blb wl1 vdda vdd vssa vss novrix_bitcell
xcell2 bl blb wl2 vdda vdd vssa vss novrix_bitcell
xcell3 bl blb wl3 vdda vdd vssa vss novrix_bitcell
xcell4 bl blb wl4 vdda vdd vssa vss novrix_bitcell
xcell5 bl blb wl5 vdda vdd vssa vss novrix_bitcell
xcell6 bl blb wl6 vdda vdd vssa vss novrix_bitcell
xcell7 bl blb wl7 vdda vdd vssa vss novrix_bitcell
xcell8 bl blb wl8 vdda vdd vssa vss novrix_bitcell
xcell9 bl blb wl9 vdda vdd vssa vss novrix_bitcell
xcell10 bl blb wl10 vdda vdd vssa vss novrix_bitcell
xcell11 bl blb wl11 vdda vdd vssa vss novrix_bitcell
xcell12 bl blb wl12 vdda vdd vssa vss novrix_bitcell
xcell13 bl blb wl13 vdda vdd vssa vss novrix_bitcell
xcell14 bl blb wl14 vdda vdd vssa vss novrix_bitcell
xcell15 bl blb wl15 vdda vdd vssa vss novrix_bitcell

xprecharge bl blb pre_n clamp vdda vdd novrix_precharge
xsense bl blb se sa sb vdd vddp vss novrix_sense
xlatch sa sb clr rd clamp capture capture_n and_q nor_q xr dout vddp vss novrix_latch
xwrite xr din wsel wb bl blb vddp vssa vss novrix_write_driver

* No wire here: the benches simulate the drawn column's extraction (layout/novrix_column.tcl), and the
* schematic macro bench adds the drawn bitlines' wire to this netlist itself.
.ends novrix_column
