v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_fet_p_lvt_w16_l1_nf4: test cell of the fet primitive, pfet_01v8_lvt, W 16 um in four
fingers of 4 um, L 1 um. The body is the n-well, tapped by the ring to b. The layout brings
the drain out on top, the gate and the source at the bottom, and adds one dummy finger at
each end, its gate, drain and source on s; the dummies do not appear here (LVS drops them).
Sizes are typed here only; the layout generator reads them from the netlist.} 0 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=d}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=s}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=M1
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l1 lab=s}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=d}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=b}
