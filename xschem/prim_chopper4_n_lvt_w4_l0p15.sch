v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_chopper4_n_lvt_w4_l0p15: test cell of the chopper4 primitive at the chosen size, four
nfet_01v8_lvt switches W 4 um L 0.15 um. On phi1 M1 joins a-c and M2 b-d; on phi2 M3 joins a-d
and M4 b-c. Bodies on vss (the substrate). The size is the one reports/chopper_sizing.md chooses
for an input common mode of VDD/2. Sizes are typed here only; the layout generator reads them
from the netlist.} 0 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=b}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=c}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=d}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=phi1}
C {devices/iopin.sym} 40 -150 0 0 {name=p6 lab=phi2}
C {devices/iopin.sym} 40 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=M1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l1 lab=c}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l2 lab=phi1}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=M2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l5 lab=d}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l6 lab=phi1}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -250 0 0 {name=M3
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l9 lab=d}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l10 lab=phi2}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -250 0 0 {name=M4
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l13 lab=c}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l14 lab=phi2}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l16 lab=vss}
