** A hand-written netlist in xschem's form, with what xschem may also write (test case)
* a comment line
.subckt cell_a p n vss
*.PININFO p:B n:B vss:B
XR1 mid p vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1 m=1
XR2 n mid vss sky130_fd_pr__res_xhigh_po_1p41
+ L=10 mult=1 m=1
XR3 p3 n3 vdd sky130_fd_pr__res_iso_pw W=2.65 L=26.5 m=2
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=2 ad=0.29 mult=1 m=1
.ends
.subckt cell_b a b
XR9 a b vss sky130_fd_pr__res_generic_pd W=0.42 L=2.1 m=1
.ends
.end
