** A 1:4 mirror whose cascodes are 1:2 (test case)
.subckt prim_mirror_cascode_n_1x4 iin iout s b
XM1 n1 n1 s b sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XM2 n2 n1 s b sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 mult=1 m=1
XM3 iin iin n1 b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
XM4 iout iin n2 b sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 mult=1 m=1
.ends
