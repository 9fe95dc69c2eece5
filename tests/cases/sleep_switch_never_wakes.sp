* vddp stays at 20 mV after sleep falls: an Error line and no wake time
vdd vdd 0 1.2
isleep vdd 0 pwl(0 0 40n 0 3.9u 500n 4.9u 700n 5u 0)
vvddp vddp 0 pwl(0 1.2 5n 1.2 5.2n 1.17 15n 1.17 15.2n 1.2 22n 1.2 22.1n 1.12 22.2n 1.2 40n 1.2 100n 0.05 3.9u 0.03 4.9u 0.01 5.1u 0.02)
vvssa vssa 0 pwl(0 0 5n 0 5.2n 0.01 15n 0.01 15.2n 0 40n 0 200n 0.25 3.9u 0.29 4.9u 0.3 5.1u 0.3 5.2u 0.005)
vclamp clamp 0 pwl(0 0 30.1n 0 30.2n 1.2 35.1n 1.2 35.2n 0 40.1n 0 40.2n 1.2 5.0u 1.2 5.01u 0)
vclamp_n clamp_n 0 pwl(0 1.2 30.1n 1.2 30.2n 0 35.1n 0 35.2n 1.2 40.1n 1.2 40.2n 0 5.0u 0 5.01u 1.2)

.tran 1n 5.3u 0 1n
