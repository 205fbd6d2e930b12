v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_diffpair_cc_n_w8_l1: test cell of the diffpair_cc primitive, nfet_01v8, pattern ABBA
in one row, a dummy unit at each end, a p+ tap guard ring around the pair. M1 is transistor A
(gate ga, drain da), M2 is B (gate gb, drain db), on the common source s and the body b (the
substrate, which the units' rings and the guard ring tap). Each is W 8 um in four fingers of
2 um, L 1 um: two units of two fingers. The dummies do not appear here (LVS drops them). Sizes
are typed here only; the layout generator reads them from the netlist.} 0 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=ga}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=gb}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=da}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=db}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=s}
C {devices/iopin.sym} 40 -150 0 0 {name=p6 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M1
W=8
L=1
nf=4
mult=1
ad="'int((nf+1)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l1 lab=da}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l2 lab=ga}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M2
W=8
L=1
nf=4
mult=1
ad="'int((nf+1)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l5 lab=db}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l8 lab=b}
