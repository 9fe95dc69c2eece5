* stand-in bitcell whose bl side trips at 0.3 V and blb side at 0.45 V, with vdd at 1.2 V
.subckt novrix_bitcell bl blb wl vdda vdd vssa vss
.param k=400 gup=50u gdown=500u
bpull_q vdda q i = gup * 0.5 * (1 - tanh(k * (v(qb) - v(vdd) / 2))) * v(vdda, q)
bdrop_q q vss i = gdown * 0.5 * (1 + tanh(k * (v(qb) - v(vdd) / 2))) * v(q, vss)
bpull_qb vdda qb i = gup * 0.5 * (1 - tanh(k * (v(q) - v(vdd) / 2))) * v(vdda, qb)
bdrop_qb qb vss i = gdown * 0.5 * (1 + tanh(k * (v(q) - v(vdd) / 2))) * v(qb, vss)
rbl bl q 10k
rblb blb qb 5k
.ends
.subckt novrix_precharge bl blb pre_n clamp vdda vdd
rheader vdd vdda 1
.ends
