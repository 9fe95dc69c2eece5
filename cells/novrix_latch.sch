v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transparent while se is high, holds from its falling edge} -300 -400 0 0 0.3 0.3 {}
T {dout is the and latch after a read, the xor otherwise, and low while clamp is high even with vddp off} -300 -370 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=sa_n}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=sb_n}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=se}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=rd}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=clamp}
C {opin.sym} -600 -150 0 0 {name=p6 lab=and_q}
C {opin.sym} -600 -120 0 0 {name=p7 lab=nor_q}
C {opin.sym} -600 -90 0 0 {name=p8 lab=dout}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=vddp}
C {iopin.sym} -600 -30 0 0 {name=p10 lab=vss}
T {se_n} -300 -240 0 0 0.2 0.2 {}
C {pfet.sym} -300 -150 0 0 {name=MPS w=0.45u l=0.13u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
T {drives 4 gates} -240 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -180 0 0 {name=l1 lab=vddp}
C {lab_pin.sym} -320 -150 0 0 {name=l2 lab=se}
C {lab_pin.sym} -280 -120 0 0 {name=l3 lab=se_n}
C {lab_pin.sym} -280 -150 0 0 {name=l4 lab=vddp}
C {nfet.sym} -300 -50 0 0 {name=MNS w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {drives 4 gates} -240 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -80 0 0 {name=l5 lab=se_n}
C {lab_pin.sym} -320 -50 0 0 {name=l6 lab=se}
C {lab_pin.sym} -280 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -50 0 0 {name=l8 lab=vss}
T {and latch, input stage} 0 -300 0 0 0.2 0.2 {}
C {pfet.sym} 0 -200 0 0 {name=MP1A w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
T {trip near 0.7 vdd, above the low sense level} 60 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=vddp}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=sa_n}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=pa1}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vddp}
C {pfet.sym} 0 -100 0 0 {name=MP2A w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
T {as mp1a} 60 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=pa1}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=se_n}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=and_q}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=vddp}
C {nfet.sym} 0 0 0 0 {name=MN2A w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {weak, skews the trip high} 60 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=and_q}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=se}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=na1}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
C {nfet.sym} 0 100 0 0 {name=MN1A w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as mn2a} 60 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l21 lab=na1}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=sa_n}
C {lab_pin.sym} 20 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l24 lab=vss}
T {and latch, keeper} 300 -300 0 0 0.2 0.2 {}
C {pfet.sym} 300 -200 0 0 {name=MP3A w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {small} 360 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l25 lab=vddp}
C {lab_pin.sym} 280 -200 0 0 {name=l26 lab=and_q}
C {lab_pin.sym} 320 -170 0 0 {name=l27 lab=and_b}
C {lab_pin.sym} 320 -200 0 0 {name=l28 lab=vddp}
C {nfet.sym} 300 -100 0 0 {name=MN3A w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {small} 360 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l29 lab=and_b}
C {lab_pin.sym} 280 -100 0 0 {name=l30 lab=and_q}
C {lab_pin.sym} 320 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l32 lab=vss}
C {pfet.sym} 300 0 0 0 {name=MP4A w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.029p ps=0.98u pd=0.68u spiceprefix=X}
T {weak feedback} 360 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l33 lab=vddp}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=and_b}
C {lab_pin.sym} 320 30 0 0 {name=l35 lab=pa2}
C {lab_pin.sym} 320 0 0 0 {name=l36 lab=vddp}
C {pfet.sym} 300 100 0 0 {name=MP5A w=0.15u l=0.13u ng=1 m=1 as=0.029p ad=0.051p ps=0.68u pd=0.98u spiceprefix=X}
T {off while transparent} 360 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 70 0 0 {name=l37 lab=pa2}
C {lab_pin.sym} 280 100 0 0 {name=l38 lab=se}
C {lab_pin.sym} 320 130 0 0 {name=l39 lab=and_q}
C {lab_pin.sym} 320 100 0 0 {name=l40 lab=vddp}
C {nfet.sym} 300 200 0 0 {name=MN5A w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.029p ps=0.98u pd=0.68u spiceprefix=X}
T {off while transparent} 360 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l41 lab=and_q}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=se_n}
C {lab_pin.sym} 320 230 0 0 {name=l43 lab=na2}
C {lab_pin.sym} 320 200 0 0 {name=l44 lab=vss}
C {nfet.sym} 300 300 0 0 {name=MN4A w=0.15u l=0.13u ng=1 m=1 as=0.029p ad=0.051p ps=0.68u pd=0.98u spiceprefix=X}
T {weak feedback} 360 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 270 0 0 {name=l45 lab=na2}
C {lab_pin.sym} 280 300 0 0 {name=l46 lab=and_b}
C {lab_pin.sym} 320 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l48 lab=vss}
T {nor latch, input stage} 600 -300 0 0 0.2 0.2 {}
C {pfet.sym} 600 -200 0 0 {name=MP1B w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
T {as mp1a} 660 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 0 {name=l49 lab=vddp}
C {lab_pin.sym} 580 -200 0 0 {name=l50 lab=sb_n}
C {lab_pin.sym} 620 -170 0 0 {name=l51 lab=pb1}
C {lab_pin.sym} 620 -200 0 0 {name=l52 lab=vddp}
C {pfet.sym} 600 -100 0 0 {name=MP2B w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
T {as mp1a} 660 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -130 0 0 {name=l53 lab=pb1}
C {lab_pin.sym} 580 -100 0 0 {name=l54 lab=se_n}
C {lab_pin.sym} 620 -70 0 0 {name=l55 lab=nor_q}
C {lab_pin.sym} 620 -100 0 0 {name=l56 lab=vddp}
C {nfet.sym} 600 0 0 0 {name=MN2B w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as mn2a} 660 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l57 lab=nor_q}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=se}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=nb1}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=vss}
C {nfet.sym} 600 100 0 0 {name=MN1B w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as mn2a} 660 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 70 0 0 {name=l61 lab=nb1}
C {lab_pin.sym} 580 100 0 0 {name=l62 lab=sb_n}
C {lab_pin.sym} 620 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l64 lab=vss}
T {nor latch, keeper} 900 -300 0 0 0.2 0.2 {}
C {pfet.sym} 900 -200 0 0 {name=MP3B w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {small} 960 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -230 0 0 {name=l65 lab=vddp}
C {lab_pin.sym} 880 -200 0 0 {name=l66 lab=nor_q}
C {lab_pin.sym} 920 -170 0 0 {name=l67 lab=nor_b}
C {lab_pin.sym} 920 -200 0 0 {name=l68 lab=vddp}
C {nfet.sym} 900 -100 0 0 {name=MN3B w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {small} 960 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -130 0 0 {name=l69 lab=nor_b}
C {lab_pin.sym} 880 -100 0 0 {name=l70 lab=nor_q}
C {lab_pin.sym} 920 -70 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l72 lab=vss}
C {pfet.sym} 900 0 0 0 {name=MP4B w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.029p ps=0.98u pd=0.68u spiceprefix=X}
T {weak feedback} 960 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l73 lab=vddp}
C {lab_pin.sym} 880 0 0 0 {name=l74 lab=nor_b}
C {lab_pin.sym} 920 30 0 0 {name=l75 lab=pb2}
C {lab_pin.sym} 920 0 0 0 {name=l76 lab=vddp}
C {pfet.sym} 900 100 0 0 {name=MP5B w=0.15u l=0.13u ng=1 m=1 as=0.029p ad=0.051p ps=0.68u pd=0.98u spiceprefix=X}
T {off while transparent} 960 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 70 0 0 {name=l77 lab=pb2}
C {lab_pin.sym} 880 100 0 0 {name=l78 lab=se}
C {lab_pin.sym} 920 130 0 0 {name=l79 lab=nor_q}
C {lab_pin.sym} 920 100 0 0 {name=l80 lab=vddp}
C {nfet.sym} 900 200 0 0 {name=MN5B w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.029p ps=0.98u pd=0.68u spiceprefix=X}
T {off while transparent} 960 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l81 lab=nor_q}
C {lab_pin.sym} 880 200 0 0 {name=l82 lab=se_n}
C {lab_pin.sym} 920 230 0 0 {name=l83 lab=nb2}
C {lab_pin.sym} 920 200 0 0 {name=l84 lab=vss}
C {nfet.sym} 900 300 0 0 {name=MN4B w=0.15u l=0.13u ng=1 m=1 as=0.029p ad=0.051p ps=0.68u pd=0.98u spiceprefix=X}
T {weak feedback} 960 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 270 0 0 {name=l85 lab=nb2}
C {lab_pin.sym} 880 300 0 0 {name=l86 lab=nor_b}
C {lab_pin.sym} 920 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l88 lab=vss}
T {xor of the latches} 1200 -300 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -200 0 0 {name=MPX1 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
T {series pair, 2x} 1260 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l89 lab=vddp}
C {lab_pin.sym} 1180 -200 0 0 {name=l90 lab=and_q}
C {lab_pin.sym} 1220 -170 0 0 {name=l91 lab=px}
C {lab_pin.sym} 1220 -200 0 0 {name=l92 lab=vddp}
C {pfet.sym} 1200 -100 0 0 {name=MPX2 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
T {series pair, 2x} 1260 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l93 lab=px}
C {lab_pin.sym} 1180 -100 0 0 {name=l94 lab=nor_q}
C {lab_pin.sym} 1220 -70 0 0 {name=l95 lab=xr}
C {lab_pin.sym} 1220 -100 0 0 {name=l96 lab=vddp}
C {nfet.sym} 1200 0 0 0 {name=MNX1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {minimum} 1260 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l97 lab=xr}
C {lab_pin.sym} 1180 0 0 0 {name=l98 lab=and_q}
C {lab_pin.sym} 1220 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l100 lab=vss}
C {nfet.sym} 1200 100 0 0 {name=MNX2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {minimum} 1260 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 70 0 0 {name=l101 lab=xr}
C {lab_pin.sym} 1180 100 0 0 {name=l102 lab=nor_q}
C {lab_pin.sym} 1220 130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l104 lab=vss}
T {read select} 1500 -300 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -200 0 0 {name=MPR w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {static level} 1560 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -230 0 0 {name=l105 lab=vddp}
C {lab_pin.sym} 1480 -200 0 0 {name=l106 lab=rd}
C {lab_pin.sym} 1520 -170 0 0 {name=l107 lab=rd_n}
C {lab_pin.sym} 1520 -200 0 0 {name=l108 lab=vddp}
C {nfet.sym} 1500 -100 0 0 {name=MNR w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {static level} 1560 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l109 lab=rd_n}
C {lab_pin.sym} 1480 -100 0 0 {name=l110 lab=rd}
C {lab_pin.sym} 1520 -70 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l112 lab=vss}
T {aoi22, dmux_n = not (rd and_q + rd_n xr)} 1800 -300 0 0 0.2 0.2 {}
C {pfet.sym} 1800 -200 0 0 {name=MPM1 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
T {series pair, 2x} 1860 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -230 0 0 {name=l113 lab=vddp}
C {lab_pin.sym} 1780 -200 0 0 {name=l114 lab=rd}
C {lab_pin.sym} 1820 -170 0 0 {name=l115 lab=pm1}
C {lab_pin.sym} 1820 -200 0 0 {name=l116 lab=vddp}
C {pfet.sym} 2000 -200 0 0 {name=MPM2 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
T {series pair, 2x} 2060 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -230 0 0 {name=l117 lab=vddp}
C {lab_pin.sym} 1980 -200 0 0 {name=l118 lab=and_q}
C {lab_pin.sym} 2020 -170 0 0 {name=l119 lab=pm1}
C {lab_pin.sym} 2020 -200 0 0 {name=l120 lab=vddp}
C {pfet.sym} 1800 -100 0 0 {name=MPM3 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
T {series pair, 2x} 1860 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -130 0 0 {name=l121 lab=pm1}
C {lab_pin.sym} 1780 -100 0 0 {name=l122 lab=rd_n}
C {lab_pin.sym} 1820 -70 0 0 {name=l123 lab=dmux_n}
C {lab_pin.sym} 1820 -100 0 0 {name=l124 lab=vddp}
C {pfet.sym} 2000 -100 0 0 {name=MPM4 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
T {series pair, 2x} 2060 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -130 0 0 {name=l125 lab=pm1}
C {lab_pin.sym} 1980 -100 0 0 {name=l126 lab=xr}
C {lab_pin.sym} 2020 -70 0 0 {name=l127 lab=dmux_n}
C {lab_pin.sym} 2020 -100 0 0 {name=l128 lab=vddp}
C {nfet.sym} 1800 0 0 0 {name=MNM1 w=0.3u l=0.13u ng=1 m=1 as=0.057p ad=0.102p ps=0.98u pd=1.28u spiceprefix=X}
T {series pair, 2x} 1860 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l129 lab=dmux_n}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=rd}
C {lab_pin.sym} 1820 30 0 0 {name=l131 lab=nm1}
C {lab_pin.sym} 1820 0 0 0 {name=l132 lab=vss}
C {nfet.sym} 1800 100 0 0 {name=MNM2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.057p ps=1.28u pd=0.98u spiceprefix=X}
T {series pair, 2x} 1860 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 70 0 0 {name=l133 lab=nm1}
C {lab_pin.sym} 1780 100 0 0 {name=l134 lab=and_q}
C {lab_pin.sym} 1820 130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l136 lab=vss}
C {nfet.sym} 2000 0 0 0 {name=MNM3 w=0.3u l=0.13u ng=1 m=1 as=0.057p ad=0.102p ps=0.98u pd=1.28u spiceprefix=X}
T {series pair, 2x} 2060 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l137 lab=dmux_n}
C {lab_pin.sym} 1980 0 0 0 {name=l138 lab=rd_n}
C {lab_pin.sym} 2020 30 0 0 {name=l139 lab=nm2}
C {lab_pin.sym} 2020 0 0 0 {name=l140 lab=vss}
C {nfet.sym} 2000 100 0 0 {name=MNM4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.057p ps=1.28u pd=0.98u spiceprefix=X}
T {series pair, 2x} 2060 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 70 0 0 {name=l141 lab=nm2}
C {lab_pin.sym} 1980 100 0 0 {name=l142 lab=xr}
C {lab_pin.sym} 2020 130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l144 lab=vss}
T {output nor with the clamp} 2300 -300 0 0 0.2 0.2 {}
C {pfet.sym} 2300 -200 0 0 {name=MPO1 w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.228p ps=3.08u pd=2.78u spiceprefix=X}
T {series pair, drives the pin load} 2360 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -230 0 0 {name=l145 lab=vddp}
C {lab_pin.sym} 2280 -200 0 0 {name=l146 lab=clamp}
C {lab_pin.sym} 2320 -170 0 0 {name=l147 lab=po}
C {lab_pin.sym} 2320 -200 0 0 {name=l148 lab=vddp}
C {pfet.sym} 2300 -100 0 0 {name=MPO2 w=1.2u l=0.13u ng=1 m=1 as=0.228p ad=0.408p ps=2.78u pd=3.08u spiceprefix=X}
T {series pair, drives the pin load} 2360 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -130 0 0 {name=l149 lab=po}
C {lab_pin.sym} 2280 -100 0 0 {name=l150 lab=dmux_n}
C {lab_pin.sym} 2320 -70 0 0 {name=l151 lab=dout}
C {lab_pin.sym} 2320 -100 0 0 {name=l152 lab=vddp}
C {nfet.sym} 2300 0 0 0 {name=MNO1 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {drives the pin load} 2360 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -30 0 0 {name=l153 lab=dout}
C {lab_pin.sym} 2280 0 0 0 {name=l154 lab=dmux_n}
C {lab_pin.sym} 2320 30 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l156 lab=vss}
C {nfet.sym} 2300 100 0 0 {name=MNO2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {clamp, gate on the always-on supply} 2360 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 70 0 0 {name=l157 lab=dout}
C {lab_pin.sym} 2280 100 0 0 {name=l158 lab=clamp}
C {lab_pin.sym} 2320 130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l160 lab=vss}
