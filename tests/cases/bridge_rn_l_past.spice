** bridge netlist as built from xschem/bridge.sch, XRN2_8's L 1 nm past the study's 24.24 um (test case)
.subckt bridge vdd vss sump sumn
*.PININFO vdd:B vss:B sump:B sumn:B
XRP1_1 p1m1 vdd vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_2 p1m2 p1m1 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_3 p1m3 p1m2 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_4 p1m4 p1m3 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_5 p1m5 p1m4 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_6 p1m6 p1m5 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_7 p1m7 p1m6 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_8 sump p1m7 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRN1_1 n1m1 sump vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_2 n1m2 n1m1 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_3 n1m3 n1m2 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_4 n1m4 n1m3 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_5 n1m5 n1m4 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_6 n1m6 n1m5 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_7 n1m7 n1m6 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_8 vss n1m7 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_1 n2m1 vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_2 n2m2 n2m1 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_3 n2m3 n2m2 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_4 n2m4 n2m3 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_5 n2m5 n2m4 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_6 n2m6 n2m5 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_7 n2m7 n2m6 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_8 sumn n2m7 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.241 mult=1 m=1
XRP2_1 p2m1 sumn vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_2 p2m2 p2m1 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_3 p2m3 p2m2 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_4 p2m4 p2m3 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_5 p2m5 p2m4 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_6 p2m6 p2m5 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_7 p2m7 p2m6 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_8 vss p2m7 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
.ends
