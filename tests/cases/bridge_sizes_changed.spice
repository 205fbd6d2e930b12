** bridge netlist with changed sizes (test case, tests/cases): Rp W=3.1 L=40, Rn L=21.5
.subckt bridge vdd vss sump sumn
*.PININFO vdd:B vss:B sump:B sumn:B
XRP1A p1m vdd vdd sky130_fd_pr__res_iso_pw W=3.1 L=40 m=1
XRP1B sump p1m vdd sky130_fd_pr__res_iso_pw W=3.1 L=40 m=1
XRN1A n1m sump vss sky130_fd_pr__res_xhigh_po_1p41 L=21.5 mult=1 m=1
XRN1B vss n1m vss sky130_fd_pr__res_xhigh_po_1p41 L=21.5 mult=1 m=1
XRN2A n2m vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=21.5 mult=1 m=1
XRN2B sumn n2m vss sky130_fd_pr__res_xhigh_po_1p41 L=21.5 mult=1 m=1
XRP2A p2m sumn vdd sky130_fd_pr__res_iso_pw W=3.1 L=40 m=1
XRP2B vss p2m vdd sky130_fd_pr__res_iso_pw W=3.1 L=40 m=1
.ends
