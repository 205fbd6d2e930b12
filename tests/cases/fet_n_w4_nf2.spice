** The nfet test cell's netlist as xschem writes it (test case)
.subckt prim_fet_n_w4_l0p5_nf2 d g s b
*.PININFO d:B g:B s:B b:B
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
