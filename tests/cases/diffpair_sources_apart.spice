** A pair whose sources are two nets (test case)
.subckt prim_diffpair_cc_n_w8_l1 ga gb da db s b
XM1 da ga s b sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 mult=1 m=1
XM2 db gb b b sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 mult=1 m=1
.ends
