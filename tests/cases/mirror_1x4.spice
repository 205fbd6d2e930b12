** The 1:4 cascode mirror test cell's netlist, sizes only, devices out of order (test case)
.subckt prim_mirror_cascode_n_1x4 iin iout s b
XM4 iout iin x2 b sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 mult=1 m=1
XM2 x2 x1 s b sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 mult=1 m=1
XM3 iin iin x1 b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
XM1 x1 x1 s b sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
.ends
