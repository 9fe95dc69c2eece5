* word line A missing: an Error line and no figure but the count of failed measures
.param code=0
.param width={0.3n + 0.1n*code}
.param stretch={1 + 0.03*(code==2) - 0.04*(code==5)}
.param gap={0.1n + 0.01n*code}
.param sense={0.3n + 0.01n*code}
.param a_rise=22.12n
.param a_fall={a_rise + width}
.param b_rise={a_fall + gap}
.param b_fall={b_rise + width*stretch}
.param s_rise={b_fall + 50p}
.param s_fall={s_rise + sense}
.param write_back=1
.param first={1 - 0.5*write_back}
.param a1_rise={a_rise - 20n}
.param a1_fall={a1_rise + width*first}
.param b1_rise={a1_fall + gap}
.param b1_fall={b1_rise + width*stretch*first}
.param s1_rise={b1_fall + 50p}
.param s1_fall={s1_rise + sense*first}

vsupply vddp 0 1.2
iload vddp 0 pwl(0 0 2n 0 2.05n 1m 3n 1m 3.05n 0 12n 0 12.05n 2m 13n 2m 13.05n 0)

vgclk gclk 0 pwl(0 0 0.98n 0 1.02n 1.2 6n 1.2 6.04n 0 20.98n 0 21.02n 1.2 26n 1.2 26.04n 0)
vpa pa 0 pwl(0 0 {a1_rise-20p} 0 {a1_rise+20p} 1.2 {a1_fall-20p} 1.2 {a1_fall+20p} 0
+ 10n 0 10.1n 0.02 10.2n 0
+ {a_rise-40p/2} 0 {a_rise+40p/2} 1.2 {a_fall-20p} 1.2 {a_fall+20p} 0)
vpb pb 0 pwl(0 0 {b1_rise-20p} 0 {b1_rise+20p} 1.2 {b1_fall-20p} 1.2 {b1_fall+20p} 0
+ 15n 0 15.1n 0.03 15.2n 0
+ {b_rise-20p} 0 {b_rise+20p} 1.2 {b_fall-20p} 1.2 {b_fall+20p} 0)
vse se 0 pwl(0 0 {s1_rise-20p} 0 {s1_rise+20p} 1.2 {s1_fall-20p} 1.2 {s1_fall+20p} 0
+ 18n 0 18.1n 0.05 18.2n 0
+ {s_rise-50p/2} 0 {s_rise+50p/2} 1.2 {s_fall-20p} 1.2 {s_fall+20p} 0)
vpre_n pre_n 0 pwl(0 0 1.98n 0 2.02n 1.2 {s_fall-19.97n} 1.2 {s_fall-19.93n} 0
+ 6.08n 0 6.12n 1.2 {11.1n+0.25n-20p} 1.2 {11.1n+0.25n+20p} 0
+ 16.08n 0 16.12n 1.2 {21.1n+0.30n-60p/2} 1.2 {21.1n+0.30n+60p/2} 0
+ 21.98n 0 22.02n 1.2 {s_fall+30p} 1.2 {s_fall+70p} 0.02)
vwb_column wb_column 0 pwl(0 0 {6.1n+0.20n-75p/2} 0 {6.1n+0.20n+75p/2} 1.2 11.08n 1.2 11.12n 0
+ {16.1n+0.15n-20p} 0 {16.1n+0.15n+20p} 1.2 21.08n 1.2 21.12n 0)
