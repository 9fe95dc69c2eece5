* one column with the word-line drivers of rows A, B and D
* Cell A (row 0) holds 0 and cell B (row 1) holds 1, so bitline bl falls under word line A and the
* high node of cell B sits on it while word line B is open.
.include column_bench.inc

xdriver_a vddp 0 0 pa pb wb_column clamp wla vddp 0 novrix_wordline_driver
xdriver_b 0 vddp 0 pa pb wb_column clamp wlb vddp 0 novrix_wordline_driver
xdriver_d 0 0 vddp pa pb wb_column clamp wld vddp 0 novrix_wordline_driver

* the other 15 columns on each word line: 30 access gates and their wire
xload_a 0 wla 0 0 sg13_lv_nmos w=6u l=0.13u
xload_b 0 wlb 0 0 sg13_lv_nmos w=6u l=0.13u
xload_d 0 wld 0 0 sg13_lv_nmos w=6u l=0.13u
xwire_a wla 0 cparasitic c=10f
xwire_b wlb 0 cparasitic c=10f
xwire_d wld 0 cparasitic c=10f

* column: rows 0, 1 and 2 are A, B and D; the read select is low and din is unused
xcol wla wlb wld 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se capture capture_n clr 0 clamp 0 0 wb_column dout vdd vddp vssa 0 novrix_column
xdout_load dout_load dout vbench 0 sg13g2_inv_1

.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
