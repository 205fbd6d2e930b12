** bridge as first drawn (k = 1, commit ddb98ea), its schematic's netlist: the kit-card fault case (test case)
.subckt bridge vdd vss sump sumn
*.PININFO vdd:B vss:B sump:B sumn:B
XRP1A p1m vdd vdd sky130_fd_pr__res_iso_pw W=2.65 L=34.18 m=1
XRP1B sump p1m vdd sky130_fd_pr__res_iso_pw W=2.65 L=34.18 m=1
XRN1A n1m sump vss sky130_fd_pr__res_xhigh_po_1p41 L=30.13 mult=1 m=1
XRN1B vss n1m vss sky130_fd_pr__res_xhigh_po_1p41 L=30.13 mult=1 m=1
XRN2A n2m vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=30.13 mult=1 m=1
XRN2B sumn n2m vss sky130_fd_pr__res_xhigh_po_1p41 L=30.13 mult=1 m=1
XRP2A p2m sumn vdd sky130_fd_pr__res_iso_pw W=2.65 L=34.18 m=1
XRP2B vss p2m vdd sky130_fd_pr__res_iso_pw W=2.65 L=34.18 m=1
.ends
