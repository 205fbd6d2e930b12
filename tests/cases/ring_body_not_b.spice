** The ring cell's transistor with its body on s, not on the ring's net b (test case)
.subckt prim_guard_ring_p_5x5 d g s b
XM1 d g b s sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
.ends
