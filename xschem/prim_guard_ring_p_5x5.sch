v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_guard_ring_p_5x5: test cell of the guard_ring primitive, a p+ tap ring on the substrate
around a box of 5 x 5 um, tap 0.3 um wide, licon and mcon every 0.5 um, li and met1 over the
tap. The sign-off's LVS refuses a schematic that holds no device, so the ring holds one small
transistor, nfet_01v8 W 1 um L 0.5 um, whose body b is the substrate that the ring taps. The fet
brings its own tap ring (the fet primitive draws none without); only the guard ring's met1
carries the label b. The ring's sizes are the layout generator's (durloom.cells); the
transistor's are typed here only.} 0 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=d}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=s}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M1
W=1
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l1 lab=d}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=b}
