** A resistor from p to n made of one unit in parallel with a chain of two (test case)
.subckt cell_a p n vss
XR1 n p vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XR2 mid p vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XR3 n mid vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
.ends
