* the dout capture lines as the rows drive them, with the other 15 columns' pass gates, keeper feet and wire
xdout_hold se capture capture_n vddp 0 novrix_dout_hold
xload_capture_nmos 0 capture 0 0 sg13_lv_nmos w=4.5u l=0.13u
xload_capture_pmos vddp capture vddp vddp sg13_lv_pmos w=2.25u l=0.13u
xload_capture_n_nmos 0 capture_n 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_capture_n_pmos vddp capture_n vddp vddp sg13_lv_pmos w=4.5u l=0.13u
xwire_capture capture 0 cparasitic c=12f
xwire_capture_n capture_n 0 cparasitic c=12f
