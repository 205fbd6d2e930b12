** The pfet_01v8_lvt pair test cell's netlist, sizes only (test case)
.subckt prim_diffpair_cc_p_lvt_2d_w8_l0p5 ga gb da db s b
XM1 da ga s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4 mult=1 m=1
XM2 db gb s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4 mult=1 m=1
.ends
