** A resistor where the fet cell wants its transistor (test case)
.subckt prim_fet_n_w4_l0p5_nf2 d g s b
XR1 d s b sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
.ends
