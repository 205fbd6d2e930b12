** A chain whose two units differ in L (test case)
.subckt cell_a p n vss
XR1 mid p vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XR2 n mid vss sky130_fd_pr__res_xhigh_po_1p41 L=12 mult=1 m=1
.ends
