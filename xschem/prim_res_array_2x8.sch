v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_res_array_2x8: test cell of the res_array primitive, iso_pw, eight units.
Label A: four units in parallel, a0 to a1. Label B: four units in series, b0 to b1.
The units sit in one deep n-well whose terminal is vdd, the highest supply, so that the
p-well bodies never forward-bias it. The layout places the units ABBAABBA with one shorted
dummy at each end, tied to vdd; the dummies do not appear here (LVS drops them).
Sizes are typed here only; the layout generator reads them from the netlist.} 0 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=a0}
C {devices/iopin.sym} 40 -270 0 0 {name=p2 lab=a1}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=b0}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=b1}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 300 -250 0 0 {name=RA1
W=2.65
L=26.5
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l1 lab=a0}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l2 lab=a1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l3 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 450 -250 0 0 {name=RA2
W=2.65
L=26.5
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -280 0 1 {name=l4 lab=a0}
C {devices/lab_pin.sym} 450 -220 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 430 -250 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 600 -250 0 0 {name=RA3
W=2.65
L=26.5
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -280 0 1 {name=l7 lab=a0}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l8 lab=a1}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 750 -250 0 0 {name=RA4
W=2.65
L=26.5
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -280 0 1 {name=l10 lab=a0}
C {devices/lab_pin.sym} 750 -220 0 1 {name=l11 lab=a1}
C {devices/lab_pin.sym} 730 -250 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 300 -50 0 0 {name=RB1
W=2.65
L=26.5
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l13 lab=b0}
C {devices/lab_pin.sym} 300 -20 0 1 {name=l14 lab=b_1}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 450 -50 0 0 {name=RB2
W=2.65
L=26.5
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -80 0 1 {name=l16 lab=b_1}
C {devices/lab_pin.sym} 450 -20 0 1 {name=l17 lab=b_2}
C {devices/lab_pin.sym} 430 -50 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 600 -50 0 0 {name=RB3
W=2.65
L=26.5
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l19 lab=b_2}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l20 lab=b_3}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 750 -50 0 0 {name=RB4
W=2.65
L=26.5
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -80 0 1 {name=l22 lab=b_3}
C {devices/lab_pin.sym} 750 -20 0 1 {name=l23 lab=b1}
C {devices/lab_pin.sym} 730 -50 0 0 {name=l24 lab=vdd}
