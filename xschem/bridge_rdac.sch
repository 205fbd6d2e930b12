v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bridge_rdac: the Wheatstone bridge and the 3-bit RDAC of the front end (durloom design note,
section 2), the cell the benches measure: both summing nodes are ports. The bridge's and the
RDAC's sizes are in their own schematics (bridge.sch and rdac.sch, both written from the
resistor study's units).} 0 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} 40 -510 0 0 {name=p4 lab=sumn}
C {devices/iopin.sym} 40 -480 0 0 {name=p5 lab=d0p}
C {devices/iopin.sym} 40 -450 0 0 {name=p6 lab=d1p}
C {devices/iopin.sym} 40 -420 0 0 {name=p7 lab=d2p}
C {devices/iopin.sym} 40 -390 0 0 {name=p8 lab=d3p}
C {devices/iopin.sym} 40 -360 0 0 {name=p9 lab=d4p}
C {devices/iopin.sym} 40 -330 0 0 {name=p10 lab=d5p}
C {devices/iopin.sym} 40 -300 0 0 {name=p11 lab=d6p}
C {devices/iopin.sym} 40 -270 0 0 {name=p12 lab=d7p}
C {devices/iopin.sym} 40 -240 0 0 {name=p13 lab=d0n}
C {devices/iopin.sym} 40 -210 0 0 {name=p14 lab=d1n}
C {devices/iopin.sym} 40 -180 0 0 {name=p15 lab=d2n}
C {devices/iopin.sym} 40 -150 0 0 {name=p16 lab=d3n}
C {devices/iopin.sym} 40 -120 0 0 {name=p17 lab=d4n}
C {devices/iopin.sym} 40 -90 0 0 {name=p18 lab=d5n}
C {devices/iopin.sym} 40 -60 0 0 {name=p19 lab=d6n}
C {devices/iopin.sym} 40 -30 0 0 {name=p20 lab=d7n}
C {devices/iopin.sym} 40 0 0 0 {name=p21 lab=dh}
C {bridge.sym} 400 -400 0 0 {name=xbridge}
C {devices/lab_pin.sym} 400 -460 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 400 -340 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l103 lab=sump}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l104 lab=sumn}
C {rdac.sym} 700 -500 0 0 {name=xrdac}
C {devices/lab_pin.sym} 700 -520 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l107 lab=sump}
C {devices/lab_pin.sym} 800 -460 0 1 {name=l108 lab=sumn}
C {devices/lab_pin.sym} 600 -480 0 0 {name=l109 lab=d0p}
C {devices/lab_pin.sym} 600 -460 0 0 {name=l110 lab=d1p}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l111 lab=d2p}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l112 lab=d3p}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l113 lab=d4p}
C {devices/lab_pin.sym} 600 -380 0 0 {name=l114 lab=d5p}
C {devices/lab_pin.sym} 600 -360 0 0 {name=l115 lab=d6p}
C {devices/lab_pin.sym} 600 -340 0 0 {name=l116 lab=d7p}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l117 lab=d0n}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l118 lab=d1n}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l119 lab=d2n}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l120 lab=d3n}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l121 lab=d4n}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l122 lab=d5n}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l123 lab=d6n}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l124 lab=d7n}
C {devices/lab_pin.sym} 600 -160 0 0 {name=l125 lab=dh}
