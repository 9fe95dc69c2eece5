v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one for the macro: the capture lines open the latches' dout pass gates from sense until the set latches have settled} -300 -460 0 0 0.3 0.3 {}
T {capture_n is driven from the capture line itself, so the pmos of every pass gate shuts after its nmos} -300 -430 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=se}
C {opin.sym} -600 -270 0 0 {name=p2 lab=capture}
C {opin.sym} -600 -240 0 0 {name=p3 lab=capture_n}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=vddp}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=vss}
T {stretcher} 0 -300 0 0 0.2 0.2 {}
C {pfet.sym} 0 -200 0 0 {name=MP1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {one gate on the se line} 60 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vddp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=se}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=se_n}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vddp}
C {nfet.sym} 0 -100 0 0 {name=MN1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {minimum} 60 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=se_n}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=se}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {pfet.sym} 300 -200 0 0 {name=MP2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {rises fast} 360 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=vddp}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=se_n}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=stretch}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vddp}
C {nfet.sym} 300 -100 0 0 {name=MN2 w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {falls slowly, so capture closes 1.3 to 1.7 ns after se, once the set latches have settled} 360 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=stretch}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=se_n}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vss}
C {pfet.sym} 600 -200 0 0 {name=MP3 w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {rises slowly} 660 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=vddp}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=stretch}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=stretch_n}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vddp}
C {nfet.sym} 600 -100 0 0 {name=MN3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {falls fast} 660 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=stretch_n}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=stretch}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=vss}
T {line drivers} 900 -300 0 0 0.2 0.2 {}
C {pfet.sym} 900 -200 0 0 {name=MP4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {minimum, light load on the slow node} 960 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -230 0 0 {name=l25 lab=vddp}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=stretch_n}
C {lab_pin.sym} 920 -170 0 0 {name=l27 lab=open}
C {lab_pin.sym} 920 -200 0 0 {name=l28 lab=vddp}
C {nfet.sym} 900 -100 0 0 {name=MN4 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {minimum} 960 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -130 0 0 {name=l29 lab=open}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=stretch_n}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l32 lab=vss}
C {pfet.sym} 1200 -200 0 0 {name=MP5 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
T {fan-out of three into the capture driver} 1260 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l33 lab=vddp}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=open}
C {lab_pin.sym} 1220 -170 0 0 {name=l35 lab=open_n}
C {lab_pin.sym} 1220 -200 0 0 {name=l36 lab=vddp}
C {nfet.sym} 1200 -100 0 0 {name=MN5 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
T {as the pmos} 1260 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l37 lab=open_n}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 lab=open}
C {lab_pin.sym} 1220 -70 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l40 lab=vss}
C {pfet.sym} 1500 -200 0 0 {name=MP6 w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u spiceprefix=X}
T {about 24 fF of wire, 16 columns' gates and the capture_n driver} 1560 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -230 0 0 {name=l41 lab=vddp}
C {lab_pin.sym} 1480 -200 0 0 {name=l42 lab=open_n}
C {lab_pin.sym} 1520 -170 0 0 {name=l43 lab=capture}
C {lab_pin.sym} 1520 -200 0 0 {name=l44 lab=vddp}
C {nfet.sym} 1500 -100 0 0 {name=MN6 w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
T {as the pmos} 1560 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l45 lab=capture}
C {lab_pin.sym} 1480 -100 0 0 {name=l46 lab=open_n}
C {lab_pin.sym} 1520 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l48 lab=vss}
C {pfet.sym} 1800 -200 0 0 {name=MP7 w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u spiceprefix=X}
T {about 22 fF of wire and 16 columns' gates} 1860 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -230 0 0 {name=l49 lab=vddp}
C {lab_pin.sym} 1780 -200 0 0 {name=l50 lab=capture}
C {lab_pin.sym} 1820 -170 0 0 {name=l51 lab=capture_n}
C {lab_pin.sym} 1820 -200 0 0 {name=l52 lab=vddp}
C {nfet.sym} 1800 -100 0 0 {name=MN7 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
T {as the pmos} 1860 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -130 0 0 {name=l53 lab=capture_n}
C {lab_pin.sym} 1780 -100 0 0 {name=l54 lab=capture}
C {lab_pin.sym} 1820 -70 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 -100 0 0 {name=l56 lab=vss}
