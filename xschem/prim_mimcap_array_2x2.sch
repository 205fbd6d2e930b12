v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_mimcap_array_2x2: test cell of the mimcap_array primitive, cap_mim_m3_1.
Capacitor A: 2 units of 10 x 10 um in parallel, a_top to a_bot. Capacitor B: the same, b_top to b_bot.
The layout places the units AB/BA (rows from the bottom) inside a ring of dummy units whose
plates are shorted (LVS drops them), and a p+ tap ring on vss around the whole.
Sizes are typed here only; the layout generator reads them from the netlist.} 0 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=a_top}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=a_bot}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=b_top}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=b_bot}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=CA
W=10
L=10
MF=2
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l1 lab=a_top}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l2 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -250 0 0 {name=CB
W=10
L=10
MF=2
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l3 lab=b_top}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l4 lab=b_bot}
