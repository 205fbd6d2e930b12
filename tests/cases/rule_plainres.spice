* A divider of high_po units, which the project does not repair (written here).
.subckt plainres a b vss
XR1 a m vss sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=1
XR2 m b vss sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=1
.ends
