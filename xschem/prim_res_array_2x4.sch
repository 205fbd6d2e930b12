v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_res_array_2x4: test cell of the res_array primitive, xhigh_po_1p41, four units.
Label A: two units in series, a0 to a1. Label B: two units in parallel, b0 to b1.
Bodies sit on the p-substrate, tapped to vss. The layout places the units ABBA with
one shorted dummy at each end; the dummies do not appear here (LVS drops them).
Sizes are typed here only; the layout generator reads them from the netlist.} 0 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=a0}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=a1}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=b0}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=b1}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -250 0 0 {name=RA1
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l1 lab=a0}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l2 lab=a_mid}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -100 0 0 {name=RA2
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l4 lab=a_mid}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 -250 0 0 {name=RB1
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l7 lab=b0}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l8 lab=b1}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 650 -250 0 0 {name=RB2
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 650 -280 0 1 {name=l10 lab=b0}
C {devices/lab_pin.sym} 650 -220 0 1 {name=l11 lab=b1}
C {devices/lab_pin.sym} 630 -250 0 0 {name=l12 lab=vss}
