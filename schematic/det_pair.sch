v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -620 2000 -620 {}
L 4 2000 -620 2000 400 {}
L 4 2000 400 -400 400 {}
L 4 -400 400 -400 -620 {}
T {det_pair: main and replica envelope detectors} -300 -560 0 0 0.5 0.5 {}
T {The replica sits a threshold above the main detector's idle point, so det - ref less the threshold
is the envelope. Every unit of a vector instance is netlisted on its own and keeps its own mismatch draw.} -300 -510 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 320 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -220 0 1 {name=p3 lab=rf}
C {iopin.sym} 1500 -220 0 0 {name=p4 lab=vgate}
C {iopin.sym} 400 -80 0 0 {name=p5 lab=det}
C {iopin.sym} 800 -80 0 1 {name=p6 lab=ref}
C {iopin.sym} 640 -10 3 0 {name=p7 lab=ibias}
N -300 -400 1500 -400 {}
N -300 320 1500 320 {}
N -300 -220 80 -220 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -220 0 0 {name=Mmain[5:0] L=1.25 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {6 units, weak inversion at 5 uA,
52 um2 in all for 0.6 mV pair offset,
body on source in its own p-well} 210 -300 0 0 0.25 0.25 {}
N 120 -250 120 -400 {}
N 120 -190 120 -80 {}
N 120 -220 170 -220 {}
N 170 -220 170 -80 {}
N 20 -80 400 -80 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 30 0 1 {name=Chold_det[3:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {5 pF in four units, 44 ns
with the follower gm, and large
against the gate-to-body coupling} -110 -10 0 1 0.25 0.25 {}
N 20 0 20 -80 {}
N 20 60 20 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 140 0 1 {name=Msink_det[4:0] L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 x 1 uA units, 32 um2 keeps
the sink share near 0.2 mV} 200 170 0 0 0.25 0.25 {}
N 120 110 120 -80 {}
N 120 170 120 320 {}
N 120 140 80 140 {}
N 80 140 80 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 140 0 0 {name=Mbias L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 uA diode, strong inversion
for sink matching} 590 230 0 1 0.25 0.25 {}
N 160 140 160 60 {}
N 160 60 1040 60 {}
N 1040 60 1040 140 {}
N 600 140 600 60 {}
N 640 110 640 60 {}
N 640 60 640 -10 {}
N 640 170 640 320 {}
N 640 140 680 140 {}
N 680 140 680 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -220 0 1 {name=Mrep[6:0] L=1.25 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {7 units on 6 sinks, 3% denser than the main
detector, which takes nUT ln(36/35) off the
threshold, a PTAT part that steepens its fall.
Body on the divider tap, not on ref} 990 -320 0 1 0.25 0.25 {}
N 1120 -220 1500 -220 {}
N 1080 -250 1080 -400 {}
N 1080 -190 1080 -80 {}
N 1080 -220 1030 -220 {}
N 1030 -220 960 -220 {}
C {lab_pin.sym} 960 -220 0 0 {name=l1 lab=body}
N 800 -80 960 -80 {}
N 960 -80 1180 -80 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 30 0 0 {name=Chold_ref[3:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {matched to the main
hold capacitor} 1310 -10 0 0 0.25 0.25 {}
N 1180 0 1180 -80 {}
N 1180 60 1180 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 140 0 0 {name=Msink_ref[5:0] L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {6 x 1 uA units, the main
sink's unit, common-centroid} 1000 170 0 1 0.25 0.25 {}
N 1080 110 1080 -80 {}
N 1080 170 1080 320 {}
N 1080 140 1120 140 {}
N 1120 140 1120 320 {}
N 1500 320 1520 320 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -120 0 0 {name=Ra[1:84] L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1560 -150 1560 -170 {}
N 1560 -170 1590 -170 {}
C {lab_pin.sym} 1590 -170 0 1 {name=l2 lab=ra[1:83],vgate}
N 1560 -90 1560 -70 {}
N 1560 -70 1590 -70 {}
C {lab_pin.sym} 1590 -70 0 1 {name=l3 lab=body,ra[1:83]}
N 1540 -120 1520 -120 {}
N 1520 -120 1520 60 {}
T {84 units from vgate to the tap,
0.35 x 82 um each, 7.4 Mohm
with Rb, so its 72 nA is 1.2%
of the replica's current} 1790 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 60 0 0 {name=Rb[1:6] L=82 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1560 30 1560 10 {}
N 1560 10 1590 10 {}
C {lab_pin.sym} 1590 10 0 1 {name=l4 lab=rb[1:5],body}
N 1560 90 1560 110 {}
N 1560 110 1590 110 {}
C {lab_pin.sym} 1590 110 0 1 {name=l5 lab=ref,rb[1:5]}
N 1540 60 1520 60 {}
N 1520 60 1520 320 {}
T {6 units from the tap to ref, the
same unit in the middle of Ra's run.
The tap holds the replica's p-well
6/90 of its Vgs above ref, which
lowers its threshold by about 9 mV.
That part falls with Vgs, as the
step falls with temperature} 1790 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -150 0 0 {name=Cbody model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 960 -220 960 -180 {}
N 960 -120 960 -80 {}
T {1.3 pF holds the body to ref above
0.2 MHz, so vdd on the drain
junctions cannot move it} 935 -195 0 1 0.25 0.25 {}
