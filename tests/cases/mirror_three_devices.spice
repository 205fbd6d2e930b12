** A mirror without its output cascode (test case)
.subckt prim_mirror_cascode_n_1x1 iin iout s b
XM1 n1 n1 s b sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 mult=1 m=1
XM2 iout n1 s b sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 mult=1 m=1
XM3 iin iin n1 b sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 mult=1 m=1
.ends
