** A pfet in the ptap ring's cell: its body would be a well the ring does not tap (test case)
.subckt prim_guard_ring_p_5x5 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
.ends
