* s7 selected reaches only 0.8 VDD and s2 is high at the sample of address 12: 2 errors
vdd vddp 0 1.2
vs0 s0 0 pwl(0 0 {1n+100p} 0 {1.04n+100p} 1.2 {2n+60p} 1.2 {2.04n+60p} 0)
vs1 s1 0 pwl(0 0 {2n+100p} 0 {2.04n+100p} 1.2 {3n+60p} 1.2 {3.04n+60p} 0)
vs2 s2 0 pwl(0 0 {3n+100p} 0 {3.04n+100p} 1.2 {4n+60p} 1.2 {4.04n+60p} 0 13.8n 0 13.84n 1.2 14.1n 1.2 14.14n 0)
vs3 s3 0 pwl(0 0 {4n+100p} 0 {4.04n+100p} 1.2 {5n+60p} 1.2 {5.04n+60p} 0)
vs4 s4 0 pwl(0 0 {5n+100p} 0 {5.04n+100p} 1.2 {6n+60p} 1.2 {6.04n+60p} 0)
vs5 s5 0 pwl(0 0 {6n+100p} 0 {6.04n+100p} 1.2 {7n+60p} 1.2 {7.04n+60p} 0)
vs6 s6 0 pwl(0 0 {7n+100p} 0 {7.04n+100p} 1.2 {8n+60p} 1.2 {8.04n+60p} 0)
vs7 s7 0 pwl(0 0 {8n+100p} 0 {8.04n+100p} 0.96 {9n+60p} 0.96 {9.04n+60p} 0)
vs8 s8 0 pwl(0 0 {9n+100p} 0 {9.04n+100p} 1.2 {10n+60p} 1.2 {10.04n+60p} 0)
vs9 s9 0 pwl(0 0 {10n+100p} 0 {10.04n+100p} 1.2 {11n+60p} 1.2 {11.04n+60p} 0)
vs10 s10 0 pwl(0 0 {11n+100p} 0 {11.04n+100p} 1.2 {12n+60p} 1.2 {12.04n+60p} 0)
vs11 s11 0 pwl(0 0 {12n+100p} 0 {12.04n+100p} 1.2 {13n+60p} 1.2 {13.04n+60p} 0)
vs12 s12 0 pwl(0 0 {13n+100p} 0 {13.04n+100p} 1.2 {14n+60p} 1.2 {14.04n+60p} 0)
vs13 s13 0 pwl(0 0 {14n+100p} 0 {14.04n+100p} 1.2 {15n+60p} 1.2 {15.04n+60p} 0)
vs14 s14 0 pwl(0 0 {15n+100p} 0 {15.04n+100p} 1.2 {16n+60p} 1.2 {16.04n+60p} 0)
vs15 s15 0 pwl(0 1.2 {1n+60p} 1.2 {1.04n+60p} 0 {16n+100p} 0 {16.04n+100p} 1.2 {17n+60p} 1.2 {17.04n+60p} 0)

.tran 10p 18n 0 10p
