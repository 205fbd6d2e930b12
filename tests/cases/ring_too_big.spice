** A transistor too big for the 5 x 5 um ring (test case)
.subckt prim_guard_ring_p_5x5 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
.ends
