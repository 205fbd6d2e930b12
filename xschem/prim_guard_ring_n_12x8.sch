v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_guard_ring_n_12x8: test cell of the guard_ring primitive, an n+ tap ring in an n-well
around a box of 12 x 8 um, tap 0.5 um wide, licon and mcon every 0.6 um, li and met1 over the
tap; the n-well covers the box and stands 0.18 um beyond the tap. The sign-off's LVS refuses a
schematic that holds no device, so the ring holds one transistor, pfet_01v8 W 4 um in two
fingers, L 0.5 um, whose body b is the n-well that the ring taps. The fet brings its own tap
ring (the fet primitive draws none without); only the guard ring's met1 carries the label b.
The ring's sizes are the layout generator's (durloom.cells); the transistor's are typed here
only.} 0 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=d}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=g}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=s}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M1
W=4
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l1 lab=d}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=b}
