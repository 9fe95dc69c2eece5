v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=a0}
C {ipin.sym} -800 40 0 0 {name=p2 lab=a1}
C {ipin.sym} -800 80 0 0 {name=p3 lab=a2}
C {ipin.sym} -800 120 0 0 {name=p4 lab=a3}
C {opin.sym} -800 160 0 0 {name=p5 lab=s0}
C {opin.sym} -800 200 0 0 {name=p6 lab=s1}
C {opin.sym} -800 240 0 0 {name=p7 lab=s2}
C {opin.sym} -800 280 0 0 {name=p8 lab=s3}
C {opin.sym} -800 320 0 0 {name=p9 lab=s4}
C {opin.sym} -800 360 0 0 {name=p10 lab=s5}
C {opin.sym} -800 400 0 0 {name=p11 lab=s6}
C {opin.sym} -800 440 0 0 {name=p12 lab=s7}
C {opin.sym} -800 480 0 0 {name=p13 lab=s8}
C {opin.sym} -800 520 0 0 {name=p14 lab=s9}
C {opin.sym} -800 560 0 0 {name=p15 lab=s10}
C {opin.sym} -800 600 0 0 {name=p16 lab=s11}
C {opin.sym} -800 640 0 0 {name=p17 lab=s12}
C {opin.sym} -800 680 0 0 {name=p18 lab=s13}
C {opin.sym} -800 720 0 0 {name=p19 lab=s14}
C {opin.sym} -800 760 0 0 {name=p20 lab=s15}
C {iopin.sym} -800 800 0 0 {name=p21 lab=vddp}
C {iopin.sym} -800 840 0 0 {name=p22 lab=vss}
T {input inverters} 0 -140 0 0 0.3 0.3 {}
C {pfet.sym} 0 -60 0 0 {name=M1 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vddp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=a0_n}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vddp}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=a0}
T {drives two nand inputs} 25 -42 0 0 0.15 0.15 {}
C {nfet.sym} 0 40 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=a0_n}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l8 lab=a0}
T {drives two nand inputs} 25 58 0 0 0.15 0.15 {}
C {pfet.sym} 260 -60 0 0 {name=M3 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 280 -90 0 0 {name=l9 lab=vddp}
C {lab_pin.sym} 280 -30 0 0 {name=l10 lab=a1_n}
C {lab_pin.sym} 280 -60 0 0 {name=l11 lab=vddp}
C {lab_pin.sym} 240 -60 0 0 {name=l12 lab=a1}
T {drives two nand inputs} 285 -42 0 0 0.15 0.15 {}
C {nfet.sym} 260 40 0 0 {name=M4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 280 10 0 0 {name=l13 lab=a1_n}
C {lab_pin.sym} 280 70 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 40 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 240 40 0 0 {name=l16 lab=a1}
T {drives two nand inputs} 285 58 0 0 0.15 0.15 {}
C {pfet.sym} 520 -60 0 0 {name=M5 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 540 -90 0 0 {name=l17 lab=vddp}
C {lab_pin.sym} 540 -30 0 0 {name=l18 lab=a2_n}
C {lab_pin.sym} 540 -60 0 0 {name=l19 lab=vddp}
C {lab_pin.sym} 500 -60 0 0 {name=l20 lab=a2}
T {drives two nand inputs} 545 -42 0 0 0.15 0.15 {}
C {nfet.sym} 520 40 0 0 {name=M6 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 540 10 0 0 {name=l21 lab=a2_n}
C {lab_pin.sym} 540 70 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 540 40 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 500 40 0 0 {name=l24 lab=a2}
T {drives two nand inputs} 545 58 0 0 0.15 0.15 {}
C {pfet.sym} 780 -60 0 0 {name=M7 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=l25 lab=vddp}
C {lab_pin.sym} 800 -30 0 0 {name=l26 lab=a3_n}
C {lab_pin.sym} 800 -60 0 0 {name=l27 lab=vddp}
C {lab_pin.sym} 760 -60 0 0 {name=l28 lab=a3}
T {drives two nand inputs} 805 -42 0 0 0.15 0.15 {}
C {nfet.sym} 780 40 0 0 {name=M8 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l29 lab=a3_n}
C {lab_pin.sym} 800 70 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 800 40 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 760 40 0 0 {name=l32 lab=a3}
T {drives two nand inputs} 805 58 0 0 0.15 0.15 {}
T {predecode nand2, active low} 0 160 0 0 0.3 0.3 {}
C {pfet.sym} 0 260 0 0 {name=M9 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=vddp}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=pre_lo0}
C {lab_pin.sym} 20 260 0 0 {name=l35 lab=vddp}
C {lab_pin.sym} -20 260 0 0 {name=l36 lab=a0_n}
T {fans out to four nor2} 25 278 0 0 0.15 0.15 {}
C {pfet.sym} 120 260 0 0 {name=M10 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 140 230 0 0 {name=l37 lab=vddp}
C {lab_pin.sym} 140 290 0 0 {name=l38 lab=pre_lo0}
C {lab_pin.sym} 140 260 0 0 {name=l39 lab=vddp}
C {lab_pin.sym} 100 260 0 0 {name=l40 lab=a1_n}
T {fans out to four nor2} 145 278 0 0 0.15 0.15 {}
C {nfet.sym} 0 360 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 as=0.095p ad=0.17p ps=1.38u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l41 lab=pre_lo0}
C {lab_pin.sym} 20 390 0 0 {name=l42 lab=pre_lo0_stack}
C {lab_pin.sym} 20 360 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l44 lab=a0_n}
T {two-high stack} 25 378 0 0 0.15 0.15 {}
C {nfet.sym} 0 420 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=1.38u spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -20 420 0 0 {name=l47 lab=a1_n}
T {two-high stack} 25 438 0 0 0.15 0.15 {}
C {pfet.sym} 260 260 0 0 {name=M13 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l48 lab=vddp}
C {lab_pin.sym} 280 290 0 0 {name=l49 lab=pre_lo1}
C {lab_pin.sym} 280 260 0 0 {name=l50 lab=vddp}
C {lab_pin.sym} 240 260 0 0 {name=l51 lab=a0}
T {fans out to four nor2} 285 278 0 0 0.15 0.15 {}
C {pfet.sym} 380 260 0 0 {name=M14 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 400 230 0 0 {name=l52 lab=vddp}
C {lab_pin.sym} 400 290 0 0 {name=l53 lab=pre_lo1}
C {lab_pin.sym} 400 260 0 0 {name=l54 lab=vddp}
C {lab_pin.sym} 360 260 0 0 {name=l55 lab=a1_n}
T {fans out to four nor2} 405 278 0 0 0.15 0.15 {}
C {nfet.sym} 260 360 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 as=0.095p ad=0.17p ps=1.38u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l56 lab=pre_lo1}
C {lab_pin.sym} 280 390 0 0 {name=l57 lab=pre_lo1_stack}
C {lab_pin.sym} 280 360 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 240 360 0 0 {name=l59 lab=a0}
T {two-high stack} 285 378 0 0 0.15 0.15 {}
C {nfet.sym} 260 420 0 0 {name=M16 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=1.38u spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 280 420 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 240 420 0 0 {name=l62 lab=a1_n}
T {two-high stack} 285 438 0 0 0.15 0.15 {}
C {pfet.sym} 520 260 0 0 {name=M17 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l63 lab=vddp}
C {lab_pin.sym} 540 290 0 0 {name=l64 lab=pre_lo2}
C {lab_pin.sym} 540 260 0 0 {name=l65 lab=vddp}
C {lab_pin.sym} 500 260 0 0 {name=l66 lab=a0_n}
T {fans out to four nor2} 545 278 0 0 0.15 0.15 {}
C {pfet.sym} 640 260 0 0 {name=M18 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l67 lab=vddp}
C {lab_pin.sym} 660 290 0 0 {name=l68 lab=pre_lo2}
C {lab_pin.sym} 660 260 0 0 {name=l69 lab=vddp}
C {lab_pin.sym} 620 260 0 0 {name=l70 lab=a1}
T {fans out to four nor2} 665 278 0 0 0.15 0.15 {}
C {nfet.sym} 520 360 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 as=0.095p ad=0.17p ps=1.38u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l71 lab=pre_lo2}
C {lab_pin.sym} 540 390 0 0 {name=l72 lab=pre_lo2_stack}
C {lab_pin.sym} 540 360 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 500 360 0 0 {name=l74 lab=a0_n}
T {two-high stack} 545 378 0 0 0.15 0.15 {}
C {nfet.sym} 520 420 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=1.38u spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 500 420 0 0 {name=l77 lab=a1}
T {two-high stack} 545 438 0 0 0.15 0.15 {}
C {pfet.sym} 780 260 0 0 {name=M21 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l78 lab=vddp}
C {lab_pin.sym} 800 290 0 0 {name=l79 lab=pre_lo3}
C {lab_pin.sym} 800 260 0 0 {name=l80 lab=vddp}
C {lab_pin.sym} 760 260 0 0 {name=l81 lab=a0}
T {fans out to four nor2} 805 278 0 0 0.15 0.15 {}
C {pfet.sym} 900 260 0 0 {name=M22 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l82 lab=vddp}
C {lab_pin.sym} 920 290 0 0 {name=l83 lab=pre_lo3}
C {lab_pin.sym} 920 260 0 0 {name=l84 lab=vddp}
C {lab_pin.sym} 880 260 0 0 {name=l85 lab=a1}
T {fans out to four nor2} 925 278 0 0 0.15 0.15 {}
C {nfet.sym} 780 360 0 0 {name=M23 w=0.5u l=0.13u ng=1 m=1 as=0.095p ad=0.17p ps=1.38u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l86 lab=pre_lo3}
C {lab_pin.sym} 800 390 0 0 {name=l87 lab=pre_lo3_stack}
C {lab_pin.sym} 800 360 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 760 360 0 0 {name=l89 lab=a0}
T {two-high stack} 805 378 0 0 0.15 0.15 {}
C {nfet.sym} 780 420 0 0 {name=M24 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=1.38u spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 800 420 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 760 420 0 0 {name=l92 lab=a1}
T {two-high stack} 805 438 0 0 0.15 0.15 {}
C {pfet.sym} 1040 260 0 0 {name=M25 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l93 lab=vddp}
C {lab_pin.sym} 1060 290 0 0 {name=l94 lab=pre_hi0}
C {lab_pin.sym} 1060 260 0 0 {name=l95 lab=vddp}
C {lab_pin.sym} 1020 260 0 0 {name=l96 lab=a2_n}
T {fans out to four nor2} 1065 278 0 0 0.15 0.15 {}
C {pfet.sym} 1160 260 0 0 {name=M26 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l97 lab=vddp}
C {lab_pin.sym} 1180 290 0 0 {name=l98 lab=pre_hi0}
C {lab_pin.sym} 1180 260 0 0 {name=l99 lab=vddp}
C {lab_pin.sym} 1140 260 0 0 {name=l100 lab=a3_n}
T {fans out to four nor2} 1185 278 0 0 0.15 0.15 {}
C {nfet.sym} 1040 360 0 0 {name=M27 w=0.5u l=0.13u ng=1 m=1 as=0.095p ad=0.17p ps=1.38u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l101 lab=pre_hi0}
C {lab_pin.sym} 1060 390 0 0 {name=l102 lab=pre_hi0_stack}
C {lab_pin.sym} 1060 360 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l104 lab=a2_n}
T {two-high stack} 1065 378 0 0 0.15 0.15 {}
C {nfet.sym} 1040 420 0 0 {name=M28 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=1.38u spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1060 420 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1020 420 0 0 {name=l107 lab=a3_n}
T {two-high stack} 1065 438 0 0 0.15 0.15 {}
C {pfet.sym} 1300 260 0 0 {name=M29 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l108 lab=vddp}
C {lab_pin.sym} 1320 290 0 0 {name=l109 lab=pre_hi1}
C {lab_pin.sym} 1320 260 0 0 {name=l110 lab=vddp}
C {lab_pin.sym} 1280 260 0 0 {name=l111 lab=a2}
T {fans out to four nor2} 1325 278 0 0 0.15 0.15 {}
C {pfet.sym} 1420 260 0 0 {name=M30 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1440 230 0 0 {name=l112 lab=vddp}
C {lab_pin.sym} 1440 290 0 0 {name=l113 lab=pre_hi1}
C {lab_pin.sym} 1440 260 0 0 {name=l114 lab=vddp}
C {lab_pin.sym} 1400 260 0 0 {name=l115 lab=a3_n}
T {fans out to four nor2} 1445 278 0 0 0.15 0.15 {}
C {nfet.sym} 1300 360 0 0 {name=M31 w=0.5u l=0.13u ng=1 m=1 as=0.095p ad=0.17p ps=1.38u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l116 lab=pre_hi1}
C {lab_pin.sym} 1320 390 0 0 {name=l117 lab=pre_hi1_stack}
C {lab_pin.sym} 1320 360 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1280 360 0 0 {name=l119 lab=a2}
T {two-high stack} 1325 378 0 0 0.15 0.15 {}
C {nfet.sym} 1300 420 0 0 {name=M32 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=1.38u spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1320 420 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1280 420 0 0 {name=l122 lab=a3_n}
T {two-high stack} 1325 438 0 0 0.15 0.15 {}
C {pfet.sym} 1560 260 0 0 {name=M33 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l123 lab=vddp}
C {lab_pin.sym} 1580 290 0 0 {name=l124 lab=pre_hi2}
C {lab_pin.sym} 1580 260 0 0 {name=l125 lab=vddp}
C {lab_pin.sym} 1540 260 0 0 {name=l126 lab=a2_n}
T {fans out to four nor2} 1585 278 0 0 0.15 0.15 {}
C {pfet.sym} 1680 260 0 0 {name=M34 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l127 lab=vddp}
C {lab_pin.sym} 1700 290 0 0 {name=l128 lab=pre_hi2}
C {lab_pin.sym} 1700 260 0 0 {name=l129 lab=vddp}
C {lab_pin.sym} 1660 260 0 0 {name=l130 lab=a3}
T {fans out to four nor2} 1705 278 0 0 0.15 0.15 {}
C {nfet.sym} 1560 360 0 0 {name=M35 w=0.5u l=0.13u ng=1 m=1 as=0.095p ad=0.17p ps=1.38u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l131 lab=pre_hi2}
C {lab_pin.sym} 1580 390 0 0 {name=l132 lab=pre_hi2_stack}
C {lab_pin.sym} 1580 360 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1540 360 0 0 {name=l134 lab=a2_n}
T {two-high stack} 1585 378 0 0 0.15 0.15 {}
C {nfet.sym} 1560 420 0 0 {name=M36 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=1.38u spiceprefix=X}
C {lab_pin.sym} 1580 450 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1580 420 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1540 420 0 0 {name=l137 lab=a3}
T {two-high stack} 1585 438 0 0 0.15 0.15 {}
C {pfet.sym} 1820 260 0 0 {name=M37 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l138 lab=vddp}
C {lab_pin.sym} 1840 290 0 0 {name=l139 lab=pre_hi3}
C {lab_pin.sym} 1840 260 0 0 {name=l140 lab=vddp}
C {lab_pin.sym} 1800 260 0 0 {name=l141 lab=a2}
T {fans out to four nor2} 1845 278 0 0 0.15 0.15 {}
C {pfet.sym} 1940 260 0 0 {name=M38 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1960 230 0 0 {name=l142 lab=vddp}
C {lab_pin.sym} 1960 290 0 0 {name=l143 lab=pre_hi3}
C {lab_pin.sym} 1960 260 0 0 {name=l144 lab=vddp}
C {lab_pin.sym} 1920 260 0 0 {name=l145 lab=a3}
T {fans out to four nor2} 1965 278 0 0 0.15 0.15 {}
C {nfet.sym} 1820 360 0 0 {name=M39 w=0.5u l=0.13u ng=1 m=1 as=0.095p ad=0.17p ps=1.38u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l146 lab=pre_hi3}
C {lab_pin.sym} 1840 390 0 0 {name=l147 lab=pre_hi3_stack}
C {lab_pin.sym} 1840 360 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1800 360 0 0 {name=l149 lab=a2}
T {two-high stack} 1845 378 0 0 0.15 0.15 {}
C {nfet.sym} 1820 420 0 0 {name=M40 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=1.38u spiceprefix=X}
C {lab_pin.sym} 1840 450 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1840 420 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1800 420 0 0 {name=l152 lab=a3}
T {two-high stack} 1845 438 0 0 0.15 0.15 {}
T {output nor2 of predecoded lows} 0 500 0 0 0.3 0.3 {}
C {pfet.sym} 0 600 0 0 {name=M41 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l153 lab=vddp}
C {lab_pin.sym} 20 630 0 0 {name=l154 lab=s0_stack}
C {lab_pin.sym} 20 600 0 0 {name=l155 lab=vddp}
C {lab_pin.sym} -20 600 0 0 {name=l156 lab=pre_hi0}
T {series pull-up, 3 ff load} 25 618 0 0 0.15 0.15 {}
C {pfet.sym} 0 660 0 0 {name=M42 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l157 lab=s0}
C {lab_pin.sym} 20 660 0 0 {name=l158 lab=vddp}
C {lab_pin.sym} -20 660 0 0 {name=l159 lab=pre_lo0}
T {series pull-up, 3 ff load} 25 678 0 0 0.15 0.15 {}
C {nfet.sym} 0 740 0 0 {name=M43 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l160 lab=s0}
C {lab_pin.sym} 20 770 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 20 740 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 740 0 0 {name=l163 lab=pre_lo0}
T {minimum} 25 758 0 0 0.15 0.15 {}
C {nfet.sym} 120 740 0 0 {name=M44 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 140 710 0 0 {name=l164 lab=s0}
C {lab_pin.sym} 140 770 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 140 740 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 100 740 0 0 {name=l167 lab=pre_hi0}
T {minimum} 145 758 0 0 0.15 0.15 {}
C {pfet.sym} 260 600 0 0 {name=M45 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l168 lab=vddp}
C {lab_pin.sym} 280 630 0 0 {name=l169 lab=s1_stack}
C {lab_pin.sym} 280 600 0 0 {name=l170 lab=vddp}
C {lab_pin.sym} 240 600 0 0 {name=l171 lab=pre_hi0}
T {series pull-up, 3 ff load} 285 618 0 0 0.15 0.15 {}
C {pfet.sym} 260 660 0 0 {name=M46 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l172 lab=s1}
C {lab_pin.sym} 280 660 0 0 {name=l173 lab=vddp}
C {lab_pin.sym} 240 660 0 0 {name=l174 lab=pre_lo1}
T {series pull-up, 3 ff load} 285 678 0 0 0.15 0.15 {}
C {nfet.sym} 260 740 0 0 {name=M47 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l175 lab=s1}
C {lab_pin.sym} 280 770 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 280 740 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 240 740 0 0 {name=l178 lab=pre_lo1}
T {minimum} 285 758 0 0 0.15 0.15 {}
C {nfet.sym} 380 740 0 0 {name=M48 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 400 710 0 0 {name=l179 lab=s1}
C {lab_pin.sym} 400 770 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 400 740 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 360 740 0 0 {name=l182 lab=pre_hi0}
T {minimum} 405 758 0 0 0.15 0.15 {}
C {pfet.sym} 520 600 0 0 {name=M49 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l183 lab=vddp}
C {lab_pin.sym} 540 630 0 0 {name=l184 lab=s2_stack}
C {lab_pin.sym} 540 600 0 0 {name=l185 lab=vddp}
C {lab_pin.sym} 500 600 0 0 {name=l186 lab=pre_hi0}
T {series pull-up, 3 ff load} 545 618 0 0 0.15 0.15 {}
C {pfet.sym} 520 660 0 0 {name=M50 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l187 lab=s2}
C {lab_pin.sym} 540 660 0 0 {name=l188 lab=vddp}
C {lab_pin.sym} 500 660 0 0 {name=l189 lab=pre_lo2}
T {series pull-up, 3 ff load} 545 678 0 0 0.15 0.15 {}
C {nfet.sym} 520 740 0 0 {name=M51 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l190 lab=s2}
C {lab_pin.sym} 540 770 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 540 740 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 500 740 0 0 {name=l193 lab=pre_lo2}
T {minimum} 545 758 0 0 0.15 0.15 {}
C {nfet.sym} 640 740 0 0 {name=M52 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 660 710 0 0 {name=l194 lab=s2}
C {lab_pin.sym} 660 770 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 660 740 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 620 740 0 0 {name=l197 lab=pre_hi0}
T {minimum} 665 758 0 0 0.15 0.15 {}
C {pfet.sym} 780 600 0 0 {name=M53 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l198 lab=vddp}
C {lab_pin.sym} 800 630 0 0 {name=l199 lab=s3_stack}
C {lab_pin.sym} 800 600 0 0 {name=l200 lab=vddp}
C {lab_pin.sym} 760 600 0 0 {name=l201 lab=pre_hi0}
T {series pull-up, 3 ff load} 805 618 0 0 0.15 0.15 {}
C {pfet.sym} 780 660 0 0 {name=M54 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l202 lab=s3}
C {lab_pin.sym} 800 660 0 0 {name=l203 lab=vddp}
C {lab_pin.sym} 760 660 0 0 {name=l204 lab=pre_lo3}
T {series pull-up, 3 ff load} 805 678 0 0 0.15 0.15 {}
C {nfet.sym} 780 740 0 0 {name=M55 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 800 710 0 0 {name=l205 lab=s3}
C {lab_pin.sym} 800 770 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 800 740 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 760 740 0 0 {name=l208 lab=pre_lo3}
T {minimum} 805 758 0 0 0.15 0.15 {}
C {nfet.sym} 900 740 0 0 {name=M56 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=l209 lab=s3}
C {lab_pin.sym} 920 770 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 920 740 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 880 740 0 0 {name=l212 lab=pre_hi0}
T {minimum} 925 758 0 0 0.15 0.15 {}
C {pfet.sym} 1040 600 0 0 {name=M57 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l213 lab=vddp}
C {lab_pin.sym} 1060 630 0 0 {name=l214 lab=s4_stack}
C {lab_pin.sym} 1060 600 0 0 {name=l215 lab=vddp}
C {lab_pin.sym} 1020 600 0 0 {name=l216 lab=pre_hi1}
T {series pull-up, 3 ff load} 1065 618 0 0 0.15 0.15 {}
C {pfet.sym} 1040 660 0 0 {name=M58 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l217 lab=s4}
C {lab_pin.sym} 1060 660 0 0 {name=l218 lab=vddp}
C {lab_pin.sym} 1020 660 0 0 {name=l219 lab=pre_lo0}
T {series pull-up, 3 ff load} 1065 678 0 0 0.15 0.15 {}
C {nfet.sym} 1040 740 0 0 {name=M59 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l220 lab=s4}
C {lab_pin.sym} 1060 770 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1060 740 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1020 740 0 0 {name=l223 lab=pre_lo0}
T {minimum} 1065 758 0 0 0.15 0.15 {}
C {nfet.sym} 1160 740 0 0 {name=M60 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1180 710 0 0 {name=l224 lab=s4}
C {lab_pin.sym} 1180 770 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1180 740 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1140 740 0 0 {name=l227 lab=pre_hi1}
T {minimum} 1185 758 0 0 0.15 0.15 {}
C {pfet.sym} 1300 600 0 0 {name=M61 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l228 lab=vddp}
C {lab_pin.sym} 1320 630 0 0 {name=l229 lab=s5_stack}
C {lab_pin.sym} 1320 600 0 0 {name=l230 lab=vddp}
C {lab_pin.sym} 1280 600 0 0 {name=l231 lab=pre_hi1}
T {series pull-up, 3 ff load} 1325 618 0 0 0.15 0.15 {}
C {pfet.sym} 1300 660 0 0 {name=M62 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l232 lab=s5}
C {lab_pin.sym} 1320 660 0 0 {name=l233 lab=vddp}
C {lab_pin.sym} 1280 660 0 0 {name=l234 lab=pre_lo1}
T {series pull-up, 3 ff load} 1325 678 0 0 0.15 0.15 {}
C {nfet.sym} 1300 740 0 0 {name=M63 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l235 lab=s5}
C {lab_pin.sym} 1320 770 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1320 740 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1280 740 0 0 {name=l238 lab=pre_lo1}
T {minimum} 1325 758 0 0 0.15 0.15 {}
C {nfet.sym} 1420 740 0 0 {name=M64 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1440 710 0 0 {name=l239 lab=s5}
C {lab_pin.sym} 1440 770 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 1440 740 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1400 740 0 0 {name=l242 lab=pre_hi1}
T {minimum} 1445 758 0 0 0.15 0.15 {}
C {pfet.sym} 1560 600 0 0 {name=M65 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l243 lab=vddp}
C {lab_pin.sym} 1580 630 0 0 {name=l244 lab=s6_stack}
C {lab_pin.sym} 1580 600 0 0 {name=l245 lab=vddp}
C {lab_pin.sym} 1540 600 0 0 {name=l246 lab=pre_hi1}
T {series pull-up, 3 ff load} 1585 618 0 0 0.15 0.15 {}
C {pfet.sym} 1560 660 0 0 {name=M66 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l247 lab=s6}
C {lab_pin.sym} 1580 660 0 0 {name=l248 lab=vddp}
C {lab_pin.sym} 1540 660 0 0 {name=l249 lab=pre_lo2}
T {series pull-up, 3 ff load} 1585 678 0 0 0.15 0.15 {}
C {nfet.sym} 1560 740 0 0 {name=M67 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1580 710 0 0 {name=l250 lab=s6}
C {lab_pin.sym} 1580 770 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1580 740 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 1540 740 0 0 {name=l253 lab=pre_lo2}
T {minimum} 1585 758 0 0 0.15 0.15 {}
C {nfet.sym} 1680 740 0 0 {name=M68 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1700 710 0 0 {name=l254 lab=s6}
C {lab_pin.sym} 1700 770 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1700 740 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 1660 740 0 0 {name=l257 lab=pre_hi1}
T {minimum} 1705 758 0 0 0.15 0.15 {}
C {pfet.sym} 1820 600 0 0 {name=M69 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l258 lab=vddp}
C {lab_pin.sym} 1840 630 0 0 {name=l259 lab=s7_stack}
C {lab_pin.sym} 1840 600 0 0 {name=l260 lab=vddp}
C {lab_pin.sym} 1800 600 0 0 {name=l261 lab=pre_hi1}
T {series pull-up, 3 ff load} 1845 618 0 0 0.15 0.15 {}
C {pfet.sym} 1820 660 0 0 {name=M70 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l262 lab=s7}
C {lab_pin.sym} 1840 660 0 0 {name=l263 lab=vddp}
C {lab_pin.sym} 1800 660 0 0 {name=l264 lab=pre_lo3}
T {series pull-up, 3 ff load} 1845 678 0 0 0.15 0.15 {}
C {nfet.sym} 1820 740 0 0 {name=M71 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1840 710 0 0 {name=l265 lab=s7}
C {lab_pin.sym} 1840 770 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 1840 740 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1800 740 0 0 {name=l268 lab=pre_lo3}
T {minimum} 1845 758 0 0 0.15 0.15 {}
C {nfet.sym} 1940 740 0 0 {name=M72 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1960 710 0 0 {name=l269 lab=s7}
C {lab_pin.sym} 1960 770 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1960 740 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1920 740 0 0 {name=l272 lab=pre_hi1}
T {minimum} 1965 758 0 0 0.15 0.15 {}
C {pfet.sym} 0 900 0 0 {name=M73 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l273 lab=vddp}
C {lab_pin.sym} 20 930 0 0 {name=l274 lab=s8_stack}
C {lab_pin.sym} 20 900 0 0 {name=l275 lab=vddp}
C {lab_pin.sym} -20 900 0 0 {name=l276 lab=pre_hi2}
T {series pull-up, 3 ff load} 25 918 0 0 0.15 0.15 {}
C {pfet.sym} 0 960 0 0 {name=M74 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l277 lab=s8}
C {lab_pin.sym} 20 960 0 0 {name=l278 lab=vddp}
C {lab_pin.sym} -20 960 0 0 {name=l279 lab=pre_lo0}
T {series pull-up, 3 ff load} 25 978 0 0 0.15 0.15 {}
C {nfet.sym} 0 1040 0 0 {name=M75 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l280 lab=s8}
C {lab_pin.sym} 20 1070 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l282 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l283 lab=pre_lo0}
T {minimum} 25 1058 0 0 0.15 0.15 {}
C {nfet.sym} 120 1040 0 0 {name=M76 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 140 1010 0 0 {name=l284 lab=s8}
C {lab_pin.sym} 140 1070 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 140 1040 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 100 1040 0 0 {name=l287 lab=pre_hi2}
T {minimum} 145 1058 0 0 0.15 0.15 {}
C {pfet.sym} 260 900 0 0 {name=M77 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l288 lab=vddp}
C {lab_pin.sym} 280 930 0 0 {name=l289 lab=s9_stack}
C {lab_pin.sym} 280 900 0 0 {name=l290 lab=vddp}
C {lab_pin.sym} 240 900 0 0 {name=l291 lab=pre_hi2}
T {series pull-up, 3 ff load} 285 918 0 0 0.15 0.15 {}
C {pfet.sym} 260 960 0 0 {name=M78 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 280 990 0 0 {name=l292 lab=s9}
C {lab_pin.sym} 280 960 0 0 {name=l293 lab=vddp}
C {lab_pin.sym} 240 960 0 0 {name=l294 lab=pre_lo1}
T {series pull-up, 3 ff load} 285 978 0 0 0.15 0.15 {}
C {nfet.sym} 260 1040 0 0 {name=M79 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l295 lab=s9}
C {lab_pin.sym} 280 1070 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 240 1040 0 0 {name=l298 lab=pre_lo1}
T {minimum} 285 1058 0 0 0.15 0.15 {}
C {nfet.sym} 380 1040 0 0 {name=M80 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l299 lab=s9}
C {lab_pin.sym} 400 1070 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 400 1040 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 360 1040 0 0 {name=l302 lab=pre_hi2}
T {minimum} 405 1058 0 0 0.15 0.15 {}
C {pfet.sym} 520 900 0 0 {name=M81 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l303 lab=vddp}
C {lab_pin.sym} 540 930 0 0 {name=l304 lab=s10_stack}
C {lab_pin.sym} 540 900 0 0 {name=l305 lab=vddp}
C {lab_pin.sym} 500 900 0 0 {name=l306 lab=pre_hi2}
T {series pull-up, 3 ff load} 545 918 0 0 0.15 0.15 {}
C {pfet.sym} 520 960 0 0 {name=M82 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 540 990 0 0 {name=l307 lab=s10}
C {lab_pin.sym} 540 960 0 0 {name=l308 lab=vddp}
C {lab_pin.sym} 500 960 0 0 {name=l309 lab=pre_lo2}
T {series pull-up, 3 ff load} 545 978 0 0 0.15 0.15 {}
C {nfet.sym} 520 1040 0 0 {name=M83 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l310 lab=s10}
C {lab_pin.sym} 540 1070 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 500 1040 0 0 {name=l313 lab=pre_lo2}
T {minimum} 545 1058 0 0 0.15 0.15 {}
C {nfet.sym} 640 1040 0 0 {name=M84 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l314 lab=s10}
C {lab_pin.sym} 660 1070 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 660 1040 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l317 lab=pre_hi2}
T {minimum} 665 1058 0 0 0.15 0.15 {}
C {pfet.sym} 780 900 0 0 {name=M85 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l318 lab=vddp}
C {lab_pin.sym} 800 930 0 0 {name=l319 lab=s11_stack}
C {lab_pin.sym} 800 900 0 0 {name=l320 lab=vddp}
C {lab_pin.sym} 760 900 0 0 {name=l321 lab=pre_hi2}
T {series pull-up, 3 ff load} 805 918 0 0 0.15 0.15 {}
C {pfet.sym} 780 960 0 0 {name=M86 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 800 990 0 0 {name=l322 lab=s11}
C {lab_pin.sym} 800 960 0 0 {name=l323 lab=vddp}
C {lab_pin.sym} 760 960 0 0 {name=l324 lab=pre_lo3}
T {series pull-up, 3 ff load} 805 978 0 0 0.15 0.15 {}
C {nfet.sym} 780 1040 0 0 {name=M87 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l325 lab=s11}
C {lab_pin.sym} 800 1070 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 800 1040 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 760 1040 0 0 {name=l328 lab=pre_lo3}
T {minimum} 805 1058 0 0 0.15 0.15 {}
C {nfet.sym} 900 1040 0 0 {name=M88 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l329 lab=s11}
C {lab_pin.sym} 920 1070 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 920 1040 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 880 1040 0 0 {name=l332 lab=pre_hi2}
T {minimum} 925 1058 0 0 0.15 0.15 {}
C {pfet.sym} 1040 900 0 0 {name=M89 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l333 lab=vddp}
C {lab_pin.sym} 1060 930 0 0 {name=l334 lab=s12_stack}
C {lab_pin.sym} 1060 900 0 0 {name=l335 lab=vddp}
C {lab_pin.sym} 1020 900 0 0 {name=l336 lab=pre_hi3}
T {series pull-up, 3 ff load} 1065 918 0 0 0.15 0.15 {}
C {pfet.sym} 1040 960 0 0 {name=M90 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1060 990 0 0 {name=l337 lab=s12}
C {lab_pin.sym} 1060 960 0 0 {name=l338 lab=vddp}
C {lab_pin.sym} 1020 960 0 0 {name=l339 lab=pre_lo0}
T {series pull-up, 3 ff load} 1065 978 0 0 0.15 0.15 {}
C {nfet.sym} 1040 1040 0 0 {name=M91 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l340 lab=s12}
C {lab_pin.sym} 1060 1070 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1060 1040 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 1020 1040 0 0 {name=l343 lab=pre_lo0}
T {minimum} 1065 1058 0 0 0.15 0.15 {}
C {nfet.sym} 1160 1040 0 0 {name=M92 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1180 1010 0 0 {name=l344 lab=s12}
C {lab_pin.sym} 1180 1070 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 1180 1040 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 1140 1040 0 0 {name=l347 lab=pre_hi3}
T {minimum} 1185 1058 0 0 0.15 0.15 {}
C {pfet.sym} 1300 900 0 0 {name=M93 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l348 lab=vddp}
C {lab_pin.sym} 1320 930 0 0 {name=l349 lab=s13_stack}
C {lab_pin.sym} 1320 900 0 0 {name=l350 lab=vddp}
C {lab_pin.sym} 1280 900 0 0 {name=l351 lab=pre_hi3}
T {series pull-up, 3 ff load} 1325 918 0 0 0.15 0.15 {}
C {pfet.sym} 1300 960 0 0 {name=M94 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1320 990 0 0 {name=l352 lab=s13}
C {lab_pin.sym} 1320 960 0 0 {name=l353 lab=vddp}
C {lab_pin.sym} 1280 960 0 0 {name=l354 lab=pre_lo1}
T {series pull-up, 3 ff load} 1325 978 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1040 0 0 {name=M95 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l355 lab=s13}
C {lab_pin.sym} 1320 1070 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 1320 1040 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l358 lab=pre_lo1}
T {minimum} 1325 1058 0 0 0.15 0.15 {}
C {nfet.sym} 1420 1040 0 0 {name=M96 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 0 {name=l359 lab=s13}
C {lab_pin.sym} 1440 1070 0 0 {name=l360 lab=vss}
C {lab_pin.sym} 1440 1040 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 1400 1040 0 0 {name=l362 lab=pre_hi3}
T {minimum} 1445 1058 0 0 0.15 0.15 {}
C {pfet.sym} 1560 900 0 0 {name=M97 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l363 lab=vddp}
C {lab_pin.sym} 1580 930 0 0 {name=l364 lab=s14_stack}
C {lab_pin.sym} 1580 900 0 0 {name=l365 lab=vddp}
C {lab_pin.sym} 1540 900 0 0 {name=l366 lab=pre_hi3}
T {series pull-up, 3 ff load} 1585 918 0 0 0.15 0.15 {}
C {pfet.sym} 1560 960 0 0 {name=M98 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1580 990 0 0 {name=l367 lab=s14}
C {lab_pin.sym} 1580 960 0 0 {name=l368 lab=vddp}
C {lab_pin.sym} 1540 960 0 0 {name=l369 lab=pre_lo2}
T {series pull-up, 3 ff load} 1585 978 0 0 0.15 0.15 {}
C {nfet.sym} 1560 1040 0 0 {name=M99 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 0 {name=l370 lab=s14}
C {lab_pin.sym} 1580 1070 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 1580 1040 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 1540 1040 0 0 {name=l373 lab=pre_lo2}
T {minimum} 1585 1058 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1040 0 0 {name=M100 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l374 lab=s14}
C {lab_pin.sym} 1700 1070 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1700 1040 0 0 {name=l376 lab=vss}
C {lab_pin.sym} 1660 1040 0 0 {name=l377 lab=pre_hi3}
T {minimum} 1705 1058 0 0 0.15 0.15 {}
C {pfet.sym} 1820 900 0 0 {name=M101 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1840 870 0 0 {name=l378 lab=vddp}
C {lab_pin.sym} 1840 930 0 0 {name=l379 lab=s15_stack}
C {lab_pin.sym} 1840 900 0 0 {name=l380 lab=vddp}
C {lab_pin.sym} 1800 900 0 0 {name=l381 lab=pre_hi3}
T {series pull-up, 3 ff load} 1845 918 0 0 0.15 0.15 {}
C {pfet.sym} 1820 960 0 0 {name=M102 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 1840 990 0 0 {name=l382 lab=s15}
C {lab_pin.sym} 1840 960 0 0 {name=l383 lab=vddp}
C {lab_pin.sym} 1800 960 0 0 {name=l384 lab=pre_lo3}
T {series pull-up, 3 ff load} 1845 978 0 0 0.15 0.15 {}
C {nfet.sym} 1820 1040 0 0 {name=M103 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 0 {name=l385 lab=s15}
C {lab_pin.sym} 1840 1070 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 1840 1040 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 1800 1040 0 0 {name=l388 lab=pre_lo3}
T {minimum} 1845 1058 0 0 0.15 0.15 {}
C {nfet.sym} 1940 1040 0 0 {name=M104 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 1960 1010 0 0 {name=l389 lab=s15}
C {lab_pin.sym} 1960 1070 0 0 {name=l390 lab=vss}
C {lab_pin.sym} 1960 1040 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 1920 1040 0 0 {name=l392 lab=pre_hi3}
T {minimum} 1965 1058 0 0 0.15 0.15 {}
