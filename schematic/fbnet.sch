v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -680 1540 -680 {}
L 4 1540 -680 1540 560 {}
L 4 1540 560 -100 560 {}
L 4 -100 560 -100 -680 {}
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
