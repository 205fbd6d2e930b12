** The ntap ring test cell's netlist, one pfet whose body is the ring (test case)
.subckt prim_guard_ring_n_12x8 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2 mult=1 m=1
.ends
