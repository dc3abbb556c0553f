v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -620 1600 -620 {}
L 4 1600 -620 1600 400 {}
L 4 1600 400 -400 400 {}
L 4 -400 400 -400 -620 {}
T {det_pair: main and replica envelope detectors} -300 -560 0 0 0.5 0.5 {}
T {The replica sits at the main detector's idle point, so det - ref is the envelope.
Every unit of a vector instance is netlisted on its own and keeps its own mismatch draw.} -300 -510 0 0 0.25 0.25 {}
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
T {7 units, the 7:6 width ratio
puts ref nUT ln(7/6) above idle,
near equal margins at -40 and 85 C} 990 -300 0 1 0.25 0.25 {}
N 1120 -220 1500 -220 {}
N 1080 -250 1080 -400 {}
N 1080 -190 1080 -80 {}
N 1080 -220 1030 -220 {}
N 1030 -220 1030 -80 {}
N 800 -80 1180 -80 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 30 0 0 {name=Chold_ref[3:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {matched to the main
hold capacitor} 1310 -10 0 0 0.25 0.25 {}
N 1180 0 1180 -80 {}
N 1180 60 1180 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 140 0 0 {name=Msink_ref[4:0] L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 x 1 uA units,
matched to the main sink} 1000 170 0 1 0.25 0.25 {}
N 1080 110 1080 -80 {}
N 1080 170 1080 320 {}
N 1080 140 1120 140 {}
N 1120 140 1120 320 {}
