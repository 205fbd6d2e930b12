* A bridge of four units for the repair rule's cases (written here, not by xschem).
.subckt bridge vdd vss sump sumn
XRP1 sump vdd vdd sky130_fd_pr__res_iso_pw W=2.65 L=34.18 m=1
XRN1 sump vss vss sky130_fd_pr__res_xhigh_po_1p41 L=30.13 mult=1 m=1
XRN2 sumn vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=30.13 mult=1 m=1
XRP2 vss sumn vdd sky130_fd_pr__res_iso_pw W=2.65 L=34.18 m=1
.ends
