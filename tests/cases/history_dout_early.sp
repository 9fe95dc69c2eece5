* dout takes each result 0.8 ns after the rising edge instead of at the end of sense, so no result holds across the next edge: 8 errors, one for each sample
vdd vdd 0 1.2

.subckt first_cell
vq q 0 pwl(0 0 6n 0 6.05n 1.2 16n 1.2 16.05n 0 26n 0 26.05n 1.2 36n 1.2 36.05n 0)
.ends
.subckt first_column dout
vand and_q 0 pwl(0 0 14.5n 0 14.55n 1.2 21n 1.2 21.05n 0 34.5n 0 34.55n 1.2 41n 1.2 41.05n 0)
vnor nor_q 0 0
xcell0 first_cell
vdout dout 0 pwl(0 0 0.8n 0 0.85n 1.2 10.8n 1.2 10.85n 0 20.8n 0 20.85n 1.2 30.8n 1.2 30.85n 0 40.5n 0 40.55n 1.2)
.ends

.subckt second_cell
vq q 0 pwl(0 1.2 6n 1.2 6.05n 0 16n 0 16.05n 1.2 26n 1.2 26.05n 0 36n 0 36.05n 1.2)
.ends
.subckt second_column dout
vand and_q 0 pwl(0 0 4.5n 0 4.55n 1.2 11n 1.2 11.05n 0 24.5n 0 24.55n 1.2 31n 1.2 31.05n 0)
vnor nor_q 0 0
xcell0 second_cell
vdout dout 0 pwl(0 1.2 0.8n 1.2 0.85n 0 10.8n 0 10.85n 1.2 20.8n 1.2 20.85n 0 30.8n 0 30.85n 1.2 40.5n 1.2 40.55n 0)
.ends

xcol dout_first first_column
xsecond dout_second second_column

* the trim search's code, which the bench's block reads
.control
set best_code = 6
.endc
