v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-down only: precharge restores both lines after sense, so the driver pulls one line low and needs no pull-up on either supply} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=xr}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=din}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=wsel}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=wb}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=bl}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=blb}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=vddp}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=vssa}
C {iopin.sym} -600 -30 0 0 {name=p10 lab=vss}
T {wsel_n} 300 -300 0 0 0.2 0.2 {}
C {pfet.sym} 300 -200 0 0 {name=MPW w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {static level} 360 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l17 lab=vddp}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=wsel}
C {lab_pin.sym} 320 -170 0 0 {name=l19 lab=wsel_n}
C {lab_pin.sym} 320 -200 0 0 {name=l20 lab=vddp}
C {nfet.sym} 300 -100 0 0 {name=MNW w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {static level} 360 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l21 lab=wsel_n}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=wsel}
C {lab_pin.sym} 320 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l24 lab=vss}
T {aoi22, data_n = not (wsel din + wsel_n xr)} 600 -300 0 0 0.2 0.2 {}
C {pfet.sym} 600 -200 0 0 {name=MPM1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.057p ps=1.28u pd=0.98u spiceprefix=X}
T {settles before write-back} 660 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=vddp}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=wsel}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=pm1}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=vddp}
C {pfet.sym} 800 -200 0 0 {name=MPM2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.057p ps=1.28u pd=0.98u spiceprefix=X}
T {settles before write-back} 860 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 0 {name=l29 lab=vddp}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=din}
C {lab_pin.sym} 820 -170 0 0 {name=l31 lab=pm1}
C {lab_pin.sym} 820 -200 0 0 {name=l32 lab=vddp}
C {pfet.sym} 600 -100 0 0 {name=MPM3 w=0.3u l=0.13u ng=1 m=1 as=0.057p ad=0.102p ps=0.98u pd=1.28u spiceprefix=X}
T {settles before write-back} 660 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=pm1}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=wsel_n}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=data_n}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=vddp}
C {pfet.sym} 800 -100 0 0 {name=MPM4 w=0.3u l=0.13u ng=1 m=1 as=0.057p ad=0.102p ps=0.98u pd=1.28u spiceprefix=X}
T {settles before write-back} 860 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -130 0 0 {name=l37 lab=pm1}
C {lab_pin.sym} 780 -100 0 0 {name=l38 lab=xr}
C {lab_pin.sym} 820 -70 0 0 {name=l39 lab=data_n}
C {lab_pin.sym} 820 -100 0 0 {name=l40 lab=vddp}
C {nfet.sym} 600 0 0 0 {name=MNM1 w=0.15u l=0.13u ng=1 m=1 as=0.029p ad=0.051p ps=0.68u pd=0.98u spiceprefix=X}
T {minimum} 660 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=data_n}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=wsel}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=nm1}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
C {nfet.sym} 600 100 0 0 {name=MNM2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.029p ps=0.98u pd=0.68u spiceprefix=X}
T {minimum} 660 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 70 0 0 {name=l45 lab=nm1}
C {lab_pin.sym} 580 100 0 0 {name=l46 lab=din}
C {lab_pin.sym} 620 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l48 lab=vss}
C {nfet.sym} 800 0 0 0 {name=MNM3 w=0.15u l=0.13u ng=1 m=1 as=0.029p ad=0.051p ps=0.68u pd=0.98u spiceprefix=X}
T {minimum} 860 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=data_n}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=wsel_n}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=nm2}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vss}
C {nfet.sym} 800 100 0 0 {name=MNM4 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.029p ps=0.98u pd=0.68u spiceprefix=X}
T {minimum} 860 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 0 {name=l53 lab=nm2}
C {lab_pin.sym} 780 100 0 0 {name=l54 lab=xr}
C {lab_pin.sym} 820 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l56 lab=vss}
T {data and wb_n} 1100 -300 0 0 0.2 0.2 {}
C {pfet.sym} 1100 -200 0 0 {name=MPD w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {one gate load} 1160 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -230 0 0 {name=l57 lab=vddp}
C {lab_pin.sym} 1080 -200 0 0 {name=l58 lab=data_n}
C {lab_pin.sym} 1120 -170 0 0 {name=l59 lab=data}
C {lab_pin.sym} 1120 -200 0 0 {name=l60 lab=vddp}
C {nfet.sym} 1100 -100 0 0 {name=MND w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {one gate load} 1160 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -130 0 0 {name=l61 lab=data}
C {lab_pin.sym} 1080 -100 0 0 {name=l62 lab=data_n}
C {lab_pin.sym} 1120 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l64 lab=vss}
C {pfet.sym} 1300 -200 0 0 {name=MPB w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {two nor inputs, edge sets write start} 1360 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -230 0 0 {name=l65 lab=vddp}
C {lab_pin.sym} 1280 -200 0 0 {name=l66 lab=wb}
C {lab_pin.sym} 1320 -170 0 0 {name=l67 lab=wb_n}
C {lab_pin.sym} 1320 -200 0 0 {name=l68 lab=vddp}
C {nfet.sym} 1300 -100 0 0 {name=MNB w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {two nor inputs} 1360 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -130 0 0 {name=l69 lab=wb_n}
C {lab_pin.sym} 1280 -100 0 0 {name=l70 lab=wb}
C {lab_pin.sym} 1320 -70 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l72 lab=vss}
T {bl gate = wb and not data} 1600 -300 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -200 0 0 {name=MPG1 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.152p ps=2.28u pd=1.98u spiceprefix=X}
T {series pair into a 1 um gate} 1660 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l73 lab=vddp}
C {lab_pin.sym} 1580 -200 0 0 {name=l74 lab=wb_n}
C {lab_pin.sym} 1620 -170 0 0 {name=l75 lab=pg1}
C {lab_pin.sym} 1620 -200 0 0 {name=l76 lab=vddp}
C {pfet.sym} 1600 -100 0 0 {name=MPG2 w=0.8u l=0.13u ng=1 m=1 as=0.152p ad=0.272p ps=1.98u pd=2.28u spiceprefix=X}
T {series pair into a 1 um gate} 1660 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -130 0 0 {name=l77 lab=pg1}
C {lab_pin.sym} 1580 -100 0 0 {name=l78 lab=data}
C {lab_pin.sym} 1620 -70 0 0 {name=l79 lab=g_bl}
C {lab_pin.sym} 1620 -100 0 0 {name=l80 lab=vddp}
C {nfet.sym} 1600 0 0 0 {name=MNG1 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
T {small} 1660 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l81 lab=g_bl}
C {lab_pin.sym} 1580 0 0 0 {name=l82 lab=wb_n}
C {lab_pin.sym} 1620 30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l84 lab=vss}
C {nfet.sym} 1600 100 0 0 {name=MNG2 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
T {small} 1660 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 70 0 0 {name=l85 lab=g_bl}
C {lab_pin.sym} 1580 100 0 0 {name=l86 lab=data}
C {lab_pin.sym} 1620 130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l88 lab=vss}
T {blb gate = wb and data} 1900 -300 0 0 0.2 0.2 {}
C {pfet.sym} 1900 -200 0 0 {name=MPG3 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.152p ps=2.28u pd=1.98u spiceprefix=X}
T {as mpg1} 1960 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -230 0 0 {name=l89 lab=vddp}
C {lab_pin.sym} 1880 -200 0 0 {name=l90 lab=wb_n}
C {lab_pin.sym} 1920 -170 0 0 {name=l91 lab=pg2}
C {lab_pin.sym} 1920 -200 0 0 {name=l92 lab=vddp}
C {pfet.sym} 1900 -100 0 0 {name=MPG4 w=0.8u l=0.13u ng=1 m=1 as=0.152p ad=0.272p ps=1.98u pd=2.28u spiceprefix=X}
T {as mpg2} 1960 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -130 0 0 {name=l93 lab=pg2}
C {lab_pin.sym} 1880 -100 0 0 {name=l94 lab=data_n}
C {lab_pin.sym} 1920 -70 0 0 {name=l95 lab=g_blb}
C {lab_pin.sym} 1920 -100 0 0 {name=l96 lab=vddp}
C {nfet.sym} 1900 0 0 0 {name=MNG3 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
T {small} 1960 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -30 0 0 {name=l97 lab=g_blb}
C {lab_pin.sym} 1880 0 0 0 {name=l98 lab=wb_n}
C {lab_pin.sym} 1920 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l100 lab=vss}
C {nfet.sym} 1900 100 0 0 {name=MNG4 w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u spiceprefix=X}
T {small} 1960 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 70 0 0 {name=l101 lab=g_blb}
C {lab_pin.sym} 1880 100 0 0 {name=l102 lab=data_n}
C {lab_pin.sym} 1920 130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l104 lab=vss}
T {bitline pull-downs on the array source, so that the raised source in sleep turns them hard off against the precharged bitlines} 2200 -300 0 0 0.2 0.2 {}
C {nfet.sym} 2200 -100 0 0 {name=MNDBL w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
T {5x the access device, flips the cell at sf_cold} 2260 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -130 0 0 {name=l105 lab=bl}
C {lab_pin.sym} 2180 -100 0 0 {name=l106 lab=g_bl}
C {lab_pin.sym} 2220 -70 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 2220 -100 0 0 {name=l108 lab=vss}
C {nfet.sym} 2200 100 0 0 {name=MNDBLB w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
T {as mndbl} 2260 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 70 0 0 {name=l109 lab=blb}
C {lab_pin.sym} 2180 100 0 0 {name=l110 lab=g_blb}
C {lab_pin.sym} 2220 130 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 2220 100 0 0 {name=l112 lab=vss}
