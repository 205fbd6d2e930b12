** A pfet_01v8_lvt of three fingers of 2 um, nets named as a parent would (test case)
.subckt prim_fet_p_lvt_w16_l1_nf4 out in vdd nw
XM1 out in vdd nw sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=3 mult=1 m=1
.ends
