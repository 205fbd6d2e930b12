v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bridge: the Wheatstone bridge of the front end (durloom design note, section 2), two arms:
vdd - Rp - sump - Rn - vss and vdd - Rn - sumn - Rp - vss.
Rp: iso_pw, two units in series per arm; deep n-well terminal to vdd.
Rn: xhigh_po_1p41, two units in series per arm; substrate terminal to vss.
Unit sizes are the resistor temperature study's proposal and are typed in the instances only:
the layout generator (durloom/blocks/bridge.py) reads them from the netlist.} 0 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -640 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} 40 -610 0 0 {name=p4 lab=sumn}
C {sky130_fd_pr/res_iso_pw.sym} 300 -700 0 0 {name=RP1A
W=2.65
L=34.18
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l2 lab=p1m}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l3 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 300 -580 0 0 {name=RP1B
W=2.65
L=34.18
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -610 0 1 {name=l4 lab=p1m}
C {devices/lab_pin.sym} 300 -550 0 1 {name=l5 lab=sump}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -460 0 0 {name=RN1A
L=30.13
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -490 0 1 {name=l7 lab=sump}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l8 lab=n1m}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 -340 0 0 {name=RN1B
L=30.13
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l10 lab=n1m}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 -700 0 0 {name=RN2A
L=30.13
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -730 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 700 -670 0 1 {name=l14 lab=n2m}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 -580 0 0 {name=RN2B
L=30.13
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -610 0 1 {name=l16 lab=n2m}
C {devices/lab_pin.sym} 700 -550 0 1 {name=l17 lab=sumn}
C {devices/lab_pin.sym} 680 -580 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_iso_pw.sym} 700 -460 0 0 {name=RP2A
W=2.65
L=34.18
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -490 0 1 {name=l19 lab=sumn}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l20 lab=p2m}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/res_iso_pw.sym} 700 -340 0 0 {name=RP2B
W=2.65
L=34.18
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l22 lab=p2m}
C {devices/lab_pin.sym} 700 -310 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l24 lab=vdd}
