** prim_res_array_2x4 netlist with every unit's L written 1e300, a finite double far past any cell (test case)
.subckt prim_res_array_2x4 a0 a1 b0 b1 vss
*.PININFO a0:B a1:B b0:B b1:B vss:B
XRA1 a_mid a0 vss sky130_fd_pr__res_xhigh_po_1p41 L=1e300 mult=1 m=1
XRA2 a1 a_mid vss sky130_fd_pr__res_xhigh_po_1p41 L=1e300 mult=1 m=1
XRB1 b1 b0 vss sky130_fd_pr__res_xhigh_po_1p41 L=1e300 mult=1 m=1
XRB2 b1 b0 vss sky130_fd_pr__res_xhigh_po_1p41 L=1e300 mult=1 m=1
.ends
