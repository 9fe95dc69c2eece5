v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {both latches are cleared in the precharge window of every compute and only sense can set them} -300 -460 0 0 0.3 0.3 {}
T {dout is the and latch after a read, the xor otherwise, taken through the capture pass gate and held until the next sense, and low while clamp is high even with vddp off} -300 -430 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=sa}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=sb}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=clr}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=rd}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=clamp}
C {ipin.sym} -600 -390 0 0 {name=p20 lab=capture}
C {ipin.sym} -600 -420 0 0 {name=p21 lab=capture_n}
C {opin.sym} -600 -150 0 0 {name=p6 lab=and_q}
C {opin.sym} -600 -120 0 0 {name=p7 lab=nor_q}
C {opin.sym} -600 -450 0 0 {name=p22 lab=xr}
C {opin.sym} -600 -90 0 0 {name=p8 lab=dout}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=vddp}
C {iopin.sym} -600 -30 0 0 {name=p10 lab=vss}
T {and latch} 0 -300 0 0 0.2 0.2 {}
C {nfet.sym} 0 -200 0 0 {name=MCL_and w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
T {beats the 0.15 um pull-up of a set latch} 60 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l501 lab=and_state}
C {lab_pin.sym} -20 -200 0 0 {name=l502 lab=clr}
C {lab_pin.sym} 20 -170 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l504 lab=vss}
C {nfet.sym} 0 -100 0 0 {name=MST_and w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {about 0.7 fF on the sense node, sets the latch at ss_cold where sa peaks near 0.84 V} 60 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l505 lab=and_state_n}
C {lab_pin.sym} -20 -100 0 0 {name=l506 lab=sa}
C {lab_pin.sym} 20 -70 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l508 lab=vss}
C {pfet.sym} 0 0 0 0 {name=MPF_and w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {long, so set wins} 60 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l509 lab=vddp}
C {lab_pin.sym} -20 0 0 0 {name=l510 lab=and_state}
C {lab_pin.sym} 20 30 0 0 {name=l511 lab=and_state_n}
C {lab_pin.sym} 20 0 0 0 {name=l512 lab=vddp}
C {nfet.sym} 0 100 0 0 {name=MNF_and w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {minimum} 60 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l513 lab=and_state_n}
C {lab_pin.sym} -20 100 0 0 {name=l514 lab=and_state}
C {lab_pin.sym} 20 130 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l516 lab=vss}
C {pfet.sym} 0 200 0 0 {name=MPR_and w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {weak, so clear wins} 60 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l517 lab=vddp}
C {lab_pin.sym} -20 200 0 0 {name=l518 lab=and_state_n}
C {lab_pin.sym} 20 230 0 0 {name=l519 lab=and_state}
C {lab_pin.sym} 20 200 0 0 {name=l520 lab=vddp}
C {nfet.sym} 0 300 0 0 {name=MNR_and w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {minimum} 60 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l521 lab=and_state}
C {lab_pin.sym} -20 300 0 0 {name=l522 lab=and_state_n}
C {lab_pin.sym} 20 330 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l524 lab=vss}
C {pfet.sym} 300 -200 0 0 {name=MPO_and w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {output buffer, keeps the write driver's load off the latch} 360 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 0 {name=l525 lab=vddp}
C {lab_pin.sym} 280 -200 0 0 {name=l526 lab=and_state_n}
C {lab_pin.sym} 320 -170 0 0 {name=l527 lab=and_q}
C {lab_pin.sym} 320 -200 0 0 {name=l528 lab=vddp}
C {nfet.sym} 300 -100 0 0 {name=MNO_and w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {output buffer} 360 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l529 lab=and_q}
C {lab_pin.sym} 280 -100 0 0 {name=l530 lab=and_state_n}
C {lab_pin.sym} 320 -70 0 0 {name=l531 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l532 lab=vss}
T {nor latch} 600 -300 0 0 0.2 0.2 {}
C {nfet.sym} 600 -200 0 0 {name=MCL_nor w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
T {as the and latch} 660 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 0 {name=l533 lab=nor_state}
C {lab_pin.sym} 580 -200 0 0 {name=l534 lab=clr}
C {lab_pin.sym} 620 -170 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l536 lab=vss}
C {nfet.sym} 600 -100 0 0 {name=MST_nor w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {as the and latch} 660 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -130 0 0 {name=l537 lab=nor_state_n}
C {lab_pin.sym} 580 -100 0 0 {name=l538 lab=sb}
C {lab_pin.sym} 620 -70 0 0 {name=l539 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l540 lab=vss}
C {pfet.sym} 600 0 0 0 {name=MPF_nor w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as the and latch} 660 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l541 lab=vddp}
C {lab_pin.sym} 580 0 0 0 {name=l542 lab=nor_state}
C {lab_pin.sym} 620 30 0 0 {name=l543 lab=nor_state_n}
C {lab_pin.sym} 620 0 0 0 {name=l544 lab=vddp}
C {nfet.sym} 600 100 0 0 {name=MNF_nor w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as the and latch} 660 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 70 0 0 {name=l545 lab=nor_state_n}
C {lab_pin.sym} 580 100 0 0 {name=l546 lab=nor_state}
C {lab_pin.sym} 620 130 0 0 {name=l547 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l548 lab=vss}
C {pfet.sym} 600 200 0 0 {name=MPR_nor w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as the and latch} 660 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l549 lab=vddp}
C {lab_pin.sym} 580 200 0 0 {name=l550 lab=nor_state_n}
C {lab_pin.sym} 620 230 0 0 {name=l551 lab=nor_state}
C {lab_pin.sym} 620 200 0 0 {name=l552 lab=vddp}
C {nfet.sym} 600 300 0 0 {name=MNR_nor w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as the and latch} 660 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 0 {name=l553 lab=nor_state}
C {lab_pin.sym} 580 300 0 0 {name=l554 lab=nor_state_n}
C {lab_pin.sym} 620 330 0 0 {name=l555 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l556 lab=vss}
C {pfet.sym} 900 -200 0 0 {name=MPO_nor w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {as the and latch} 960 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -230 0 0 {name=l557 lab=vddp}
C {lab_pin.sym} 880 -200 0 0 {name=l558 lab=nor_state_n}
C {lab_pin.sym} 920 -170 0 0 {name=l559 lab=nor_q}
C {lab_pin.sym} 920 -200 0 0 {name=l560 lab=vddp}
C {nfet.sym} 900 -100 0 0 {name=MNO_nor w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {as the and latch} 960 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -130 0 0 {name=l561 lab=nor_q}
C {lab_pin.sym} 880 -100 0 0 {name=l562 lab=nor_state_n}
C {lab_pin.sym} 920 -70 0 0 {name=l563 lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l564 lab=vss}
T {xor of the latches, shared with the write driver} 1200 -300 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 2280 -100 0 0 {name=l150 lab=hold_n}
C {lab_pin.sym} 2320 -70 0 0 {name=l151 lab=dout}
C {lab_pin.sym} 2320 -100 0 0 {name=l152 lab=vddp}
C {nfet.sym} 2300 0 0 0 {name=MNO1 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
T {drives the pin load} 2360 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 -30 0 0 {name=l153 lab=dout}
C {lab_pin.sym} 2280 0 0 0 {name=l154 lab=hold_n}
C {lab_pin.sym} 2320 30 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l156 lab=vss}
C {nfet.sym} 2300 100 0 0 {name=MNO2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {clamp, gate on the always-on supply} 2360 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 70 0 0 {name=l157 lab=dout}
C {lab_pin.sym} 2280 100 0 0 {name=l158 lab=clamp}
C {lab_pin.sym} 2320 130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l160 lab=vss}
T {dout hold} 2600 -300 0 0 0.2 0.2 {}
C {nfet.sym} 2900 -200 0 0 {name=MNT w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {pass gate, open while the rows' capture lines are} 2960 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 -230 0 0 {name=l917 lab=hold_n}
C {lab_pin.sym} 2880 -200 0 0 {name=l918 lab=capture}
C {lab_pin.sym} 2920 -170 0 0 {name=l919 lab=dmux_n}
C {lab_pin.sym} 2920 -200 0 0 {name=l920 lab=vss}
C {pfet.sym} 2900 -100 0 0 {name=MPT w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {pass gate, open while the rows' capture lines are} 2960 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 -130 0 0 {name=l921 lab=dmux_n}
C {lab_pin.sym} 2880 -100 0 0 {name=l922 lab=capture_n}
C {lab_pin.sym} 2920 -70 0 0 {name=l923 lab=hold_n}
C {lab_pin.sym} 2920 -100 0 0 {name=l924 lab=vddp}
C {pfet.sym} 2900 0 0 0 {name=MPH3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
T {minimum inverter} 2960 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 -30 0 0 {name=l925 lab=vddp}
C {lab_pin.sym} 2880 0 0 0 {name=l926 lab=hold_n}
C {lab_pin.sym} 2920 30 0 0 {name=l927 lab=hold}
C {lab_pin.sym} 2920 0 0 0 {name=l928 lab=vddp}
C {nfet.sym} 2900 100 0 0 {name=MNH3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {minimum inverter} 2960 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 70 0 0 {name=l929 lab=hold}
C {lab_pin.sym} 2880 100 0 0 {name=l930 lab=hold_n}
C {lab_pin.sym} 2920 130 0 0 {name=l931 lab=vss}
C {lab_pin.sym} 2920 100 0 0 {name=l932 lab=vss}
C {pfet.sym} 3200 -200 0 0 {name=MPK w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {keeper, clocked so it never fights the pass gate} 3260 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -230 0 0 {name=l933 lab=keep_p}
C {lab_pin.sym} 3180 -200 0 0 {name=l934 lab=hold}
C {lab_pin.sym} 3220 -170 0 0 {name=l935 lab=hold_n}
C {lab_pin.sym} 3220 -200 0 0 {name=l936 lab=vddp}
C {nfet.sym} 3200 -100 0 0 {name=MNK w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {keeper} 3260 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -130 0 0 {name=l937 lab=hold_n}
C {lab_pin.sym} 3180 -100 0 0 {name=l938 lab=hold}
C {lab_pin.sym} 3220 -70 0 0 {name=l939 lab=keep_n}
C {lab_pin.sym} 3220 -100 0 0 {name=l940 lab=vss}
C {pfet.sym} 3200 0 0 0 {name=MPK2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {keeper on once the pass gate shuts} 3260 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -30 0 0 {name=l991 lab=vddp}
C {lab_pin.sym} 3180 0 0 0 {name=l992 lab=capture}
C {lab_pin.sym} 3220 30 0 0 {name=l993 lab=keep_p}
C {lab_pin.sym} 3220 0 0 0 {name=l994 lab=vddp}
C {nfet.sym} 3200 100 0 0 {name=MNK2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u spiceprefix=X}
T {keeper on once the pass gate shuts} 3260 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 70 0 0 {name=l995 lab=keep_n}
C {lab_pin.sym} 3180 100 0 0 {name=l996 lab=capture_n}
C {lab_pin.sym} 3220 130 0 0 {name=l997 lab=vss}
C {lab_pin.sym} 3220 100 0 0 {name=l998 lab=vss}
