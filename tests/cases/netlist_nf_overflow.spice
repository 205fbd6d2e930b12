** A netlist whose MOS nf is written 1e999 (test case)
.subckt cell_a d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1e999 mult=1 m=1
.ends
