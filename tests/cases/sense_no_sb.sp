* sense output sb missing: an Error line and no figure
vdd vddp 0 1.2
vand and_q 0 pwl(0 0 1.8n 0 1.85n 1.2 4.3n 1.2 4.35n 0)
vnor nor_q 0 pwl(0 0 5.8n 0 5.85n 1.2 8.3n 1.2 8.35n 0)
vsa sa 0 pwl(0 0 1.7n 0 1.8n 1.0 2.0n 1.0 2.1n 0 9.7n 0 9.8n 0.3 10n 0.3 10.1n 0)
