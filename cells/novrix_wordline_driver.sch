v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=sa}
C {ipin.sym} -800 40 0 0 {name=p2 lab=sb}
C {ipin.sym} -800 80 0 0 {name=p3 lab=sd}
C {ipin.sym} -800 120 0 0 {name=p4 lab=pa}
C {ipin.sym} -800 160 0 0 {name=p5 lab=pb}
C {ipin.sym} -800 200 0 0 {name=p6 lab=wb}
C {ipin.sym} -800 240 0 0 {name=p7 lab=clamp}
C {opin.sym} -800 280 0 0 {name=p8 lab=wl}
C {iopin.sym} -800 320 0 0 {name=p9 lab=vddp}
C {iopin.sym} -800 360 0 0 {name=p10 lab=vss}
T {select and pulse nand2, pulse on the upper device} 0 -160 0 0 0.3 0.3 {}
C {pfet.sym} 0 -60 0 0 {name=M1 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vddp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=hit_a_n}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vddp}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=pa}
T {sized for the aoi input} 25 -42 0 0 0.15 0.15 {}
C {pfet.sym} 140 -60 0 0 {name=M2 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 160 -90 0 0 {name=l5 lab=vddp}
C {lab_pin.sym} 160 -30 0 0 {name=l6 lab=hit_a_n}
C {lab_pin.sym} 160 -60 0 0 {name=l7 lab=vddp}
C {lab_pin.sym} 120 -60 0 0 {name=l8 lab=sa}
T {sized for the aoi input} 165 -42 0 0 0.15 0.15 {}
C {nfet.sym} 0 40 0 0 {name=M3 w=0.8u l=0.13u ng=1 m=1 as=0.152p ad=0.272p ps=1.98u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=hit_a_n}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=hit_a_n_stack}
C {lab_pin.sym} 20 40 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l12 lab=pa}
T {upper device, late input} 25 58 0 0 0.15 0.15 {}
C {nfet.sym} 0 100 0 0 {name=M4 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.152p ps=2.28u pd=1.98u spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=sa}
T {static select} 25 118 0 0 0.15 0.15 {}
C {pfet.sym} 300 -60 0 0 {name=M5 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l16 lab=vddp}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=hit_b_n}
C {lab_pin.sym} 320 -60 0 0 {name=l18 lab=vddp}
C {lab_pin.sym} 280 -60 0 0 {name=l19 lab=pb}
T {sized for the aoi input} 325 -42 0 0 0.15 0.15 {}
C {pfet.sym} 440 -60 0 0 {name=M6 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 460 -90 0 0 {name=l20 lab=vddp}
C {lab_pin.sym} 460 -30 0 0 {name=l21 lab=hit_b_n}
C {lab_pin.sym} 460 -60 0 0 {name=l22 lab=vddp}
C {lab_pin.sym} 420 -60 0 0 {name=l23 lab=sb}
T {sized for the aoi input} 465 -42 0 0 0.15 0.15 {}
C {nfet.sym} 300 40 0 0 {name=M7 w=0.8u l=0.13u ng=1 m=1 as=0.152p ad=0.272p ps=1.98u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l24 lab=hit_b_n}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=hit_b_n_stack}
C {lab_pin.sym} 320 40 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 280 40 0 0 {name=l27 lab=pb}
T {upper device, late input} 325 58 0 0 0.15 0.15 {}
C {nfet.sym} 300 100 0 0 {name=M8 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.152p ps=2.28u pd=1.98u spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l30 lab=sb}
T {static select} 325 118 0 0 0.15 0.15 {}
C {pfet.sym} 600 -60 0 0 {name=M9 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l31 lab=vddp}
C {lab_pin.sym} 620 -30 0 0 {name=l32 lab=hit_d_n}
C {lab_pin.sym} 620 -60 0 0 {name=l33 lab=vddp}
C {lab_pin.sym} 580 -60 0 0 {name=l34 lab=wb}
T {sized for the aoi input} 625 -42 0 0 0.15 0.15 {}
C {pfet.sym} 740 -60 0 0 {name=M10 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 760 -90 0 0 {name=l35 lab=vddp}
C {lab_pin.sym} 760 -30 0 0 {name=l36 lab=hit_d_n}
C {lab_pin.sym} 760 -60 0 0 {name=l37 lab=vddp}
C {lab_pin.sym} 720 -60 0 0 {name=l38 lab=sd}
T {sized for the aoi input} 765 -42 0 0 0.15 0.15 {}
C {nfet.sym} 600 40 0 0 {name=M11 w=0.8u l=0.13u ng=1 m=1 as=0.152p ad=0.272p ps=1.98u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l39 lab=hit_d_n}
C {lab_pin.sym} 620 70 0 0 {name=l40 lab=hit_d_n_stack}
C {lab_pin.sym} 620 40 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 580 40 0 0 {name=l42 lab=wb}
T {upper device, late input} 625 58 0 0 0.15 0.15 {}
C {nfet.sym} 600 100 0 0 {name=M12 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.152p ps=2.28u pd=1.98u spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l45 lab=sd}
T {static select} 625 118 0 0 0.15 0.15 {}
T {or of the three hits, gated by clamp} 0 200 0 0 0.3 0.3 {}
C {pfet.sym} 0 280 0 0 {name=M13 w=1.4u l=0.13u ng=1 m=1 as=0.476p ad=0.266p ps=3.48u pd=3.18u spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l46 lab=vddp}
C {lab_pin.sym} 20 310 0 0 {name=l47 lab=hit_pull}
C {lab_pin.sym} 20 280 0 0 {name=l48 lab=vddp}
C {lab_pin.sym} -20 280 0 0 {name=l49 lab=clamp}
T {series with the hit pull-ups} 25 298 0 0 0.15 0.15 {}
C {pfet.sym} 140 280 0 0 {name=M14 w=1.4u l=0.13u ng=1 m=1 as=0.266p ad=0.476p ps=3.18u pd=3.48u spiceprefix=X}
C {lab_pin.sym} 160 250 0 0 {name=l50 lab=hit_pull}
C {lab_pin.sym} 160 310 0 0 {name=l51 lab=hit}
C {lab_pin.sym} 160 280 0 0 {name=l52 lab=vddp}
C {lab_pin.sym} 120 280 0 0 {name=l53 lab=hit_a_n}
T {sets wl rise delay} 165 298 0 0 0.15 0.15 {}
C {pfet.sym} 280 280 0 0 {name=M15 w=1.4u l=0.13u ng=1 m=1 as=0.266p ad=0.476p ps=3.18u pd=3.48u spiceprefix=X}
C {lab_pin.sym} 300 250 0 0 {name=l54 lab=hit_pull}
C {lab_pin.sym} 300 310 0 0 {name=l55 lab=hit}
C {lab_pin.sym} 300 280 0 0 {name=l56 lab=vddp}
C {lab_pin.sym} 260 280 0 0 {name=l57 lab=hit_b_n}
T {sets wl rise delay} 305 298 0 0 0.15 0.15 {}
C {pfet.sym} 420 280 0 0 {name=M16 w=1.4u l=0.13u ng=1 m=1 as=0.266p ad=0.476p ps=3.18u pd=3.48u spiceprefix=X}
C {lab_pin.sym} 440 250 0 0 {name=l58 lab=hit_pull}
C {lab_pin.sym} 440 310 0 0 {name=l59 lab=hit}
C {lab_pin.sym} 440 280 0 0 {name=l60 lab=vddp}
C {lab_pin.sym} 400 280 0 0 {name=l61 lab=hit_d_n}
T {sets wl rise delay} 445 298 0 0 0.15 0.15 {}
C {nfet.sym} 0 380 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 as=0.19p ad=0.34p ps=2.38u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l62 lab=hit}
C {lab_pin.sym} 20 410 0 0 {name=l63 lab=hit_stack1}
C {lab_pin.sym} 20 380 0 0 {name=l64 lab=vss}
C {lab_pin.sym} -20 380 0 0 {name=l65 lab=hit_a_n}
T {mirrored three-high stack} 25 398 0 0 0.15 0.15 {}
C {nfet.sym} 0 440 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 as=0.19p ad=0.19p ps=2.38u pd=2.38u spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l66 lab=hit_stack2}
C {lab_pin.sym} 20 440 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l68 lab=hit_b_n}
T {mirrored three-high stack} 25 458 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=M19 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.19p ps=2.68u pd=2.38u spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l71 lab=hit_d_n}
T {mirrored three-high stack} 25 518 0 0 0.15 0.15 {}
C {nfet.sym} 280 380 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 as=0.19p ad=0.34p ps=2.38u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 300 350 0 0 {name=l72 lab=hit}
C {lab_pin.sym} 300 410 0 0 {name=l73 lab=hit_stack3}
C {lab_pin.sym} 300 380 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 260 380 0 0 {name=l75 lab=hit_b_n}
T {mirrored three-high stack} 305 398 0 0 0.15 0.15 {}
C {nfet.sym} 280 440 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 as=0.19p ad=0.19p ps=2.38u pd=2.38u spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l76 lab=hit_stack4}
C {lab_pin.sym} 300 440 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 260 440 0 0 {name=l78 lab=hit_a_n}
T {mirrored three-high stack} 305 458 0 0 0.15 0.15 {}
C {nfet.sym} 280 500 0 0 {name=M22 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.19p ps=2.68u pd=2.38u spiceprefix=X}
C {lab_pin.sym} 300 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 300 500 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 260 500 0 0 {name=l81 lab=hit_d_n}
T {mirrored three-high stack} 305 518 0 0 0.15 0.15 {}
C {nfet.sym} 560 440 0 0 {name=M23 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 580 410 0 0 {name=l82 lab=hit}
C {lab_pin.sym} 580 470 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 580 440 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l85 lab=clamp}
T {holds hit low in sleep} 585 458 0 0 0.15 0.15 {}
T {buffer and word-line driver, 25 ff} 800 200 0 0 0.3 0.3 {}
C {pfet.sym} 800 280 0 0 {name=M24 w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u spiceprefix=X}
C {lab_pin.sym} 820 250 0 0 {name=l86 lab=vddp}
C {lab_pin.sym} 820 310 0 0 {name=l87 lab=wl_n}
C {lab_pin.sym} 820 280 0 0 {name=l88 lab=vddp}
C {lab_pin.sym} 780 280 0 0 {name=l89 lab=hit}
T {drives the output stage} 825 298 0 0 0.15 0.15 {}
C {nfet.sym} 800 380 0 0 {name=M25 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l90 lab=wl_n}
C {lab_pin.sym} 820 410 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 380 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 780 380 0 0 {name=l93 lab=hit}
T {drives the output stage} 825 398 0 0 0.15 0.15 {}
C {pfet.sym} 1000 280 0 0 {name=M26 w=7u l=0.13u ng=1 m=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l94 lab=vddp}
C {lab_pin.sym} 1020 310 0 0 {name=l95 lab=wl}
C {lab_pin.sym} 1020 280 0 0 {name=l96 lab=vddp}
C {lab_pin.sym} 980 280 0 0 {name=l97 lab=wl_n}
T {rise under 60 ps into 25 ff} 1025 298 0 0 0.15 0.15 {}
C {nfet.sym} 1000 380 0 0 {name=M27 w=3.3u l=0.13u ng=1 m=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l98 lab=wl}
C {lab_pin.sym} 1020 410 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1020 380 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 980 380 0 0 {name=l101 lab=wl_n}
T {fall matched to rise} 1025 398 0 0 0.15 0.15 {}
T {always-on clamp} 1300 200 0 0 0.3 0.3 {}
C {nfet.sym} 1300 380 0 0 {name=M28 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1320 350 0 0 {name=l102 lab=wl}
C {lab_pin.sym} 1320 410 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1320 380 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1280 380 0 0 {name=l105 lab=clamp}
T {holds wl low with vddp off} 1325 398 0 0 0.15 0.15 {}
