** A netlist whose mult and m disagree (test case)
.subckt cell_a p n vss
XR1 n p vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=2 m=1
.ends
