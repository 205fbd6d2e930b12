** m = 2: two devices in parallel, which fet does not draw (test case)
.subckt prim_fet_n_w4_l0p5_nf2 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 mult=2 m=2
.ends
