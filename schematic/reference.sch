v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -1260 3560 -1260 {}
L 4 3560 -1260 3560 1900 {}
L 4 3560 1900 -100 1900 {}
L 4 -100 1900 -100 -1260 {}
T {reference: beta multiplier with cascodes, start-up, bias outputs, vcm, vgate driver and ready} 0 -1220 0 0 0.5 0.5 {}
T {Every current is a repeated unit of the PMOS mirror on p1 (W 4 / L 2, 0.5 uA) or of the NMOS mirror on n1 (W 4 / L 1). The core sits on top,
the outputs, the detector replica that sets vcm and the vgate driver in the middle, and the headroom replica and the ready logic below.
p1, n1, nc, en, enb, cur, vcm, vgate, vok and hbad join the rows by their labels. CW1 to CW14 are estimated wire loads.} 0 -1170 0 0 0.25 0.25 {}
C {iopin.sym} 0 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -200 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -630 0 1 {name=p3 lab=en}
N 0 -1000 2300 -1000 {}
N 2300 -1000 2500 -1000 {}
N 0 -200 2300 -200 {}
N 0 -630 160 -630 {}
N 160 -720 160 -540 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -720 0 0 {name=ME1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 -750 200 -1000 {}
N 200 -720 300 -720 {}
N 300 -720 300 -1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -540 0 0 {name=ME2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 -510 200 -200 {}
N 200 -540 300 -540 {}
N 300 -540 300 -200 {}
N 200 -690 200 -570 {}
N 200 -630 340 -630 {}
C {lab_pin.sym} 340 -630 0 1 {name=l1 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 520 -860 0 0 {name=MSU1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 -890 540 -1000 {}
N 500 -860 480 -860 {}
C {lab_pin.sym} 480 -860 0 0 {name=l2 lab=enb}
N 540 -860 640 -860 {}
N 640 -860 640 -1000 {}
N 540 -830 540 -750 {}
C {lab_wire.sym} 540 -790 0 0 {name=l3 lab=su}
C {sky130_fd_pr/pfet_01v8.sym} 520 -720 0 0 {name=MSU2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 -720 480 -720 {}
C {lab_pin.sym} 480 -720 0 0 {name=l4 lab=vcm}
N 540 -720 640 -720 {}
C {lab_pin.sym} 640 -720 0 1 {name=l5 lab=vdd}
N 540 -690 540 -560 {}
N 540 -560 540 -430 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -400 0 0 {name=MSD L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 -370 540 -200 {}
N 500 -400 480 -400 {}
C {lab_pin.sym} 480 -400 0 0 {name=l6 lab=n1}
N 540 -400 640 -400 {}
N 640 -400 640 -200 {}
N 540 -560 1020 -560 {}
C {lab_wire.sym} 980 -560 0 0 {name=l7 lab=cur}
C {capa.sym} 620 -530 0 0 {name=CW3 value=1f m=1}
C {lab_pin.sym} 620 -500 0 0 {name=l8 lab=vss}
N 720 -560 720 -400 {}
N 720 -400 760 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -400 0 0 {name=MST L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 -370 800 -200 {}
N 800 -400 900 -400 {}
N 900 -400 900 -200 {}
N 800 -430 800 -480 {}
C {lab_pin.sym} 800 -480 0 0 {name=l9 lab=p1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MX3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -430 1020 -560 {}
N 980 -400 960 -400 {}
C {lab_pin.sym} 960 -400 0 0 {name=l10 lab=enb}
N 1020 -370 1020 -200 {}
N 1020 -400 1120 -400 {}
N 1120 -400 1120 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -860 0 0 {name=MX1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1240 -890 1240 -1000 {}
N 1200 -860 1180 -860 {}
C {lab_pin.sym} 1180 -860 0 0 {name=l11 lab=en}
N 1240 -860 1340 -860 {}
N 1340 -860 1340 -1000 {}
N 1240 -830 1240 -780 {}
C {lab_pin.sym} 1240 -780 0 0 {name=l12 lab=p1}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -400 0 0 {name=MX2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 -370 1240 -200 {}
N 1200 -400 1180 -400 {}
C {lab_pin.sym} 1180 -400 0 0 {name=l13 lab=enb}
N 1240 -400 1340 -400 {}
N 1340 -400 1340 -200 {}
N 1240 -430 1240 -480 {}
C {lab_pin.sym} 1240 -480 0 0 {name=l14 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -860 0 1 {name=MP1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1500 -890 1500 -1000 {}
N 1500 -860 1400 -860 {}
N 1400 -860 1400 -1000 {}
N 1500 -830 1500 -650 {}
C {lab_wire.sym} 1500 -760 0 0 {name=l15 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -620 0 1 {name=MNC1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1540 -620 1570 -620 {}
C {lab_pin.sym} 1570 -620 0 1 {name=l16 lab=nc}
N 1500 -620 1400 -620 {}
N 1400 -620 1400 -200 {}
N 1500 -590 1500 -430 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -400 0 1 {name=MN1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1500 -370 1500 -200 {}
N 1500 -400 1400 -400 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -860 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1800 -890 1800 -1000 {}
N 1800 -860 1900 -860 {}
N 1900 -860 1900 -1000 {}
N 1540 -860 1760 -860 {}
N 1700 -860 1700 -780 {}
N 1700 -780 1800 -780 {}
N 1800 -830 1800 -650 {}
C {lab_wire.sym} 1800 -700 0 1 {name=l17 lab=p1}
C {capa.sym} 1750 -750 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 1750 -720 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -620 0 0 {name=MNC2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1760 -620 1730 -620 {}
C {lab_pin.sym} 1730 -620 0 0 {name=l19 lab=nc}
N 1800 -620 1900 -620 {}
N 1900 -620 1900 -200 {}
N 1800 -590 1800 -430 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -400 0 0 {name=MN2[3:0] L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1800 -400 1900 -400 {}
N 1540 -400 1760 -400 {}
N 1640 -400 1640 -720 {}
N 1640 -720 1500 -720 {}
C {capa.sym} 1570 -690 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} 1570 -660 0 0 {name=l20 lab=vss}
N 1800 -370 1800 -330 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=RC W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
N 1800 -270 1800 -200 {}
N 1780 -300 1740 -300 {}
C {lab_pin.sym} 1740 -300 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -860 0 0 {name=MPB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2100 -890 2100 -1000 {}
N 2060 -860 2040 -860 {}
C {lab_pin.sym} 2040 -860 0 0 {name=l22 lab=p1}
N 2100 -860 2200 -860 {}
N 2200 -860 2200 -1000 {}
N 2100 -830 2100 -430 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -400 0 0 {name=MNB L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2060 -400 2060 -480 {}
N 2060 -480 2100 -480 {}
N 2100 -370 2100 -200 {}
N 2100 -400 2200 -400 {}
N 2200 -400 2200 -200 {}
N 2100 -620 2260 -620 {}
C {lab_pin.sym} 2260 -620 0 1 {name=l23 lab=nc}
C {capa.sym} 2160 -590 0 0 {name=CW12 value=2f m=1}
C {lab_pin.sym} 2160 -560 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 0 800 0 0 {name=l26 lab=vss}
N 0 0 2760 0 {}
N 0 800 2760 800 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 140 0 0 {name=MD[1:0] L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 110 200 0 {}
N 160 140 140 140 {}
C {lab_pin.sym} 140 140 0 0 {name=l27 lab=p1}
N 200 140 300 140 {}
N 300 140 300 0 {}
N 200 170 200 320 {}
C {iopin.sym} 200 320 1 0 {name=p4 lab=ibias_det}
C {sky130_fd_pr/pfet_01v8.sym} 420 140 0 0 {name=MO[1:0] L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 110 440 0 {}
N 400 140 380 140 {}
C {lab_pin.sym} 380 140 0 0 {name=l28 lab=p1}
N 440 140 540 140 {}
N 540 140 540 0 {}
N 440 170 440 320 {}
C {iopin.sym} 440 320 1 0 {name=p5 lab=ibias_ota}
C {iopin.sym} 560 230 0 1 {name=p6 lab=vcm}
N 560 230 620 230 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 260 0 0 {name=CV1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 620 290 620 800 {}
N 620 230 800 230 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 140 0 0 {name=MR1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 110 800 0 {}
N 760 140 740 140 {}
C {lab_pin.sym} 740 140 0 0 {name=l29 lab=p1}
N 800 140 900 140 {}
N 900 140 900 0 {}
N 800 170 800 310 {}
C {capa.sym} 830 230 3 0 {name=CW4 value=3f m=1}
C {lab_pin.sym} 860 230 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 340 0 0 {name=MR2 L=1.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 760 340 760 260 {}
N 760 260 800 260 {}
N 800 340 900 340 {}
N 900 340 900 400 {}
N 900 400 800 400 {}
N 800 370 800 400 {}
C {lab_wire.sym} 870 400 0 0 {name=l31 lab=s0}
C {sky130_fd_pr/res_high_po.sym} 800 480 0 0 {name=RR[1:6] W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 450 0 0 {name=l32 lab=s0,s[1:5]}
C {lab_pin.sym} 800 510 0 0 {name=l33 lab=s[1:5],vss}
N 780 480 700 480 {}
C {lab_pin.sym} 700 480 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 140 0 1 {name=MQ1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 110 1060 0 {}
N 1060 140 960 140 {}
N 960 140 960 0 {}
N 1300 230 1100 230 {}
N 1100 230 1100 140 {}
N 1060 170 1060 390 {}
N 1060 300 1000 300 {}
C {lab_pin.sym} 1000 300 0 0 {name=l35 lab=vok}
C {sky130_fd_pr/nfet_01v8.sym} 1080 420 0 1 {name=MQ2 L=1 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 420 1130 420 {}
C {lab_pin.sym} 1130 420 0 1 {name=l36 lab=n1}
N 1060 450 1060 800 {}
N 1060 420 960 420 {}
N 960 420 960 800 {}
C {capa.sym} 1200 260 0 0 {name=CW7 value=1f m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 140 0 1 {name=MA3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1300 110 1300 0 {}
N 1300 140 1200 140 {}
N 1200 140 1200 0 {}
N 1300 170 1300 390 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 140 0 0 {name=MA4 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1600 110 1600 0 {}
N 1600 140 1700 140 {}
N 1700 140 1700 0 {}
N 1340 140 1560 140 {}
N 1400 140 1400 230 {}
N 1400 230 1300 230 {}
N 1600 170 1600 390 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 420 0 0 {name=MA1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1260 420 1240 420 {}
C {lab_pin.sym} 1240 420 0 0 {name=l38 lab=vgate}
N 1300 420 1380 420 {}
C {lab_pin.sym} 1380 420 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 420 0 1 {name=MA2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1640 420 1660 420 {}
C {lab_pin.sym} 1660 420 0 1 {name=l40 lab=vcm}
N 1600 420 1520 420 {}
C {lab_pin.sym} 1520 420 0 0 {name=l41 lab=vss}
N 1300 450 1300 520 {}
N 1600 450 1600 520 {}
N 1300 520 1600 520 {}
C {sky130_fd_pr/nfet_01v8.sym} 1430 600 0 0 {name=MA0[1:0] L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1450 570 1450 520 {}
N 1410 600 1390 600 {}
C {lab_pin.sym} 1390 600 0 0 {name=l42 lab=n1}
N 1450 630 1450 800 {}
N 1450 600 1550 600 {}
N 1550 600 1550 800 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 140 0 0 {name=MX4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 110 1820 0 {}
N 1780 140 1760 140 {}
C {lab_pin.sym} 1760 140 0 0 {name=l43 lab=en}
N 1820 140 1920 140 {}
N 1920 140 1920 0 {}
N 1820 170 1820 340 {}
N 1600 340 2200 340 {}
C {capa.sym} 1740 370 0 0 {name=CW5 value=2f m=1}
C {lab_pin.sym} 1740 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 140 0 0 {name=MF3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2060 110 2060 0 {}
N 2060 140 2160 140 {}
N 2160 140 2160 0 {}
N 2020 140 2020 200 {}
N 2020 200 2060 200 {}
N 2060 170 2060 260 {}
N 2060 230 1990 230 {}
C {capa.sym} 1990 260 0 0 {name=CW6 value=1f m=1}
C {sky130_fd_pr/res_high_po.sym} 2060 290 0 0 {name=RG W=0.35 L=397 model=res_high_po spiceprefix=X mult=1}
N 2060 320 2060 340 {}
N 2040 290 1960 290 {}
C {lab_pin.sym} 1960 290 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 140 0 0 {name=MF1 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2300 110 2300 0 {}
N 2300 140 2400 140 {}
N 2400 140 2400 0 {}
N 2200 340 2200 140 {}
N 2200 140 2260 140 {}
N 2300 170 2300 390 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 420 0 0 {name=MF2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2260 420 2240 420 {}
C {lab_pin.sym} 2240 420 0 0 {name=l47 lab=n1}
N 2300 450 2300 800 {}
N 2300 420 2400 420 {}
N 2400 420 2400 800 {}
N 2300 280 2760 280 {}
C {iopin.sym} 2760 280 0 0 {name=p7 lab=vgate}
C {sky130_fd_pr/nfet_01v8.sym} 2500 420 0 0 {name=MX5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 390 2520 280 {}
N 2480 420 2460 420 {}
C {lab_pin.sym} 2460 420 0 0 {name=l48 lab=enb}
N 2520 450 2520 800 {}
N 2520 420 2620 420 {}
N 2620 420 2620 800 {}
C {capa.sym} 2640 310 0 0 {name=CW8 value=5f m=1}
C {lab_pin.sym} 2640 340 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 0 1000 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 0 1800 0 0 {name=l51 lab=vss}
N 0 1000 3440 1000 {}
N 0 1800 3440 1800 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 1140 0 0 {name=MH1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 1110 200 1000 {}
N 200 1140 300 1140 {}
N 300 1140 300 1000 {}
N 160 1140 160 1220 {}
N 160 1220 200 1220 {}
N 200 1170 200 1220 {}
N 200 1220 400 1220 {}
C {lab_wire.sym} 390 1220 0 0 {name=l52 lab=h}
N 400 1220 400 1140 {}
N 400 1140 460 1140 {}
C {capa.sym} 330 1250 0 0 {name=CW13 value=1f m=1}
C {lab_pin.sym} 330 1280 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1320 0 0 {name=RH[1:6] W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1290 0 0 {name=l54 lab=h,hr[1:5]}
C {lab_pin.sym} 200 1350 0 0 {name=l55 lab=hr[1:5],hm}
N 180 1320 100 1320 {}
C {lab_pin.sym} 100 1320 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 1500 0 0 {name=MHC L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 1470 200 1420 {}
C {lab_pin.sym} 200 1420 0 0 {name=l57 lab=hm}
N 160 1500 140 1500 {}
C {lab_pin.sym} 140 1500 0 0 {name=l58 lab=nc}
N 200 1500 300 1500 {}
N 300 1500 300 1800 {}
N 200 1530 200 1590 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 1620 0 0 {name=MHN L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 1620 140 1620 {}
C {lab_pin.sym} 140 1620 0 0 {name=l59 lab=n1}
N 200 1650 200 1800 {}
N 200 1620 300 1620 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1140 0 0 {name=MH2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 1110 500 1000 {}
N 500 1140 600 1140 {}
N 600 1140 600 1000 {}
N 500 1170 500 1590 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1620 0 0 {name=MH3 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 460 1620 440 1620 {}
C {lab_pin.sym} 440 1620 0 0 {name=l60 lab=n1}
N 500 1650 500 1800 {}
N 500 1620 600 1620 {}
N 600 1620 600 1800 {}
N 500 1400 960 1400 {}
C {lab_wire.sym} 900 1400 0 0 {name=l61 lab=hok}
C {capa.sym} 620 1430 0 0 {name=CW14 value=1f m=1}
C {lab_pin.sym} 620 1460 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1620 0 0 {name=MX7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 1590 740 1400 {}
N 700 1620 680 1620 {}
C {lab_pin.sym} 680 1620 0 0 {name=l63 lab=enb}
N 740 1650 740 1800 {}
N 740 1620 840 1620 {}
N 840 1620 840 1800 {}
N 960 1300 960 1500 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1300 0 0 {name=MQ15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1000 1270 1000 1000 {}
N 1000 1300 1100 1300 {}
N 1100 1300 1100 1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1500 0 0 {name=MQ16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 1530 1000 1800 {}
N 1000 1500 1100 1500 {}
N 1100 1500 1100 1800 {}
N 1000 1330 1000 1470 {}
N 1000 1400 1160 1400 {}
C {lab_pin.sym} 1160 1400 0 1 {name=l64 lab=hbad}
N 1300 1400 1500 1400 {}
C {lab_pin.sym} 1300 1400 0 0 {name=l65 lab=vok}
C {capa.sym} 1340 1430 0 0 {name=CW9 value=1f m=1}
C {lab_pin.sym} 1340 1460 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1620 0 0 {name=MX6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1400 1590 1400 1400 {}
N 1360 1620 1340 1620 {}
C {lab_pin.sym} 1340 1620 0 0 {name=l67 lab=enb}
N 1400 1650 1400 1800 {}
N 1400 1620 1480 1620 {}
N 1480 1620 1480 1800 {}
N 1500 1300 1500 1500 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1300 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1540 1270 1540 1000 {}
N 1540 1300 1640 1300 {}
N 1640 1300 1640 1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1500 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1540 1530 1540 1800 {}
N 1540 1500 1640 1500 {}
N 1640 1500 1640 1800 {}
N 1540 1330 1540 1470 {}
N 1540 1400 1700 1400 {}
C {capa.sym} 1600 1430 0 0 {name=CW10 value=1f m=1}
C {lab_pin.sym} 1600 1460 0 0 {name=l68 lab=vss}
N 1700 1400 1700 1300 {}
N 1700 1300 1860 1300 {}
N 1700 1400 1700 1650 {}
N 1700 1650 1860 1650 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1100 0 1 {name=MQ5 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1900 1070 1900 1000 {}
N 1940 1100 1970 1100 {}
C {lab_pin.sym} 1970 1100 0 1 {name=l69 lab=enb}
N 1900 1100 1800 1100 {}
N 1800 1000 1800 1200 {}
N 1900 1130 1900 1170 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 1 {name=MQ6 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1940 1200 1970 1200 {}
C {lab_pin.sym} 1970 1200 0 1 {name=l70 lab=cur}
N 1900 1200 1800 1200 {}
N 1900 1230 1900 1270 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1300 0 0 {name=MQ7 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1900 1300 2000 1300 {}
C {lab_pin.sym} 2000 1300 0 1 {name=l71 lab=vdd}
N 1900 1330 1900 1370 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1400 0 1 {name=MQ17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1940 1400 1970 1400 {}
C {lab_pin.sym} 1970 1400 0 1 {name=l72 lab=hbad}
N 1900 1400 1800 1400 {}
C {lab_pin.sym} 1800 1400 0 0 {name=l73 lab=vdd}
N 1900 1430 1900 1620 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1650 0 0 {name=MQ10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1900 1680 1900 1800 {}
N 1900 1650 2000 1650 {}
N 2000 1650 2000 1800 {}
N 1900 1540 2860 1540 {}
C {lab_wire.sym} 2780 1540 0 0 {name=l74 lab=r0}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1650 0 0 {name=MQ8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 1620 2140 1540 {}
N 2100 1650 2080 1650 {}
C {lab_pin.sym} 2080 1650 0 0 {name=l75 lab=enb}
N 2140 1680 2140 1800 {}
N 2140 1650 2240 1650 {}
N 2240 1650 2240 1800 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1650 0 0 {name=MQ9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2380 1620 2380 1540 {}
N 2340 1650 2320 1650 {}
C {lab_pin.sym} 2320 1650 0 0 {name=l76 lab=cur}
N 2380 1680 2380 1800 {}
N 2380 1650 2480 1650 {}
N 2480 1650 2480 1800 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1650 0 0 {name=MQ18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 1620 2620 1540 {}
N 2580 1650 2560 1650 {}
C {lab_pin.sym} 2560 1650 0 0 {name=l77 lab=hbad}
N 2620 1680 2620 1800 {}
N 2620 1650 2720 1650 {}
N 2720 1650 2720 1800 {}
N 2800 1540 2800 1570 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1600 0 0 {name=CQ1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2800 1630 2800 1800 {}
N 2860 1540 2860 1400 {}
N 2860 1400 2900 1400 {}
N 2900 1300 2900 1500 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1300 0 0 {name=MQ11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2940 1270 2940 1000 {}
N 2940 1300 3040 1300 {}
N 3040 1300 3040 1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1500 0 0 {name=MQ12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2940 1530 2940 1800 {}
N 2940 1500 3040 1500 {}
N 3040 1500 3040 1800 {}
N 2940 1330 2940 1470 {}
N 2940 1400 3140 1400 {}
N 3140 1300 3140 1500 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 1300 0 0 {name=MQ13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3180 1270 3180 1000 {}
N 3180 1300 3280 1300 {}
N 3280 1300 3280 1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 1500 0 0 {name=MQ14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3180 1530 3180 1800 {}
N 3180 1500 3280 1500 {}
N 3280 1500 3280 1800 {}
N 3180 1330 3180 1470 {}
N 3180 1400 3440 1400 {}
C {capa.sym} 3360 1430 0 0 {name=CW11 value=5f m=1}
N 3360 1460 3360 1800 {}
C {iopin.sym} 3440 1400 0 0 {name=p8 lab=ready}
T {enable, minimum} 20 -470 0 0 0.25 0.25 {}
T {MSU1 minimum. MSU2 (L 20) is strong while vcm
is low and draws under 0.1 uA once the core runs.
MST (L 8) kicks p1 low while the core is off, and
its long channel keeps the kick small. MSD, a
mirror unit, holds cur low once the core runs.
MX1 to MX3 turn the mirrors and the start-up
off while en is low.} 680 -960 0 0 0.25 0.25 {}
T {MP1, MP2 W 4 / L 2 near weak inversion for headroom
at 1.62 V. MN2[3:0] is four units against MN1 (K = 4),
and RC, one 95 um res_high_po unit, sets 0.5 uA.
MNC1 and MNC2 hold both drains at one level, because
drain-induced barrier lowering of the L = 1 units
otherwise moved the current by 11% per volt of supply
(ff, 85 C), and ready could not tell a settled core
from a rising supply. MPB (0.5 uA) and MNB (L 8,
strong inversion) put nc a Vov above n1.} 2560 -960 0 0 0.25 0.25 {}
T {MD[1:0], MO[1:0]: two mirror units each, 1 uA
into an NMOS diode in det_pair and in the OTA} 100 560 0 0 0.25 0.25 {}
T {MR2 replicates the detector at
its current density (W 40 at 5 uA
scaled to 0.5 uA) on six core
resistor units (RR), so vcm sits
about 0.3 V above a detector Vgs.
CV1 (1 pF) slows vcm to about 2 us,
so the start-up kick never
reaches vgate.} 660 580 0 0 0.25 0.25 {}
T {MQ1 copies the vgate side current and
MQ2 (2.6 / 1) sinks a third of the tail,
so vok rises once vgate is within about
25 mV of vcm.} 1090 640 0 0 0.25 0.25 {}
T {MA1, MA2 2 / 1 pair, MA3, MA4
mirror load, MA0[1:0] two tail units} 1600 640 0 0 0.25 0.25 {}
T {MF1 (6 / 0.5) puts about 0.1 mA into Cdec at 1.62 V, and MF2, a mirror unit,
biases it. MF3 (25 to 40 nA) and RG (0.4 Mohm) load gp with about 1.6 Mohm,
which keeps the gp pole well above the loop crossover with 100 pF. RG also
stops gp 0.5 to 0.9 V below its quiescent level, so the slew current stays
within 0.1 to 0.23 mA. MX4 turns the output stage off and MX5 (L 0.5)
discharges Cdec while en is low. CW8 is the route to the pad. RG is res_high_po,
because res_xhigh_po's model can settle at a false operating point of hundreds of volts.} 2840 60 0 0 0.25 0.25 {}
T {Headroom replica: MH1 as MP2, RH[1:6]
six core units (six times the core's
resistor drop), MHC as MNC1 and MHN as
MN1. MH2 copies its current against MH3
(3 / 1, three quarters of a unit), so hok
falls when the stack runs out of headroom.
MX7 keeps hok low while en is low.} 640 1170 0 0 0.25 0.25 {}
T {ready is high once en is high, the core runs (cur low),
the vgate amplifier is out of slew (vok) and the stack has
headroom (hok). MQ5 to MQ7 (L 8) charge CQ1 (1 pF) slowly,
which holds ready off for 1 to 3 us and filters the start-up
races. MQ8 pulls r0 down at once when en falls, MX6 keeps
vok off mid-rail, and MQ13 (W 0.84) drives the correlator
reset through CW11. The other gates are minimum.} 2080 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -860 0 0 {name=ML L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2420 -890 2420 -1000 {}
N 2380 -860 2360 -860 {}
C {lab_pin.sym} 2360 -860 0 0 {name=l78 lab=p1}
N 2420 -860 2480 -860 {}
N 2480 -860 2480 -1000 {}
N 2420 -830 2420 -700 {}
C {iopin.sym} 2420 -700 1 0 {name=p9 lab=ibias_fb}
T {ML: one mirror unit, 0.5 uA
into the limiter and fall-sink
bias of fbnet} 2440 -780 0 0 0.25 0.25 {}
