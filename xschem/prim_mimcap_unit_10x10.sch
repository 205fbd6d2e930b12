v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_mimcap_unit_10x10: one bare unit of the mimcap_array primitive, cap_mim_m3_1.
One unit of 10 x 10 um, the size of the array's units, from top to bot.
The layout is the generator's unit as the array places it, with its met4 over the top plate,
and no wiring. Its extraction gives the wire capacitance between the plates of one unit.
Sizes are typed here only; the layout generator reads them from the netlist.} 0 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=top}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=CU
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l1 lab=top}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l2 lab=bot}
