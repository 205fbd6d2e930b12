** prim_res_array_rdac_4x4 with label E's chain one unit short: RE4 dropped, e_m3 renamed e1 (test case)
.subckt prim_res_array_rdac_4x4 a0 a1 b0 b1 c0 c1 e0 e1 vss
*.PININFO a0:B a1:B b0:B b1:B c0:B c1:B e0:B e1:B vss:B
XRA1 a_m1 a0 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRA2 a_m2 a_m1 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRA3 a_m3 a_m2 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRA4 a1 a_m3 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRB1 b_m1 b0 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRB2 b_m2 b_m1 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRB3 b_m3 b_m2 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRB4 b1 b_m3 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRC1 c_m1 c0 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRC2 c_m2 c_m1 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRC3 c_m3 c_m2 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRC4 c1 c_m3 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRE1 e_m1 e0 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRE2 e_m2 e_m1 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XRE3 e1 e_m2 vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
.ends
