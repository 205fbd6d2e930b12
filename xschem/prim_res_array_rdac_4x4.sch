v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {prim_res_array_rdac_4x4: test cell of the res_array primitive as an RDAC lays it out,
xhigh_po_1p41, sixteen units. Labels A, B, C and E (D marks dummies): each four units in
series, from x0 to x1. The layout places the units AABBCCEEEECCBBAA, each label in two mirrored
chunks of two, with one shorted dummy at each end; each chain's middle net runs from its left
chunk to its right one. Bodies sit on the p-substrate, tapped to vss; the dummies do not appear
here (LVS drops them). Sizes are typed here only; the layout generator reads them from the
netlist.} 0 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -480 0 0 {name=p1 lab=a0}
C {devices/iopin.sym} 40 -450 0 0 {name=p2 lab=a1}
C {devices/iopin.sym} 40 -420 0 0 {name=p3 lab=b0}
C {devices/iopin.sym} 40 -390 0 0 {name=p4 lab=b1}
C {devices/iopin.sym} 40 -360 0 0 {name=p5 lab=c0}
C {devices/iopin.sym} 40 -330 0 0 {name=p6 lab=c1}
C {devices/iopin.sym} 40 -300 0 0 {name=p7 lab=e0}
C {devices/iopin.sym} 40 -270 0 0 {name=p8 lab=e1}
C {devices/iopin.sym} 40 -240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -700 0 0 {name=RA1
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l1 lab=a0}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l2 lab=a_m1}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -550 0 0 {name=RA2
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -580 0 1 {name=l4 lab=a_m1}
C {devices/lab_pin.sym} 300 -520 0 1 {name=l5 lab=a_m2}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -400 0 0 {name=RA3
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l7 lab=a_m2}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l8 lab=a_m3}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -250 0 0 {name=RA4
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l10 lab=a_m3}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l11 lab=a1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 -700 0 0 {name=RB1
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -730 0 1 {name=l13 lab=b0}
C {devices/lab_pin.sym} 500 -670 0 1 {name=l14 lab=b_m1}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 -550 0 0 {name=RB2
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -580 0 1 {name=l16 lab=b_m1}
C {devices/lab_pin.sym} 500 -520 0 1 {name=l17 lab=b_m2}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 -400 0 0 {name=RB3
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l19 lab=b_m2}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l20 lab=b_m3}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 -250 0 0 {name=RB4
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l22 lab=b_m3}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l23 lab=b1}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 -700 0 0 {name=RC1
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -730 0 1 {name=l25 lab=c0}
C {devices/lab_pin.sym} 700 -670 0 1 {name=l26 lab=c_m1}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 -550 0 0 {name=RC2
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -580 0 1 {name=l28 lab=c_m1}
C {devices/lab_pin.sym} 700 -520 0 1 {name=l29 lab=c_m2}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 -400 0 0 {name=RC3
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l31 lab=c_m2}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l32 lab=c_m3}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 -250 0 0 {name=RC4
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l34 lab=c_m3}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l35 lab=c1}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 -700 0 0 {name=RE1
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l37 lab=e0}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l38 lab=e_m1}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 -550 0 0 {name=RE2
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -580 0 1 {name=l40 lab=e_m1}
C {devices/lab_pin.sym} 900 -520 0 1 {name=l41 lab=e_m2}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 -400 0 0 {name=RE3
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l43 lab=e_m2}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l44 lab=e_m3}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 -250 0 0 {name=RE4
L=10
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l46 lab=e_m3}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l47 lab=e1}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l48 lab=vss}
