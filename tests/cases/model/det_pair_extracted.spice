* det_pair as a merged extraction writes it
.subckt det_pair vdd vss rf vgate det ref ibias
X0 vss ibias det vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8 m=5 mult=5
X1 det vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X3 ref vgate vdd ref sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=1.25 m=7 mult=7
X4 vss ibias ref vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58
+ as=1.16 ps=8.58 w=4 l=8 m=5 mult=5
X6 det rf vdd det sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=1.25 m=6 mult=6
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=25.52 ps=187.02 w=7 l=1.25 m=2 mult=2
X11 vss ibias ibias vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
C4 ref det 23.0481f
.ends det_pair
