** The 1:1 cascode mirror test cell's netlist, sizes only (test case)
.subckt prim_mirror_cascode_n_1x1 iin iout s b
XM1 n1 n1 s b sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 mult=1 m=1
XM2 n2 n1 s b sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 mult=1 m=1
XM3 iin iin n1 b sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 mult=1 m=1
XM4 iout iin n2 b sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 mult=1 m=1
.ends
