v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -680 1900 -680 {}
L 4 1900 -680 1900 1620 {}
L 4 1900 1620 -100 1620 {}
L 4 -100 1620 -100 -680 {}
T {fbnet: 30 dB feedback network} 0 -640 0 0 0.5 0.5 {}
T {det and outp meet at inn, ref and outn at inp, so each half closes the OTA around its own input. Every resistor is
the same res_high_po unit of 0.35 x 89.4 um (90 kohm), so Rf/Rin tracks over process. Rf's unit junctions carry
no wire load, since each unit's model already holds about 3 fF to substrate.} 0 -590 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -460 0 0 {name=l1 lab=vss}
C {iopin.sym} 0 460 0 1 {name=p1 lab=vss}
C {iopin.sym} 0 -240 0 1 {name=p2 lab=det}
C {iopin.sym} 0 240 0 1 {name=p3 lab=ref}
C {iopin.sym} 450 -60 1 0 {name=p4 lab=inn}
C {iopin.sym} 450 60 3 0 {name=p5 lab=inp}
C {iopin.sym} 1440 -240 0 0 {name=p6 lab=outp}
C {iopin.sym} 1440 240 0 0 {name=p7 lab=outn}
N 0 -460 900 -460 {}
N 0 460 900 460 {}
N 0 -240 210 -240 {}
C {sky130_fd_pr/res_high_po.sym} 240 -240 3 1 {name=Rin_n1 W=0.35 L=89.4 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {Rin_n1} 250 -300 0 0 0.2 0.2 {}
N 240 -260 240 -460 {}
N 270 -240 330 -240 {}
C {sky130_fd_pr/res_high_po.sym} 360 -240 3 1 {name=Rin_n2 W=0.35 L=89.4 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {Rin_n2} 370 -300 0 0 0.2 0.2 {}
N 360 -260 360 -460 {}
T {Rin: 180 kohm in two units,
Rin C_in near 170 ns,
63 um2 for 0.27% ratio sigma} 150 -200 0 0 0.25 0.25 {}
N 390 -240 600 -240 {}
N 450 -240 450 -60 {}
C {capa.sym} 520 -330 2 0 {name=Cw_inn value=2f m=1}
N 520 -240 520 -300 {}
N 520 -360 520 -460 {}
T {route to the
OTA input} 540 -380 0 0 0.25 0.25 {}
N 600 -240 600 -100 {}
N 600 -100 870 -100 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 1 0 {name=Cf_n model=cap_mim_m3_1 W=5.1 L=5.1 MF=1 spiceprefix=X hide_texts=true}
T {Cf_n, MIM 5.1 x 5.1} 850 -150 0 0 0.2 0.2 {}
N 930 -100 1200 -100 {}
N 1200 -100 1200 -240 {}
T {55 fF, C_in / 31.5 plus the share
that offsets Rf's substrate capacitance} 760 -80 0 0 0.25 0.25 {}
N 830 -240 870 -240 {}
C {lab_pin.sym} 830 -240 0 0 {name=l2 lab=inn,rf_n[1:62]}
C {sky130_fd_pr/res_high_po.sym} 900 -240 3 1 {name=Rf_n[1:63] W=0.35 L=89.4 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {Rf_n[1:63]} 910 -300 0 0 0.2 0.2 {}
N 930 -240 970 -240 {}
C {lab_pin.sym} 970 -240 0 1 {name=l3 lab=rf_n[1:62],outp}
N 900 -260 900 -460 {}
T {Rf: 5.67 Mohm, 63 units in series
from inn to outp, ratio 31.5} 920 -420 0 0 0.25 0.25 {}
N 1200 -240 1440 -240 {}
N 0 240 210 240 {}
C {sky130_fd_pr/res_high_po.sym} 240 240 3 0 {name=Rin_p1 W=0.35 L=89.4 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {Rin_p1} 250 280 0 0 0.2 0.2 {}
N 240 260 240 460 {}
N 270 240 330 240 {}
C {sky130_fd_pr/res_high_po.sym} 360 240 3 0 {name=Rin_p2 W=0.35 L=89.4 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {Rin_p2} 370 280 0 0 0.2 0.2 {}
N 360 260 360 460 {}
T {matched to Rin_n} 150 170 0 0 0.25 0.25 {}
N 390 240 600 240 {}
N 450 240 450 60 {}
C {capa.sym} 520 330 0 1 {name=Cw_inp value=2f m=1}
N 520 240 520 300 {}
N 520 360 520 460 {}
T {route to the
OTA input} 540 340 0 0 0.25 0.25 {}
N 600 240 600 100 {}
N 600 100 870 100 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 1 0 {name=Cf_p model=cap_mim_m3_1 W=5.1 L=5.1 MF=1 spiceprefix=X hide_texts=true}
T {Cf_p, MIM 5.1 x 5.1} 850 130 0 0 0.2 0.2 {}
N 930 100 1200 100 {}
N 1200 100 1200 240 {}
T {matched to Cf_n} 760 50 0 0 0.25 0.25 {}
N 830 240 870 240 {}
C {lab_pin.sym} 830 240 0 0 {name=l4 lab=inp,rf_p[1:62]}
C {sky130_fd_pr/res_high_po.sym} 900 240 3 0 {name=Rf_p[1:63] W=0.35 L=89.4 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {Rf_p[1:63]} 910 280 0 0 0.2 0.2 {}
N 930 240 970 240 {}
C {lab_pin.sym} 970 240 0 1 {name=l5 lab=rf_p[1:62],outn}
N 900 260 900 460 {}
T {matched to Rf_n} 920 380 0 0 0.25 0.25 {}
N 1200 240 1440 240 {}
T {Limiter, fall sink and their bias} 0 620 0 0 0.4 0.4 {}
T {Both stay off in normal reception. The limiter sinks current from inn once outn - outp passes about 0.7 V, so the OTA never
steers its whole tail and its folding cascode stays on. The fall sink adds current on det alone while det - ref exceeds about 0.13 V.} 0 665 0 0 0.25 0.25 {}
C {iopin.sym} 0 760 0 1 {name=p8 lab=vdd}
N 0 760 1820 760 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MBP L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 850 220 760 {}
N 220 880 260 880 {}
N 260 880 260 760 {}
N 180 880 160 880 {}
N 160 880 160 940 {}
N 160 940 220 940 {}
N 220 910 220 1030 {}
N 220 970 280 970 {}
C {lab_pin.sym} 280 970 0 1 {name=l6 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MBN L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 1060 160 1060 {}
C {lab_pin.sym} 160 1060 0 0 {name=l7 lab=ibias}
N 220 1060 250 1060 {}
N 250 1060 250 1090 {}
N 250 1090 220 1090 {}
N 220 1090 220 1120 {}
C {lab_pin.sym} 220 1120 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1060 0 0 {name=MB L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 1060 360 1060 {}
N 360 1060 360 1000 {}
N 360 1000 420 1000 {}
N 420 1000 420 1030 {}
N 420 900 420 1000 {}
C {iopin.sym} 420 900 3 0 {name=p9 lab=ibias}
N 420 1060 450 1060 {}
N 450 1060 450 1090 {}
N 450 1090 420 1090 {}
N 420 1090 420 1120 {}
C {lab_pin.sym} 420 1120 0 0 {name=l9 lab=vss}
T {MB takes one 0.5 uA unit from the
reference. MBN copies it into MBP,
which biases every PMOS tail unit.
W 1 / L 4 and W 2 / L 4 units keep
the reference's current density.} 20 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 880 0 0 {name=MTL[1:0] L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 760 850 760 760 {}
N 760 880 800 880 {}
N 800 880 800 760 {}
N 720 880 700 880 {}
C {lab_pin.sym} 700 880 0 0 {name=l10 lab=pbias}
N 760 910 760 960 {}
N 760 960 940 960 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 1020 0 0 {name=MLA L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 760 960 760 990 {}
N 720 1020 700 1020 {}
C {lab_pin.sym} 700 1020 0 0 {name=l11 lab=rf_n[44]}
N 760 1020 790 1020 {}
N 790 1020 790 960 {}
N 760 1050 760 1170 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1020 0 1 {name=MLD L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 940 960 940 990 {}
N 980 1020 1000 1020 {}
C {lab_pin.sym} 1000 1020 0 1 {name=l12 lab=rf_p[8]}
N 940 1020 910 1020 {}
N 910 1020 910 960 {}
N 940 1050 940 1080 {}
C {lab_pin.sym} 940 1080 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MLK L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 1200 560 1200 {}
C {lab_pin.sym} 560 1200 0 0 {name=l14 lab=ibias}
N 620 1170 620 1140 {}
N 620 1140 760 1140 {}
N 620 1200 650 1200 {}
N 650 1200 650 1230 {}
N 650 1230 620 1230 {}
N 620 1230 620 1260 {}
C {lab_pin.sym} 620 1260 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 1200 0 0 {name=MLX L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 1200 700 1200 {}
N 700 1200 700 1160 {}
N 700 1160 760 1160 {}
N 760 1200 790 1200 {}
N 790 1200 790 1230 {}
N 790 1230 760 1230 {}
N 760 1230 760 1260 {}
C {lab_pin.sym} 760 1260 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MLO[5:0] L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 1200 960 1200 {}
N 960 1200 960 1160 {}
N 960 1160 760 1160 {}
N 1020 1170 1020 1130 {}
C {lab_pin.sym} 1020 1130 0 1 {name=l17 lab=inn}
N 1020 1200 1050 1200 {}
N 1050 1200 1050 1230 {}
N 1050 1230 1020 1230 {}
N 1020 1230 1020 1260 {}
C {lab_pin.sym} 1020 1260 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1200 0 0 {name=MLM[5:0] L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 1200 1100 1200 {}
C {lab_pin.sym} 1100 1200 0 0 {name=l19 lab=vss}
N 1160 1170 1160 1130 {}
C {lab_pin.sym} 1160 1130 0 1 {name=l20 lab=inp}
N 1160 1200 1190 1200 {}
N 1190 1200 1190 1230 {}
N 1190 1230 1160 1230 {}
N 1160 1230 1160 1260 {}
C {lab_pin.sym} 1160 1260 0 0 {name=l21 lab=vss}
T {Limiter. MLA on rf_n[44] against MLD on rf_p[8]: the taps
weigh outp against outn, so MLA's gate falls to MLD's at
outn - outp = 1.38 (vcm - inp), 0.73 V at tt, 0.68 V at ff,
85 C, with no current spent on an offset. lvt for headroom
at 1.62 V. MTL[1:0], 1 uA tail. MLK (0.5 uA) takes MLA's
current until it passes half the tail, so the 60 mV swing
leaves MLX and MLO off. MLO[5:0] sinks six times the excess
from inn, up to 3 uA, and so holds the input common mode.
MLM[5:0], held off, gives inp the same leakage and load.} 560 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=MTF[3:0] L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 850 1460 760 {}
N 1460 880 1500 880 {}
N 1500 880 1500 760 {}
N 1420 880 1400 880 {}
C {lab_pin.sym} 1400 880 0 0 {name=l22 lab=pbias}
N 1460 910 1460 970 {}
N 1460 960 1740 960 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1000 0 0 {name=RO W=0.35 L=89.4 model=res_high_po spiceprefix=X mult=1}
N 1440 1000 1420 1000 {}
C {lab_pin.sym} 1420 1000 0 0 {name=l23 lab=vss}
N 1460 1030 1460 1070 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1100 0 0 {name=MFA L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1420 1100 1400 1100 {}
C {lab_pin.sym} 1400 1100 0 0 {name=l24 lab=ref}
N 1460 1100 1490 1100 {}
N 1490 1100 1490 1050 {}
N 1490 1050 1460 1050 {}
N 1490 1050 1620 1050 {}
N 1620 1050 1620 1070 {}
N 1460 1130 1460 1170 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1100 0 1 {name=MFB[1:0] L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 1100 1680 1100 {}
C {lab_pin.sym} 1680 1100 0 1 {name=l25 lab=ibias}
N 1620 1100 1590 1100 {}
N 1590 1100 1590 1130 {}
N 1590 1130 1620 1130 {}
N 1620 1130 1620 1150 {}
C {lab_pin.sym} 1620 1150 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1000 0 1 {name=MFD L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1740 960 1740 970 {}
N 1780 1000 1800 1000 {}
C {lab_pin.sym} 1800 1000 0 1 {name=l27 lab=det}
N 1740 1000 1710 1000 {}
N 1710 1000 1710 960 {}
N 1740 1030 1740 1060 {}
C {lab_pin.sym} 1740 1060 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MFK L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1280 1200 1260 1200 {}
C {lab_pin.sym} 1260 1200 0 0 {name=l29 lab=ibias}
N 1320 1170 1320 1150 {}
N 1320 1150 1400 1150 {}
N 1320 1200 1350 1200 {}
N 1350 1200 1350 1230 {}
N 1350 1230 1320 1230 {}
N 1320 1230 1320 1260 {}
C {lab_pin.sym} 1320 1260 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=MFX L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 1200 1400 1200 {}
N 1400 1200 1400 1150 {}
N 1400 1150 1460 1150 {}
N 1460 1200 1490 1200 {}
N 1490 1200 1490 1230 {}
N 1490 1230 1460 1230 {}
N 1460 1230 1460 1260 {}
C {lab_pin.sym} 1460 1260 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1200 0 0 {name=MFO[19:0] L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 1200 1540 1200 {}
N 1540 1200 1540 1150 {}
N 1540 1150 1460 1150 {}
N 1660 1170 1660 1140 {}
C {lab_pin.sym} 1660 1140 0 1 {name=l32 lab=det}
N 1660 1200 1690 1200 {}
N 1690 1200 1690 1230 {}
N 1690 1230 1660 1230 {}
N 1660 1230 1660 1260 {}
C {lab_pin.sym} 1660 1260 0 0 {name=l33 lab=vss}
T {Fall sink. MFA on ref against MFD on det, 2 uA of tail
(MTF[3:0]). MFB[1:0] draws 1 uA through RO (90 kohm),
so MFA's source sits 90 mV under MFD's, and MFA
reaches MFK's 0.5 uA near det - ref = 0.13 V. At rest
MFA carries under a third of that at ff, 85 C, so MFX
and MFO stay off. MFO[19:0] sinks twenty times the
excess from det, 7 to 14 uA over the corners, about
twice the detector's own sink. lvt and W 4 / L 1 for
headroom at 1.62 V.} 1200 1300 0 0 0.25 0.25 {}
