v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 600 -1000 4100 -1000 {}
L 4 4100 -1000 4100 1500 {}
L 4 4100 1500 600 1500 {}
L 4 600 1500 600 -1000 {}
T {ota: folded-cascode OTA with resistive-divider CMFB} 700 -940 0 0 0.7 0.7 {}
T {The PMOS pair folds into NMOS cascodes, each drain into the opposite output's branch. The divider midpoint cmsense
steers the PMOS loads through the error amplifier. The bias generator below feeds the core through pbt, pbl, vbn, vcn and vcp.} 700 -860 0 0 0.35 0.35 {}
C {iopin.sym} 700 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} 700 360 0 1 {name=p2 lab=vss}
C {iopin.sym} 1380 -300 0 1 {name=p3 lab=inp}
C {iopin.sym} 1820 -300 0 0 {name=p4 lab=inn}
C {iopin.sym} 2460 -380 3 0 {name=p5 lab=outp}
C {iopin.sym} 760 -320 0 1 {name=p6 lab=outn}
C {iopin.sym} 3730 50 3 0 {name=p7 lab=vcm}
C {iopin.sym} 1000 1000 3 0 {name=p8 lab=ibias}
N 700 -700 4000 -700 {}
N 700 360 4000 360 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -600 0 0 {name=Mtail[13:0] L=8 W=24 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {14 x 1 uA units, moderate inversion,
0.24 V to spare at 1.62 V, -40 C} 1700 -660 0 0 0.25 0.25 {}
N 1600 -630 1600 -700 {}
N 1600 -600 1640 -600 {}
N 1640 -600 1640 -700 {}
N 1560 -600 1520 -600 {}
C {lab_pin.sym} 1520 -600 0 0 {name=l1 lab=pbt}
N 1600 -570 1600 -380 {}
N 1500 -380 1700 -380 {}
C {lab_wire.sym} 1560 -380 0 0 {name=l2 lab=tail}
N 1500 -380 1500 -330 {}
N 1700 -380 1700 -330 {}
N 1600 -380 1600 -300 {}
N 1500 -300 1700 -300 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -300 0 0 {name=Min_p L=0.5 W=680 nf=20 mult=1 ad=98.6 as=108.46 pd=685.8 ps=754.38 nrd=0.000426471 nrs=0.000426471 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {7 uA at gm/ID 18.5, as weak as C_in
allows, 340 um2 for 0.45 mV} 1420 -400 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -300 0 1 {name=Min_n L=0.5 W=680 nf=20 mult=1 ad=98.6 as=108.46 pd=685.8 ps=754.38 nrd=0.000426471 nrs=0.000426471 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to Min_p} 1780 -400 0 0 0.25 0.25 {}
N 1380 -300 1460 -300 {}
N 1740 -300 1820 -300 {}
N 1500 -270 1500 -110 {}
N 1500 -110 1100 -110 {}
C {lab_wire.sym} 1300 -110 0 0 {name=l3 lab=foldn}
N 1700 -270 1700 -110 {}
N 1700 -110 2100 -110 {}
C {lab_wire.sym} 1960 -110 0 0 {name=l4 lab=foldp}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -600 0 1 {name=Mload_n[4:0] L=16 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {5 x 0.5 uA units,
matched to Mload_p} 980 -640 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -420 0 1 {name=Mpcasc_n L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to Mpcasc_p} 980 -450 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -220 0 1 {name=Mncasc_n L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to Mncasc_p} 980 -250 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 20 0 1 {name=Msink_n[8:0] L=18 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {9 x 1 uA units,
matched to Msink_p} 980 -20 0 1 0.25 0.25 {}
N 1100 -630 1100 -700 {}
N 1100 -570 1100 -450 {}
N 1100 -390 1100 -250 {}
N 1100 -190 1100 -10 {}
N 1100 50 1100 360 {}
N 1100 -600 1000 -600 {}
N 1100 -420 1000 -420 {}
N 1000 -420 1000 -700 {}
N 1100 -220 1000 -220 {}
N 1000 -220 1000 360 {}
N 1100 20 1000 20 {}
N 1140 -600 1180 -600 {}
C {lab_pin.sym} 1180 -600 0 1 {name=l5 lab=pbl}
N 1140 -420 1180 -420 {}
C {lab_pin.sym} 1180 -420 0 1 {name=l6 lab=vcp}
N 1140 -220 1180 -220 {}
C {lab_pin.sym} 1180 -220 0 1 {name=l7 lab=vcn}
N 1140 20 1180 20 {}
C {lab_pin.sym} 1180 20 0 1 {name=l8 lab=vbn}
N 1100 -510 1180 -510 {}
C {lab_pin.sym} 1180 -510 0 1 {name=l9 lab=loadn}
N 1100 -320 760 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -600 0 0 {name=Mload_p[4:0] L=16 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {5 x 0.5 uA units, strong inversion,
400 um2 keeps its offset share
near 0.07 mV} 2220 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -420 0 0 {name=Mpcasc_p L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 uA at gm/ID 18, short L for
a low |Vgs| at 1.62 V, -40 C} 2220 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -220 0 0 {name=Mncasc_p L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 uA at gm/ID 20, small load
on the folding node} 2220 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 20 0 0 {name=Msink_p[8:0] L=18 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {9 x 1 uA units, strong inversion,
405 um2 keeps its offset share
near 0.13 mV} 2220 -30 0 0 0.25 0.25 {}
N 2100 -630 2100 -700 {}
N 2100 -570 2100 -450 {}
N 2100 -390 2100 -250 {}
N 2100 -190 2100 -10 {}
N 2100 50 2100 360 {}
N 2100 -600 2200 -600 {}
N 2100 -420 2200 -420 {}
N 2200 -420 2200 -700 {}
N 2100 -220 2200 -220 {}
N 2200 -220 2200 360 {}
N 2100 20 2200 20 {}
N 2060 -600 2020 -600 {}
C {lab_pin.sym} 2020 -600 0 0 {name=l10 lab=pbl}
N 2060 -420 2020 -420 {}
C {lab_pin.sym} 2020 -420 0 0 {name=l11 lab=vcp}
N 2060 -220 2020 -220 {}
C {lab_pin.sym} 2020 -220 0 0 {name=l12 lab=vcn}
N 2060 20 2020 20 {}
C {lab_pin.sym} 2020 20 0 0 {name=l13 lab=vbn}
N 2100 -510 2020 -510 {}
C {lab_pin.sym} 2020 -510 0 0 {name=l14 lab=loadp}
N 2100 -320 2560 -320 {}
N 2460 -320 2460 -380 {}
T {Rdiv: 5 Mohm units, 20 Mohm a side,
over three times the Rf load} 2560 -560 0 0 0.25 0.25 {}
T {Cdiv: 64 fF, puts the sense doublet near
100 kHz, far below the CM crossover} 2560 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 -270 0 0 {name=Rdiv_p1 W=0.35 L=680 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 -190 0 0 {name=Rdiv_p2 W=0.35 L=680 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 -110 0 0 {name=Rdiv_p3 W=0.35 L=680 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 -30 0 0 {name=Rdiv_p4 W=0.35 L=680 model=res_xhigh_po spiceprefix=X mult=1}
N 2560 -320 2560 -300 {}
N 2560 -240 2560 -220 {}
C {lab_wire.sym} 2560 -230 0 0 {name=l15 lab=divp1}
N 2560 -160 2560 -140 {}
C {lab_wire.sym} 2560 -150 0 0 {name=l16 lab=divp2}
N 2560 -80 2560 -60 {}
C {lab_wire.sym} 2560 -70 0 0 {name=l17 lab=divp3}
N 2560 0 2560 40 {}
N 2540 -270 2480 -270 {}
N 2540 -190 2480 -190 {}
N 2540 -110 2480 -110 {}
N 2540 -30 2480 -30 {}
N 2480 -270 2480 10 {}
C {lab_pin.sym} 2480 10 0 0 {name=l18 lab=vss}
N 2560 -320 2700 -320 {}
N 2700 -320 2700 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -160 0 0 {name=Cdiv_p model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 2700 -130 2700 40 {}
N 2560 40 3350 40 {}
C {lab_wire.sym} 2840 40 0 0 {name=l19 lab=cmsense}
N 2940 -320 3160 -320 {}
C {lab_pin.sym} 3160 -320 0 1 {name=l20 lab=outn}
N 2940 -320 2940 -190 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 -160 0 1 {name=Cdiv_n model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 2940 -130 2940 40 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3080 -270 0 1 {name=Rdiv_n1 W=0.35 L=680 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3080 -190 0 1 {name=Rdiv_n2 W=0.35 L=680 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3080 -110 0 1 {name=Rdiv_n3 W=0.35 L=680 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 3080 -30 0 1 {name=Rdiv_n4 W=0.35 L=680 model=res_xhigh_po spiceprefix=X mult=1}
N 3080 -320 3080 -300 {}
N 3080 -240 3080 -220 {}
C {lab_wire.sym} 3080 -230 0 1 {name=l21 lab=divn1}
N 3080 -160 3080 -140 {}
C {lab_wire.sym} 3080 -150 0 1 {name=l22 lab=divn2}
N 3080 -80 3080 -60 {}
C {lab_wire.sym} 3080 -70 0 1 {name=l23 lab=divn3}
N 3080 0 3080 40 {}
N 3100 -270 3160 -270 {}
N 3100 -190 3160 -190 {}
N 3100 -110 3160 -110 {}
N 3100 -30 3160 -30 {}
N 3160 -270 3160 10 {}
C {lab_pin.sym} 3160 10 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3260 120 0 1 {name=Mcm_sense_p L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 120 0 0 {name=Mcm_sense_n L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Mcm_sense_p: 0.5 uA, weak inversion,
40 um2 keeps its offset share under 0.1 mV.
Mcm_sense_n: matched to Mcm_sense_p} 3200 -90 0 0 0.25 0.25 {}
N 3350 40 3350 120 {}
N 3280 120 3350 120 {}
N 3350 120 3420 120 {}
N 3240 90 3240 70 {}
C {lab_pin.sym} 3240 70 0 0 {name=l25 lab=loadp}
N 3460 90 3460 70 {}
C {lab_pin.sym} 3460 70 0 1 {name=l26 lab=loadn}
N 3240 120 3210 120 {}
C {lab_pin.sym} 3210 120 0 0 {name=l27 lab=vss}
N 3460 120 3490 120 {}
C {lab_pin.sym} 3490 120 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3640 120 0 1 {name=Mcm_ref_p L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 120 0 0 {name=Mcm_ref_n L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to
the sense side} 3660 -90 0 0 0.25 0.25 {}
N 3660 120 3730 120 {}
N 3730 120 3800 120 {}
N 3730 120 3730 50 {}
N 3620 90 3620 -700 {}
N 3840 90 3840 -700 {}
N 3620 120 3590 120 {}
C {lab_pin.sym} 3590 120 0 0 {name=l29 lab=vss}
N 3840 120 3870 120 {}
C {lab_pin.sym} 3870 120 0 1 {name=l30 lab=vss}
N 3240 150 3240 200 {}
N 3460 150 3460 200 {}
N 3620 150 3620 200 {}
N 3840 150 3840 200 {}
N 3240 200 3840 200 {}
C {lab_wire.sym} 3320 200 0 0 {name=l31 lab=cmtail}
C {sky130_fd_pr/nfet_01v8.sym} 3520 280 0 0 {name=Mcm_tail[3:0] L=4 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 x 0.5 uA units, weak inversion,
saturated down to 0.13 V} 3640 250 0 0 0.25 0.25 {}
N 3540 250 3540 200 {}
N 3540 310 3540 360 {}
N 3540 280 3580 280 {}
N 3580 280 3580 360 {}
N 3500 280 3460 280 {}
C {lab_pin.sym} 3460 280 0 0 {name=l32 lab=ibias}
N 700 600 4000 600 {}
N 700 1400 4000 1400 {}
C {lab_pin.sym} 700 600 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 700 1400 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1280 0 0 {name=Mbias[1:0] L=4 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 x 0.5 uA diode,
weak inversion} 1100 1230 0 0 0.25 0.25 {}
N 1000 1250 1000 1000 {}
N 960 1280 960 1200 {}
N 960 1200 1000 1200 {}
N 960 1280 960 1370 {}
N 1000 1310 1000 1400 {}
N 1000 1280 1030 1280 {}
N 1030 1280 1030 1340 {}
N 1030 1340 1000 1340 {}
N 960 1370 2220 1370 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 720 0 0 {name=Mdiode_l L=16 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load unit as a diode} 1520 700 0 0 0.25 0.25 {}
N 1420 690 1420 600 {}
N 1420 720 1450 720 {}
N 1450 720 1450 660 {}
N 1450 660 1420 660 {}
N 1380 720 1380 800 {}
N 1380 800 1420 800 {}
N 1420 750 1420 1250 {}
N 1420 1000 1480 1000 {}
C {lab_pin.sym} 1480 1000 0 1 {name=l35 lab=pbl}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=Mbias_l L=4 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 uA to the load diode} 1520 1230 0 0 0.25 0.25 {}
N 1420 1310 1420 1400 {}
N 1420 1280 1450 1280 {}
N 1450 1280 1450 1340 {}
N 1450 1340 1420 1340 {}
N 1380 1280 1380 1370 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 720 0 0 {name=Mdiode_cp L=20 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long diode, leaves the loads
0.19 V above saturation
at 1.62 V, -40 C} 1940 700 0 0 0.25 0.25 {}
N 1840 690 1840 600 {}
N 1840 720 1870 720 {}
N 1870 720 1870 660 {}
N 1870 660 1840 660 {}
N 1800 720 1800 800 {}
N 1800 800 1840 800 {}
N 1840 750 1840 1250 {}
N 1840 1000 1900 1000 {}
C {lab_pin.sym} 1900 1000 0 1 {name=l36 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1280 0 0 {name=Mbias_cp L=4 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 uA from the PMOS cascode
bias, saturated down to 0.09 V} 1940 1230 0 0 0.25 0.25 {}
N 1840 1310 1840 1400 {}
N 1840 1280 1870 1280 {}
N 1870 1280 1870 1340 {}
N 1870 1340 1840 1340 {}
N 1800 1280 1800 1370 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 720 0 0 {name=Mdiode_t L=8 W=24 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail unit as a diode, 192 um2} 2360 700 0 0 0.25 0.25 {}
N 2260 690 2260 600 {}
N 2260 720 2290 720 {}
N 2290 720 2290 660 {}
N 2290 660 2260 660 {}
N 2220 720 2220 800 {}
N 2220 800 2260 800 {}
N 2220 720 2220 640 {}
N 2220 640 3060 640 {}
N 2260 750 2260 1250 {}
N 2260 1000 2320 1000 {}
C {lab_pin.sym} 2320 1000 0 1 {name=l37 lab=pbt}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1280 0 0 {name=Mbias_t[1:0] L=4 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 x 0.5 uA units,
1 uA to the tail diode} 2360 1230 0 0 0.25 0.25 {}
N 2260 1310 2260 1400 {}
N 2260 1280 2290 1280 {}
N 2290 1280 2290 1340 {}
N 2290 1340 2260 1340 {}
N 2220 1280 2220 1370 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 720 0 0 {name=Mbias_s L=8 W=24 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 uA to the sink diode, 192 um2
holds the CM balance to 0.1 uA} 2780 700 0 0 0.25 0.25 {}
N 2680 690 2680 600 {}
N 2680 720 2710 720 {}
N 2710 720 2710 660 {}
N 2710 660 2680 660 {}
N 2640 720 2640 640 {}
N 2680 750 2680 1250 {}
N 2680 1000 2740 1000 {}
C {lab_pin.sym} 2740 1000 0 1 {name=l38 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1280 0 0 {name=Mdiode_s L=18 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink unit as a diode} 2780 1230 0 0 0.25 0.25 {}
N 2640 1280 2640 1200 {}
N 2640 1200 2680 1200 {}
N 2680 1310 2680 1400 {}
N 2680 1280 2710 1280 {}
N 2710 1280 2710 1340 {}
N 2710 1340 2680 1340 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 720 0 0 {name=Mbias_cn L=8 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half a tail unit, about 0.5 uA
to the NMOS cascode bias} 3200 700 0 0 0.25 0.25 {}
N 3100 690 3100 600 {}
N 3100 720 3130 720 {}
N 3130 720 3130 660 {}
N 3130 660 3100 660 {}
N 3060 720 3060 640 {}
N 3100 750 3100 1050 {}
N 3100 900 3160 900 {}
C {lab_pin.sym} 3160 900 0 1 {name=l39 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1080 0 0 {name=Mdiode_cn1 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {composite diode, 40 um long in all,
holds the folding nodes near 0.4 V} 3200 1060 0 0 0.25 0.25 {}
N 3060 1080 3060 1000 {}
N 3060 1000 3100 1000 {}
N 3100 1110 3100 1250 {}
C {lab_wire.sym} 3100 1180 0 1 {name=l40 lab=cnx}
N 3060 1280 3060 1080 {}
N 3100 1080 3140 1080 {}
N 3140 1080 3140 1400 {}
N 3100 1280 3140 1280 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1280 0 0 {name=Mdiode_cn2 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lower half of the composite diode} 3200 1260 0 0 0.25 0.25 {}
N 3100 1310 3100 1400 {}
