v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each side fires only when its own bitline stands a pmos threshold above the other one} -300 -420 0 0 0.3 0.3 {}
T {the enables and their driver sit on vdd, because their sources face bitlines that precharge holds at vdd in sleep} -300 -390 0 0 0.3 0.3 {}
T {the clears sit on vddp, so in sleep no leakage path runs from a bitline through the sense devices to ground} -300 -360 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=bl}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=blb}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=se}
C {opin.sym} -600 -210 0 0 {name=p4 lab=sa}
C {opin.sym} -600 -180 0 0 {name=p5 lab=sb}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vddp}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=vss}
T {clear, then enable} -300 -300 0 0 0.2 0.2 {}
C {pfet.sym} -300 -200 0 0 {name=MPC w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {long, so the clear returns well after the enables are off and a firing side has time to set its latch: 1 um, since with 0.5 um the clear came back before the latch set at ss_cold with the drawn column's wire on each output} -240 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -230 0 0 {name=l1 lab=vddp}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=se}
C {lab_pin.sym} -280 -170 0 0 {name=l3 lab=clear}
C {lab_pin.sym} -280 -200 0 0 {name=l4 lab=vddp}
C {nfet.sym} -300 -100 0 0 {name=MNC w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {strong, so the clear lets go first} -240 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -130 0 0 {name=l5 lab=clear}
C {lab_pin.sym} -320 -100 0 0 {name=l6 lab=se}
C {lab_pin.sym} -280 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -100 0 0 {name=l8 lab=vss}
C {pfet.sym} -300 0 0 0 {name=MPE w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
T {turns the enables off first, and holds them off in sleep} -240 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l10 lab=se}
C {lab_pin.sym} -280 30 0 0 {name=l11 lab=enable_n}
C {lab_pin.sym} -280 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} -300 100 0 0 {name=MNE w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
T {lets the enables on just after the clear} -240 90 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 70 0 0 {name=l13 lab=enable_n}
C {lab_pin.sym} -320 100 0 0 {name=l14 lab=se}
C {lab_pin.sym} -280 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 100 0 0 {name=l16 lab=vss}
T {bl side} 0 -300 0 0 0.2 0.2 {}
C {pfet.sym} 0 -200 0 0 {name=MEA w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.228p ps=3.08u pd=2.78u spiceprefix=X}
T {wider than mpa, so it never limits} 60 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l17 lab=bl}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=enable_n}
C {lab_pin.sym} 20 -170 0 0 {name=l19 lab=xa}
C {lab_pin.sym} 20 -200 0 0 {name=l20 lab=vdd}
C {pfet.sym} 0 -100 0 0 {name=MPA w=1u l=0.2u ng=1 m=1 as=0.19p ad=0.34p ps=2.38u pd=2.68u spiceprefix=X}
T {0.2 um long: higher threshold and less offset, so a 0.3 vdd hold at ff_hot passes 1.4 uA (2.7 uA at 0.13 um), and it still fires with 34 uA at ss_cold with blb at 0.2 vdd (kit models)} 60 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l21 lab=xa}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=blb}
C {lab_pin.sym} 20 -70 0 0 {name=l23 lab=sa}
C {lab_pin.sym} 20 -100 0 0 {name=l24 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=MCA w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {minimum, keeps sa small} 60 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=sa}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=clear}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vss}
T {blb side} 300 -300 0 0 0.2 0.2 {}
C {pfet.sym} 300 -200 0 0 {name=MEB w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.228p ps=3.08u pd=2.78u spiceprefix=X}
T {as mea} 360 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l29 lab=blb}
C {lab_pin.sym} 280 -200 0 0 {name=l30 lab=enable_n}
C {lab_pin.sym} 320 -170 0 0 {name=l31 lab=xb}
C {lab_pin.sym} 320 -200 0 0 {name=l32 lab=vdd}
C {pfet.sym} 300 -100 0 0 {name=MPB w=1u l=0.2u ng=1 m=1 as=0.19p ad=0.34p ps=2.38u pd=2.68u spiceprefix=X}
T {as mpa} 360 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 280 -100 0 0 {name=l34 lab=bl}
C {lab_pin.sym} 320 -70 0 0 {name=l35 lab=sb}
C {lab_pin.sym} 320 -100 0 0 {name=l36 lab=vdd}
C {nfet.sym} 300 0 0 0 {name=MCB w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as mca} 360 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l37 lab=sb}
C {lab_pin.sym} 280 0 0 0 {name=l38 lab=clear}
C {lab_pin.sym} 320 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l40 lab=vss}
