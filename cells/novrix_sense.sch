v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each skewed inverter returns its nmos source to the opposite bitline, so it trips only on a split of about 0.6 vdd} -300 -320 0 0 0.3 0.3 {}
T {each output is reset high through two pmos in series, one on se and one on a late copy of se, so the reset stops before sensing and starts after the latch closes} -300 -290 0 0 0.3 0.3 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=blb}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=se}
C {opin.sym} -500 -110 0 0 {name=p4 lab=sa_n}
C {opin.sym} -500 -80 0 0 {name=p5 lab=sb_n}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=vddp}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=vss}
T {bl side} 0 -230 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=MPA w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
T {holds sa_n high on a 0.3 vdd split} 60 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vddp}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=bl}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=sa_n}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vddp}
C {nfet.sym} 0 0 0 0 {name=MNA w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {wins only with vgs near vdd} 60 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=sa_n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=bl}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=xa}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 0 100 0 0 {name=MSA w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {enable, source on blb} 60 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=xa}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=se}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=blb}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {pfet.sym} 200 -200 0 0 {name=MRA1 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.076p ps=1.48u pd=1.18u spiceprefix=X}
T {off as se rises, before the nmos conducts} 260 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=vddp}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=se}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=ra}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=vddp}
C {pfet.sym} 200 -100 0 0 {name=MRA2 w=0.4u l=0.13u ng=1 m=1 as=0.076p ad=0.136p ps=1.18u pd=1.48u spiceprefix=X}
T {on only after the latch has closed} 260 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -130 0 0 {name=l49 lab=ra}
C {lab_pin.sym} 180 -100 0 0 {name=l50 lab=se_late}
C {lab_pin.sym} 220 -70 0 0 {name=l51 lab=sa_n}
C {lab_pin.sym} 220 -100 0 0 {name=l52 lab=vddp}
T {blb side} 500 -230 0 0 0.2 0.2 {}
C {pfet.sym} 500 -100 0 0 {name=MPB w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
T {as mpa} 560 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -130 0 0 {name=l17 lab=vddp}
C {lab_pin.sym} 480 -100 0 0 {name=l18 lab=blb}
C {lab_pin.sym} 520 -70 0 0 {name=l19 lab=sb_n}
C {lab_pin.sym} 520 -100 0 0 {name=l20 lab=vddp}
C {nfet.sym} 500 0 0 0 {name=MNB w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {as mna} 560 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=sb_n}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=blb}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
C {nfet.sym} 500 100 0 0 {name=MSB w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {enable, source on bl} 560 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 70 0 0 {name=l25 lab=xb}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=se}
C {lab_pin.sym} 520 130 0 0 {name=l27 lab=bl}
C {lab_pin.sym} 520 100 0 0 {name=l28 lab=vss}
C {pfet.sym} 700 -200 0 0 {name=MRB1 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.076p ps=1.48u pd=1.18u spiceprefix=X}
T {as mra1} 760 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -230 0 0 {name=l29 lab=vddp}
C {lab_pin.sym} 680 -200 0 0 {name=l30 lab=se}
C {lab_pin.sym} 720 -170 0 0 {name=l31 lab=rb}
C {lab_pin.sym} 720 -200 0 0 {name=l32 lab=vddp}
C {pfet.sym} 700 -100 0 0 {name=MRB2 w=0.4u l=0.13u ng=1 m=1 as=0.076p ad=0.136p ps=1.18u pd=1.48u spiceprefix=X}
T {as mra2} 760 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -130 0 0 {name=l53 lab=rb}
C {lab_pin.sym} 680 -100 0 0 {name=l54 lab=se_late}
C {lab_pin.sym} 720 -70 0 0 {name=l55 lab=sb_n}
C {lab_pin.sym} 720 -100 0 0 {name=l56 lab=vddp}
T {reset delay} 0 230 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=MPD1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {weak, delays the reset} 60 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vddp}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=se}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=se_mid}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vddp}
C {nfet.sym} 0 400 0 0 {name=MND1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {fast release at sense start} 60 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=se_mid}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=se}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=vss}
C {pfet.sym} 200 300 0 0 {name=MPD2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {fast release at sense start} 260 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 270 0 0 {name=l41 lab=vddp}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=se_mid}
C {lab_pin.sym} 220 330 0 0 {name=l43 lab=se_late}
C {lab_pin.sym} 220 300 0 0 {name=l44 lab=vddp}
C {nfet.sym} 200 400 0 0 {name=MND2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {weak, delays the reset} 260 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 370 0 0 {name=l45 lab=se_late}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=se_mid}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l48 lab=vss}
