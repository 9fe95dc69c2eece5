* stand-in bitcell whose second storage node is not named qb, as the bench probes it
.subckt novrix_bitcell bl blb wl vdda vdd vssa vss
.param k=400 gup=50u gdown=500u
bpull_q vdda q i = gup * 0.5 * (1 - tanh(k * (v(qbar) - v(vdd) / 2))) * v(vdda, q)
bdrop_q q vss i = gdown * 0.5 * (1 + tanh(k * (v(qbar) - v(vdd) / 2))) * v(q, vss)
bpull_qb vdda qbar i = gup * 0.5 * (1 - tanh(k * (v(q) - v(vdd) / 2))) * v(vdda, qbar)
bdrop_qb qbar vss i = gdown * 0.5 * (1 + tanh(k * (v(q) - v(vdd) / 2))) * v(qbar, vss)
rbl bl q 10k
rblb blb qbar 5k
.ends
.subckt novrix_precharge bl blb pre_n clamp vdda vdd
rheader vdd vdda 1
.ends
