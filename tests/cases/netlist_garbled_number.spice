** A netlist whose L is not a number (test case)
.subckt cell_a p n vss
XR1 n p vss sky130_fd_pr__res_xhigh_po_1p41 L=1O mult=1 m=1
.ends
