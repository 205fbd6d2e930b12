** A pfet_01v8_lvt at L = 0.345 um, 5 nm under its minimum (test case)
.subckt prim_fet_p_lvt_w16_l1_nf4 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.345 W=16 nf=4 mult=1 m=1
.ends
