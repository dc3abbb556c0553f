v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -100 -10 100 200 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=en dir=inout}
L 4 -120 50 -100 50 {}
T {en} -95 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=ibias_det dir=inout}
L 4 -120 70 -100 70 {}
T {ibias_det} -95 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ibias_ota dir=inout}
L 4 -120 90 -100 90 {}
T {ibias_ota} -95 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vgate dir=inout}
L 4 -120 110 -100 110 {}
T {vgate} -95 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vcm dir=inout}
L 4 -120 130 -100 130 {}
T {vcm} -95 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=ready dir=inout}
L 4 -120 150 -100 150 {}
T {ready} -95 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=ibias_fb dir=inout}
L 4 -120 170 -100 170 {}
T {ibias_fb} -95 164 0 0 0.15 0.15 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
