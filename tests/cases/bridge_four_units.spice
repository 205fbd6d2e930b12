** bridge netlist with four units in series per resistor (test case, tests/cases)
.subckt bridge vdd vss sump sumn
*.PININFO vdd:B vss:B sump:B sumn:B
XRP1A p1a vdd vdd sky130_fd_pr__res_iso_pw W=2.65 L=32 m=1
XRP1B p1b p1a vdd sky130_fd_pr__res_iso_pw W=2.65 L=32 m=1
XRP1C p1c p1b vdd sky130_fd_pr__res_iso_pw W=2.65 L=32 m=1
XRP1D sump p1c vdd sky130_fd_pr__res_iso_pw W=2.65 L=32 m=1
XRN1A n1a sump vss sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XRN1B n1b n1a vss sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XRN1C n1c n1b vss sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XRN1D vss n1c vss sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XRN2A n2a vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XRN2B n2b n2a vss sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XRN2C n2c n2b vss sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XRN2D sumn n2c vss sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XRP2A p2a sumn vdd sky130_fd_pr__res_iso_pw W=2.65 L=32 m=1
XRP2B p2b p2a vdd sky130_fd_pr__res_iso_pw W=2.65 L=32 m=1
XRP2C p2c p2b vdd sky130_fd_pr__res_iso_pw W=2.65 L=32 m=1
XRP2D vss p2c vdd sky130_fd_pr__res_iso_pw W=2.65 L=32 m=1
.ends
