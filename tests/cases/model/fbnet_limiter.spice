* feedback network with short strings, a limiter on inn and a fall sink on det
.subckt fbnet det ref inp inn outp outn vss vdd ibias
XRin_n_1 rin_n_1 det vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRin_n_2 inn rin_n_1 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_n_1 rf_n_1 inn vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_n_2 rf_n_2 rf_n_1 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_n_3 outp rf_n_2 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRin_p_1 rin_p_1 ref vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRin_p_2 inp rin_p_1 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_p_1 rf_p_1 inp vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_p_2 rf_p_2 rf_p_1 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_p_3 outn rf_p_2 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XMLA xl rf_n_2 tl tl sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLD vss rf_p_1 tl tl sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLO inn xl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLM inp vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRO sf tf vss sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
XMFO det xf vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fbnet
