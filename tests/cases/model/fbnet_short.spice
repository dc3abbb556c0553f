* feedback network with short strings
.subckt fbnet det ref inp inn outp outn vss
XRin_n_1 rin_n_1 det vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRin_n_2 inn rin_n_1 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_n_1 rf_n_1 inn vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_n_2 rf_n_2 rf_n_1 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_n_3 rf_n_3 rf_n_2 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_n_4 rf_n_4 rf_n_3 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XRf_n_5 outp rf_n_4 vss sky130_fd_pr__res_high_po W=0.35 L=89.4 mult=1 m=1
XCf_n outp inn sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1 MF=1 m=1
.ends fbnet
