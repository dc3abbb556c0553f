v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -1120 2780 -1120 {}
L 4 2780 -1120 2780 1160 {}
L 4 2780 1160 -100 1160 {}
L 4 -100 1160 -100 -1120 {}
T {slicer: StrongARM latch with NMOS input pair and SR output latch} 0 -1080 0 0 0.5 0.5 {}
T {While clkg is low, M7 to M10 precharge la, lb, sp and sn to vdd. When clkg rises, M0 pulls the tail down, the side with the
higher gate discharges first, and the cross-coupled pairs regenerate until la or lb reaches ground (la falls when inp is above
inn). The latch outputs reach the buffers and the NOR latch below through la and lb, and q holds the decision until the next
edge. With en low, clkg stays low, the latch stays precharged and q is held at 0. CW1 to CW11 are estimated wire loads.} 0 -1030 0 0 0.25 0.25 {}
C {iopin.sym} 0 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 100 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -420 0 1 {name=p3 lab=clk}
C {iopin.sym} 0 -280 0 1 {name=p4 lab=en}
C {iopin.sym} 1380 -300 0 1 {name=p5 lab=inp}
C {iopin.sym} 2620 -300 0 0 {name=p6 lab=inn}
C {iopin.sym} 2160 760 0 0 {name=p7 lab=q}
N 0 -800 2560 -800 {}
N 0 100 2560 100 {}
N 0 -420 400 -420 {}
N 160 -420 160 -640 {}
N 160 -640 200 -640 {}
N 0 -280 400 -280 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -640 0 0 {name=MG3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 240 -670 240 -800 {}
N 240 -640 340 -640 {}
N 340 -640 340 -800 {}
N 240 -610 240 -540 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -640 0 0 {name=MG4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 -670 440 -800 {}
N 440 -640 540 -640 {}
N 540 -640 540 -800 {}
N 400 -640 380 -640 {}
C {lab_pin.sym} 380 -640 0 0 {name=l1 lab=en}
N 440 -610 440 -450 {}
N 240 -540 440 -540 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -420 0 0 {name=MG1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 -420 540 -420 {}
N 540 -420 540 100 {}
N 440 -390 440 -310 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -280 0 0 {name=MG2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 -280 540 -280 {}
N 440 -250 440 100 {}
T {clock NAND, L 0.5 limits the
crowbar current on 2 ns edges,
MG4 holds clkn high and MG2
stops the clock while en is low} 20 -220 0 0 0.25 0.25 {}
N 440 -540 600 -540 {}
C {capa.sym} 600 -510 0 0 {name=CW1 value=1f m=1}
C {lab_pin.sym} 600 -480 0 0 {name=l2 lab=vss}
N 600 -540 700 -540 {}
N 700 -640 700 -440 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -640 0 0 {name=MG6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 740 -670 740 -800 {}
N 740 -640 840 -640 {}
N 840 -640 840 -800 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -440 0 0 {name=MG5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 -410 740 100 {}
N 740 -440 840 -440 {}
N 840 -440 840 100 {}
N 740 -610 740 -470 {}
N 740 -540 900 -540 {}
C {capa.sym} 900 -510 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 900 -480 0 0 {name=l3 lab=vss}
N 900 -540 960 -540 {}
C {lab_pin.sym} 960 -540 0 1 {name=l4 lab=clkg}
T {drives the tail and
precharge gates,
about 10 fF} 860 -220 0 0 0.25 0.25 {}
N 1100 -640 1100 -440 {}
N 1060 -540 1100 -540 {}
C {lab_pin.sym} 1060 -540 0 0 {name=l5 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -640 0 0 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1140 -670 1140 -800 {}
N 1140 -640 1240 -640 {}
N 1240 -640 1240 -800 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -440 0 0 {name=MB6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 -410 1140 100 {}
N 1140 -440 1240 -440 {}
N 1240 -440 1240 100 {}
N 1140 -610 1140 -470 {}
N 1140 -540 1300 -540 {}
C {lab_pin.sym} 1300 -540 0 1 {name=l6 lab=enb}
T {minimum} 1160 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -640 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1440 -670 1440 -800 {}
N 1440 -640 1540 -640 {}
N 1540 -640 1540 -800 {}
N 1400 -640 1380 -640 {}
C {lab_pin.sym} 1380 -640 0 0 {name=l7 lab=clkg}
N 1440 -610 1440 -370 {}
N 1440 -370 1840 -370 {}
C {capa.sym} 1540 -400 2 0 {name=CW4 value=2f m=1}
C {lab_pin.sym} 1540 -430 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -640 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1660 -670 1660 -800 {}
N 1660 -640 1740 -640 {}
N 1740 -640 1740 -800 {}
N 1620 -640 1600 -640 {}
C {lab_pin.sym} 1600 -640 0 0 {name=l9 lab=clkg}
N 1660 -610 1660 -480 {}
N 1660 -480 1840 -480 {}
C {lab_wire.sym} 1830 -480 0 0 {name=l11 lab=la}
C {capa.sym} 1760 -510 2 0 {name=CW6 value=2f m=1}
C {lab_pin.sym} 1760 -540 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -640 0 1 {name=M5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1840 -670 1840 -800 {}
N 1840 -640 1740 -640 {}
N 1840 -610 1840 -470 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -440 0 1 {name=M3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1840 -440 1740 -440 {}
C {lab_pin.sym} 1740 -440 0 0 {name=l12 lab=vss}
N 1840 -410 1840 -330 {}
N 1880 -640 1880 -440 {}
N 1880 -520 2160 -520 {}
N 2120 -500 1840 -500 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -300 0 0 {name=M1[2:0] L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1840 -300 1940 -300 {}
C {lab_pin.sym} 1940 -300 0 1 {name=l13 lab=vss}
N 1380 -300 1800 -300 {}
N 1840 -270 1840 -200 {}
T {M7 to M10 minimum, they precharge
while clkg is low, so no decision
is remembered} 1400 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -640 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2160 -670 2160 -800 {}
N 2160 -640 2260 -640 {}
N 2160 -610 2160 -470 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -440 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 -440 2260 -440 {}
C {lab_pin.sym} 2260 -440 0 1 {name=l15 lab=vss}
N 2160 -410 2160 -330 {}
N 2120 -640 2120 -440 {}
C {capa.sym} 2240 -510 2 1 {name=CW7 value=2f m=1}
C {lab_pin.sym} 2240 -540 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -300 0 1 {name=M2[2:0] L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 -300 2060 -300 {}
C {lab_pin.sym} 2060 -300 0 0 {name=l17 lab=vss}
N 2200 -300 2620 -300 {}
N 2160 -270 2160 -200 {}
T {M5, M6 1 / 0.5 and M3, M4 2 / 0.5,
sized for matching, since their
mismatch adds to the offset} 2200 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -640 0 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2340 -670 2340 -800 {}
N 2340 -640 2260 -640 {}
N 2260 -640 2260 -800 {}
N 2380 -640 2400 -640 {}
C {lab_pin.sym} 2400 -640 0 1 {name=l18 lab=clkg}
N 2340 -610 2340 -480 {}
N 2340 -480 2160 -480 {}
C {lab_wire.sym} 2170 -480 0 1 {name=l14 lab=lb}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -640 0 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2560 -670 2560 -800 {}
N 2560 -640 2460 -640 {}
N 2460 -640 2460 -800 {}
N 2600 -640 2620 -640 {}
C {lab_pin.sym} 2620 -640 0 1 {name=l19 lab=clkg}
N 2560 -610 2560 -370 {}
N 2560 -370 2160 -370 {}
C {capa.sym} 2460 -400 2 1 {name=CW5 value=2f m=1}
C {lab_pin.sym} 2460 -430 0 1 {name=l20 lab=vss}
N 1840 -200 2160 -200 {}
C {capa.sym} 1880 -170 0 1 {name=CW3 value=1f m=1}
N 1880 -140 1880 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -140 0 0 {name=M0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 -170 2000 -200 {}
N 2000 -110 2000 100 {}
N 2000 -140 2100 -140 {}
N 2100 -140 2100 100 {}
N 1960 -140 1940 -140 {}
C {lab_pin.sym} 1940 -140 0 0 {name=l21 lab=clkg}
T {M0 is a switch only,
the pair sets the current} 1640 -100 0 0 0.25 0.25 {}
T {M1, M2: 3 x W 2 / L 0.5 units
a side, offset sigma about 4 mV} 2120 -120 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 0 1060 0 0 {name=l23 lab=vss}
N 0 300 2080 300 {}
N 0 1060 2080 1060 {}
N 160 580 220 580 {}
C {lab_pin.sym} 160 580 0 0 {name=l24 lab=lb}
N 220 440 220 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 440 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 260 410 260 300 {}
N 260 440 360 440 {}
N 360 440 360 300 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 640 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 670 260 1060 {}
N 260 640 360 640 {}
N 360 640 360 1060 {}
N 260 470 260 610 {}
N 260 580 420 580 {}
C {capa.sym} 420 610 0 0 {name=CW9 value=1f m=1}
N 420 640 420 1060 {}
N 420 580 480 580 {}
C {lab_pin.sym} 480 580 0 1 {name=l25 lab=sb}
N 560 580 620 580 {}
C {lab_pin.sym} 560 580 0 0 {name=l26 lab=la}
N 620 440 620 640 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=MB1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 660 410 660 300 {}
N 660 440 760 440 {}
N 760 440 760 300 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 640 0 0 {name=MB2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 670 660 1060 {}
N 660 640 760 640 {}
N 760 640 760 1060 {}
N 660 470 660 610 {}
N 660 580 820 580 {}
C {capa.sym} 820 610 0 0 {name=CW8 value=1f m=1}
N 820 640 820 1060 {}
N 820 580 880 580 {}
N 880 440 880 900 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=MS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 960 440 880 440 {}
N 1000 410 1000 300 {}
N 1000 440 1100 440 {}
N 1100 300 1100 540 {}
N 1000 470 1000 510 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 540 0 0 {name=MS2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 960 540 930 540 {}
C {lab_pin.sym} 930 540 0 0 {name=l27 lab=q}
N 1000 540 1100 540 {}
N 1000 570 1000 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 900 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 900 880 900 {}
N 1000 930 1000 1060 {}
N 1000 900 1100 900 {}
N 1100 900 1100 1060 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 900 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 900 1140 900 {}
C {lab_pin.sym} 1140 900 0 0 {name=l28 lab=q}
N 1200 930 1200 1060 {}
N 1200 900 1300 900 {}
N 1300 900 1300 1060 {}
N 1100 800 1200 800 {}
C {capa.sym} 1100 830 0 0 {name=CW10 value=1f m=1}
N 1100 860 1100 900 {}
N 1200 800 1200 870 {}
N 1200 800 1400 800 {}
N 1000 800 1100 800 {}
N 1400 640 1400 900 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 1 {name=MS5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1480 410 1480 300 {}
N 1480 440 1380 440 {}
N 1380 300 1380 540 {}
N 1520 440 1550 440 {}
C {lab_pin.sym} 1550 440 0 1 {name=l29 lab=enb}
N 1480 470 1480 510 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 540 0 1 {name=MS6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1480 540 1380 540 {}
N 1520 540 1550 540 {}
C {lab_pin.sym} 1550 540 0 1 {name=l30 lab=sb}
N 1480 570 1480 610 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 640 0 0 {name=MS7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1440 640 1400 640 {}
N 1480 640 1580 640 {}
C {lab_pin.sym} 1580 640 0 1 {name=l31 lab=vdd}
N 1480 670 1480 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 900 0 0 {name=MS9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1440 900 1400 900 {}
N 1480 930 1480 1060 {}
N 1480 900 1580 900 {}
N 1580 900 1580 1060 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 900 0 1 {name=MS8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 900 1580 900 {}
N 1740 900 1770 900 {}
C {lab_pin.sym} 1770 900 0 1 {name=l32 lab=sb}
N 1700 930 1700 1060 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 900 0 1 {name=MS10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 900 1840 900 {}
N 1840 900 1840 1060 {}
N 1980 900 2010 900 {}
C {lab_pin.sym} 2010 900 0 1 {name=l33 lab=enb}
N 1940 930 1940 1060 {}
N 1480 760 1700 760 {}
N 1700 760 1700 870 {}
N 1700 760 1940 760 {}
N 1940 760 1940 870 {}
N 1940 760 2060 760 {}
C {capa.sym} 2060 790 0 0 {name=CW11 value=5f m=1}
N 2060 820 2060 1060 {}
N 2060 760 2160 760 {}
T {MB1 to MB4 minimum.
Each of la and lb
drives one inverter,
so both carry the
same load whatever
q holds.} 440 760 0 0 0.25 0.25 {}
T {qb = NOR(sa, q) and q = NOR(sb, qb, enb).
The series PMOS are doubled to W 0.84,
the NMOS are minimum. MS10 clears q
while en is low.} 2260 580 0 0 0.25 0.25 {}
T {CW11: 5 fF, the route to
the correlator input} 2260 760 0 0 0.25 0.25 {}
