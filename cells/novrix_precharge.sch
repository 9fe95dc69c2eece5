v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {on the ungated supply, so precharge holds in sleep} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=bl}
C {iopin.sym} -400 -110 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=pre_n}
C {ipin.sym} -400 -50 0 0 {name=p4 lab=clamp}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 10 0 0 {name=p6 lab=vdd}
C {pfet.sym} 0 0 0 0 {name=MPBL w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
T {full swing back in 0.15 ns} 60 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pre_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 300 0 0 0 {name=MPBLB w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
T {as mpbl} 360 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pre_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=blb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=MPEQ w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
T {equaliser, half a pull-up} 660 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bl}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pre_n}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=blb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {array supply: header off in sleep, and a long diode that stops vdda about 0.3 v below vdd} -200 200 0 0 0.3 0.3 {}
C {pfet.sym} 0 300 0 0 {name=MHEAD w=6u l=0.2u ng=2 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u spiceprefix=X}
T {off current feeds vdda in sleep, width sets the write trip's droop} 60 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=clamp}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vdd}
C {pfet.sym} 400 300 0 0 {name=MDIODE w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {long so that it takes over near 0.3 v} 460 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=vdd}
