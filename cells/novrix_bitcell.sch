v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6t cell, one row open at a time} -180 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=wl}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vssa}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 -100 0 0 {name=MPU1 w=0.8u l=0.2u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
T {l=0.2 for sleep leakage, w sets write trip, well on vdd} 60 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=q}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=MPD1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.057p ps=1.28u pd=0.98u spiceprefix=X}
T {1.5x access for read disturb} 60 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=q}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {nfet.sym} -200 0 0 0 {name=MAX1 w=0.2u l=0.13u ng=1 m=1 as=0.038p ad=0.068p ps=0.78u pd=1.08u spiceprefix=X}
T {read current >= 20 ua at ss_cold} -320 20 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 -30 0 0 {name=l9 lab=bl}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=wl}
C {lab_pin.sym} -180 30 0 0 {name=l11 lab=q}
C {lab_pin.sym} -180 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 400 -100 0 0 {name=MPU2 w=0.8u l=0.2u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
T {mirror of mpu1} 460 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=q}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=qb}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=vdd}
C {nfet.sym} 400 100 0 0 {name=MPD2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.057p ps=1.28u pd=0.98u spiceprefix=X}
T {mirror of mpd1} 460 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=qb}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=q}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
C {nfet.sym} 600 0 0 0 {name=MAX2 w=0.2u l=0.13u ng=1 m=1 as=0.038p ad=0.068p ps=0.78u pd=1.08u spiceprefix=X}
T {mirror of max1} 660 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=blb}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=wl}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
