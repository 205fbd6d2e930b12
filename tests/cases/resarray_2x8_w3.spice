** prim_res_array_2x8 netlist with W changed from 2.65 to 3.05 um (test case)
.subckt prim_res_array_2x8 a0 a1 b0 b1 vdd
*.PININFO a0:B a1:B b0:B b1:B vdd:B
XRA1 a1 a0 vdd sky130_fd_pr__res_iso_pw W=3.05 L=26.5 m=1
XRA2 a1 a0 vdd sky130_fd_pr__res_iso_pw W=3.05 L=26.5 m=1
XRA3 a1 a0 vdd sky130_fd_pr__res_iso_pw W=3.05 L=26.5 m=1
XRA4 a1 a0 vdd sky130_fd_pr__res_iso_pw W=3.05 L=26.5 m=1
XRB1 b_1 b0 vdd sky130_fd_pr__res_iso_pw W=3.05 L=26.5 m=1
XRB2 b_2 b_1 vdd sky130_fd_pr__res_iso_pw W=3.05 L=26.5 m=1
XRB3 b_3 b_2 vdd sky130_fd_pr__res_iso_pw W=3.05 L=26.5 m=1
XRB4 b1 b_3 vdd sky130_fd_pr__res_iso_pw W=3.05 L=26.5 m=1
.ends
