v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_mirror_cascode_n_1x4: test cell of the mirror_cascode primitive, nfet_01v8, simple
cascode mirror 1:4, each row BBABB (one input unit at the centre, four output units). M1 and M3 are the input, diode-connected at both levels (M1 gate and drain on n1, M3 gate and
drain on iin); M2 and M4 the output, M4's drain on iout. The rail is s; every body is b (the
substrate, which the units' rings tap). The mirror's units are w 2 um, L 1 um; the cascodes' w 2 um,
L 0.5 um; one finger each. A dummy unit at each end of each row does not appear here (LVS drops
it). Sizes are typed here only; the layout generator reads them from the netlist.} 0 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=iout}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=s}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M1
W=2
L=1
nf=1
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M2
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
C {devices/lab_pin.sym} 620 -280 0 1 {name=l5 lab=n2}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l8 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=M3
W=2
L=0.5
nf=1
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
C {devices/lab_pin.sym} 320 -480 0 1 {name=l9 lab=iin}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l10 lab=iin}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l12 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=M4
W=8
L=0.5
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
C {devices/lab_pin.sym} 620 -480 0 1 {name=l13 lab=iout}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l14 lab=iin}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l15 lab=n2}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l16 lab=b}
