v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=sleep}
C {ipin.sym} -800 40 0 0 {name=p2 lab=rst_n}
C {iopin.sym} -800 80 0 0 {name=p3 lab=vddp}
C {iopin.sym} -800 120 0 0 {name=p4 lab=vssa}
C {opin.sym} -800 160 0 0 {name=p5 lab=clamp}
C {opin.sym} -800 200 0 0 {name=p6 lab=clamp_n}
C {iopin.sym} -800 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -800 280 0 0 {name=p8 lab=vss}
T {clamp logic, always on} 0 -160 0 0 0.3 0.3 {}
C {pfet.sym} 0 -60 0 0 {name=M1 w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=rst_n}
T {long to cut leakage} 25 -42 0 0 0.15 0.15 {}
C {nfet.sym} 0 40 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=reset}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l8 lab=rst_n}
T {minimum} 25 58 0 0 0.15 0.15 {}
C {pfet.sym} 200 -100 0 0 {name=M3 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -70 0 0 {name=l10 lab=clamp_stack}
C {lab_pin.sym} 220 -100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l12 lab=sleep}
T {stacked, off in sleep} 225 -82 0 0 0.15 0.15 {}
C {pfet.sym} 200 -40 0 0 {name=M4 w=0.6u l=0.13u ng=1 m=1 as=0.114p ad=0.204p ps=1.58u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l13 lab=clamp_n}
C {lab_pin.sym} 220 -40 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 180 -40 0 0 {name=l15 lab=reset}
T {stacked, off in sleep} 225 -22 0 0 0.15 0.15 {}
C {nfet.sym} 200 60 0 0 {name=M5 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l16 lab=clamp_n}
C {lab_pin.sym} 220 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 180 60 0 0 {name=l19 lab=sleep}
T {minimum} 225 78 0 0 0.15 0.15 {}
C {nfet.sym} 340 60 0 0 {name=M6 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l20 lab=clamp_n}
C {lab_pin.sym} 360 90 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 360 60 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 320 60 0 0 {name=l23 lab=reset}
T {minimum} 365 78 0 0 0.15 0.15 {}
C {pfet.sym} 500 -60 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=clamp}
C {lab_pin.sym} 520 -60 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 480 -60 0 0 {name=l27 lab=clamp_n}
T {drives 16 word-line clamps} 525 -42 0 0 0.15 0.15 {}
C {nfet.sym} 500 40 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 520 10 0 0 {name=l28 lab=clamp}
C {lab_pin.sym} 520 70 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 520 40 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 480 40 0 0 {name=l31 lab=clamp_n}
T {off in sleep, leaks; releases the array headers after reset} 525 58 0 0 0.15 0.15 {}
T {sleep buffer, always on} 800 -160 0 0 0.3 0.3 {}
C {pfet.sym} 800 -60 0 0 {name=M9 w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=sleep_n}
C {lab_pin.sym} 820 -60 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l35 lab=sleep}
T {off in sleep, long} 825 -42 0 0 0.15 0.15 {}
C {nfet.sym} 800 40 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 820 10 0 0 {name=l36 lab=sleep_n}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 820 40 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 780 40 0 0 {name=l39 lab=sleep}
T {drives the footer gate} 825 58 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -60 0 0 {name=M11 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=sleep_off}
C {lab_pin.sym} 1020 -60 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 980 -60 0 0 {name=l43 lab=sleep_n}
T {slow header turn-off is fine} 1025 -42 0 0 0.15 0.15 {}
C {nfet.sym} 1000 40 0 0 {name=M12 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l44 lab=sleep_off}
C {lab_pin.sym} 1020 70 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1020 40 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 980 40 0 0 {name=l47 lab=sleep_n}
T {slow turn-on limits inrush} 1025 58 0 0 0.15 0.15 {}
T {periphery header} 0 200 0 0 0.3 0.3 {}
C {pfet.sym} 0 300 0 0 {name=M13 w=80u l=0.3u ng=8 m=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l49 lab=vddp}
C {lab_pin.sym} 20 300 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l51 lab=sleep_off}
T {off current sets its width} 25 318 0 0 0.15 0.15 {}
T {array footer} 400 200 0 0 0.3 0.3 {}
C {nfet.sym} 400 300 0 0 {name=M14 w=56u l=0.13u ng=8 m=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l52 lab=vssa}
C {lab_pin.sym} 420 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l55 lab=sleep_n}
T {20 mv at 1.5 ma, ss_cold} 425 318 0 0 0.15 0.15 {}
T {source-bias clamp} 800 200 0 0 0.3 0.3 {}
T {a long channel in triode holds vssa at about 0.3 v for the array leakage; mobility and threshold shifts cancel over the corners where a diode would not} 800 225 0 0 0.15 0.15 {}
C {nfet.sym} 800 320 0 0 {name=M15 w=0.15u l=9.3u ng=1 m=1 as=0.0285p ad=0.051p ps=0.68u pd=0.98u spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l56 lab=vssa}
C {lab_pin.sym} 820 350 0 0 {name=l57 lab=bias_stack1}
C {lab_pin.sym} 820 320 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 780 320 0 0 {name=l59 lab=sleep_off}
T {long channel resistor} 825 338 0 0 0.15 0.15 {}
C {nfet.sym} 800 380 0 0 {name=M16 w=0.15u l=9.3u ng=1 m=1 as=0.0285p ad=0.0285p ps=0.68u pd=0.68u spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l60 lab=bias_stack2}
C {lab_pin.sym} 820 380 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 780 380 0 0 {name=l62 lab=sleep_off}
T {long channel resistor} 825 398 0 0 0.15 0.15 {}
C {nfet.sym} 800 440 0 0 {name=M17 w=0.15u l=9.3u ng=1 m=1 as=0.051p ad=0.0285p ps=0.98u pd=0.68u spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 440 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 780 440 0 0 {name=l65 lab=sleep_off}
T {long channel resistor} 825 458 0 0 0.15 0.15 {}
T {vddp decoupling} 1200 200 0 0 0.3 0.3 {}
C {nfet.sym} 1200 300 0 0 {name=M18 w=20u l=10u ng=2 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1220 330 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l69 lab=vddp}
T {carries the clock-edge spikes} 1225 318 0 0 0.15 0.15 {}
