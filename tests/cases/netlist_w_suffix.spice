** A netlist whose W and L carry a suffix (0.42u, 2.1u), once read as metres and turned into um (test case)
.subckt cell_b a b
XR9 a b vss sky130_fd_pr__res_generic_pd W=0.42u L=2.1u m=1
.ends
