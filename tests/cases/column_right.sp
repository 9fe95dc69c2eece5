* column bench stand-in: the bitline at word line B's rise stands 0.5 V a nanosecond of pulse below 0.6 V + 0.5 V
* at 0.39 ns, so the search must end near 0.39 ns; four in-place XORs with alternating results, each value right
.param vdd=1.2 pulse=0.45n
vdd vdd 0 {vdd}
vwlb wlb 0 pwl(0 0 1n 0 1.05n {vdd})

.subckt first_cell
vq q 0 pwl(0 0 7n 0 7.05n 1.2 17n 1.2 17.05n 0 27n 0 27.05n 1.2 37n 1.2 37.05n 0)
.ends
.subckt first_column dout
bbl bl 0 v={0.6 + 0.5 * (0.39n - pulse) / 1n}
vand and_q 0 pwl(0 0 12n 0 12.05n 1.2 19n 1.2 19.05n 0 32n 0 32.05n 1.2 39n 1.2 39.05n 0)
vnor nor_q 0 0
xcell0 first_cell
vdout dout 0 pwl(0 0 8n 0 8.05n 1.2 18n 1.2 18.05n 0 28n 0 28.05n 1.2 38n 1.2 38.05n 0)
.ends

.subckt second_cell
vq q 0 pwl(0 1.2 7n 1.2 7.05n 0 17n 0 17.05n 1.2 27n 1.2 27.05n 0 37n 0 37.05n 1.2)
.ends
.subckt second_column dout
vand and_q 0 pwl(0 0 2n 0 2.05n 1.2 9n 1.2 9.05n 0 22n 0 22.05n 1.2 29n 1.2 29.05n 0)
vnor nor_q 0 0
xcell0 second_cell
vdout dout 0 pwl(0 0 18n 0 18.05n 1.2 28n 1.2 28.05n 0 38n 0 38.05n 1.2)
.ends

xcol dout_first first_column
xsecond dout_second second_column
