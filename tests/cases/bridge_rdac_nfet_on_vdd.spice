** xschem netlist of xschem/bridge_rdac.sch as built (test case, tests/cases), MNp0's source on vdd
.subckt bridge_rdac vdd vss sump sumn d0p d1p d2p d3p d4p d5p d6p d7p d0n d1n d2n d3n d4n d5n d6n d7n dh
*.PININFO vdd:B vss:B sump:B sumn:B d0p:B d1p:B d2p:B d3p:B d4p:B d5p:B d6p:B d7p:B d0n:B d1n:B d2n:B d3n:B d4n:B d5n:B d6n:B
*+ d7n:B dh:B
xbridge vdd vss sump sumn bridge
xrdac vdd vss sump sumn d0p d1p d2p d3p d4p d5p d6p d7p d0n d1n d2n d3n d4n d5n d6n d7n dh rdac
.ends

* expanding   symbol:  bridge.sym # of pins=4
.subckt bridge vdd vss sump sumn
*.PININFO vdd:B vss:B sump:B sumn:B
XRP1_1 p1m1 vdd vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_2 p1m2 p1m1 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_3 p1m3 p1m2 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_4 p1m4 p1m3 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_5 p1m5 p1m4 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_6 p1m6 p1m5 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_7 p1m7 p1m6 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP1_8 sump p1m7 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRN1_1 n1m1 sump vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_2 n1m2 n1m1 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_3 n1m3 n1m2 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_4 n1m4 n1m3 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_5 n1m5 n1m4 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_6 n1m6 n1m5 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_7 n1m7 n1m6 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN1_8 vss n1m7 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_1 n2m1 vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_2 n2m2 n2m1 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_3 n2m3 n2m2 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_4 n2m4 n2m3 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_5 n2m5 n2m4 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_6 n2m6 n2m5 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_7 n2m7 n2m6 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRN2_8 sumn n2m7 vss sky130_fd_pr__res_xhigh_po_1p41 L=24.24 mult=1 m=1
XRP2_1 p2m1 sumn vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_2 p2m2 p2m1 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_3 p2m3 p2m2 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_4 p2m4 p2m3 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_5 p2m5 p2m4 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_6 p2m6 p2m5 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_7 p2m7 p2m6 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
XRP2_8 vss p2m7 vdd sky130_fd_pr__res_iso_pw W=2.65 L=27.24 m=1
.ends


* expanding   symbol:  rdac.sym # of pins=21
.subckt rdac vdd vss sump sumn d0p d1p d2p d3p d4p d5p d6p d7p d0n d1n d2n d3n d4n d5n d6n d7n dh
*.PININFO vdd:B vss:B sump:B sumn:B d0p:B d1p:B d2p:B d3p:B d4p:B d5p:B d6p:B d7p:B d0n:B d1n:B d2n:B d3n:B d4n:B d5n:B d6n:B
*+ d7n:B dh:B
XMPp0 up0 d0p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNp0 up0 d0p vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRP0_1 up0_1 up0 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP0_2 up0_2 up0_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP0_3 up0_3 up0_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP0_4 up0_4 up0_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP0_5 up0_5 up0_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP0_6 up0_6 up0_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP0_7 up0_7 up0_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP0_8 sump up0_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPp1 up1 d1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNp1 up1 d1p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRP1_1 up1_1 up1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP1_2 up1_2 up1_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP1_3 up1_3 up1_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP1_4 up1_4 up1_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP1_5 up1_5 up1_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP1_6 up1_6 up1_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP1_7 up1_7 up1_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP1_8 sump up1_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPp2 up2 d2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNp2 up2 d2p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRP2_1 up2_1 up2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP2_2 up2_2 up2_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP2_3 up2_3 up2_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP2_4 up2_4 up2_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP2_5 up2_5 up2_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP2_6 up2_6 up2_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP2_7 up2_7 up2_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP2_8 sump up2_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPp3 up3 d3p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNp3 up3 d3p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRP3_1 up3_1 up3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP3_2 up3_2 up3_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP3_3 up3_3 up3_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP3_4 up3_4 up3_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP3_5 up3_5 up3_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP3_6 up3_6 up3_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP3_7 up3_7 up3_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP3_8 sump up3_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPp4 up4 d4p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNp4 up4 d4p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRP4_1 up4_1 up4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP4_2 up4_2 up4_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP4_3 up4_3 up4_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP4_4 up4_4 up4_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP4_5 up4_5 up4_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP4_6 up4_6 up4_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP4_7 up4_7 up4_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP4_8 sump up4_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPp5 up5 d5p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNp5 up5 d5p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRP5_1 up5_1 up5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP5_2 up5_2 up5_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP5_3 up5_3 up5_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP5_4 up5_4 up5_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP5_5 up5_5 up5_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP5_6 up5_6 up5_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP5_7 up5_7 up5_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP5_8 sump up5_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPp6 up6 d6p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNp6 up6 d6p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRP6_1 up6_1 up6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP6_2 up6_2 up6_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP6_3 up6_3 up6_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP6_4 up6_4 up6_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP6_5 up6_5 up6_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP6_6 up6_6 up6_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP6_7 up6_7 up6_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP6_8 sump up6_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPp7 up7 d7p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNp7 up7 d7p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRP7_1 up7_1 up7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP7_2 up7_2 up7_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP7_3 up7_3 up7_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP7_4 up7_4 up7_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP7_5 up7_5 up7_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP7_6 up7_6 up7_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP7_7 up7_7 up7_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRP7_8 sump up7_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPHp hp dh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNHp hp dh vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRHPA_1 hpa_1 hp vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPA_2 hpa_2 hpa_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPA_3 hpa_3 hpa_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPA_4 hpa_4 hpa_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPA_5 hpa_5 hpa_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPA_6 hpa_6 hpa_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPA_7 hpa_7 hpa_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPA_8 hpm hpa_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPB_1 hpb_1 hpm vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPB_2 hpb_2 hpb_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPB_3 hpb_3 hpb_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPB_4 hpb_4 hpb_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPB_5 hpb_5 hpb_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPB_6 hpb_6 hpb_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPB_7 hpb_7 hpb_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHPB_8 sump hpb_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPn0 un0 d0n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNn0 un0 d0n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRN0_1 un0_1 un0 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN0_2 un0_2 un0_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN0_3 un0_3 un0_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN0_4 un0_4 un0_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN0_5 un0_5 un0_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN0_6 un0_6 un0_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN0_7 un0_7 un0_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN0_8 sumn un0_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPn1 un1 d1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNn1 un1 d1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRN1_1 un1_1 un1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN1_2 un1_2 un1_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN1_3 un1_3 un1_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN1_4 un1_4 un1_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN1_5 un1_5 un1_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN1_6 un1_6 un1_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN1_7 un1_7 un1_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN1_8 sumn un1_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPn2 un2 d2n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNn2 un2 d2n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRN2_1 un2_1 un2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN2_2 un2_2 un2_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN2_3 un2_3 un2_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN2_4 un2_4 un2_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN2_5 un2_5 un2_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN2_6 un2_6 un2_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN2_7 un2_7 un2_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN2_8 sumn un2_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPn3 un3 d3n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNn3 un3 d3n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRN3_1 un3_1 un3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN3_2 un3_2 un3_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN3_3 un3_3 un3_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN3_4 un3_4 un3_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN3_5 un3_5 un3_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN3_6 un3_6 un3_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN3_7 un3_7 un3_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN3_8 sumn un3_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPn4 un4 d4n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNn4 un4 d4n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRN4_1 un4_1 un4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN4_2 un4_2 un4_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN4_3 un4_3 un4_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN4_4 un4_4 un4_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN4_5 un4_5 un4_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN4_6 un4_6 un4_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN4_7 un4_7 un4_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN4_8 sumn un4_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPn5 un5 d5n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNn5 un5 d5n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRN5_1 un5_1 un5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN5_2 un5_2 un5_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN5_3 un5_3 un5_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN5_4 un5_4 un5_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN5_5 un5_5 un5_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN5_6 un5_6 un5_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN5_7 un5_7 un5_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN5_8 sumn un5_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPn6 un6 d6n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNn6 un6 d6n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRN6_1 un6_1 un6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN6_2 un6_2 un6_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN6_3 un6_3 un6_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN6_4 un6_4 un6_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN6_5 un6_5 un6_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN6_6 un6_6 un6_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN6_7 un6_7 un6_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN6_8 sumn un6_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPn7 un7 d7n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNn7 un7 d7n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRN7_1 un7_1 un7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN7_2 un7_2 un7_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN7_3 un7_3 un7_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN7_4 un7_4 un7_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN7_5 un7_5 un7_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN7_6 un7_6 un7_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN7_7 un7_7 un7_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRN7_8 sumn un7_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPHn hn dhb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNHn hn dhb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XRHNA_1 hna_1 hn vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNA_2 hna_2 hna_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNA_3 hna_3 hna_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNA_4 hna_4 hna_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNA_5 hna_5 hna_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNA_6 hna_6 hna_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNA_7 hna_7 hna_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNA_8 hnm hna_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNB_1 hnb_1 hnm vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNB_2 hnb_2 hnb_1 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNB_3 hnb_3 hnb_2 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNB_4 hnb_4 hnb_3 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNB_5 hnb_5 hnb_4 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNB_6 hnb_6 hnb_5 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNB_7 hnb_7 hnb_6 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XRHNB_8 sumn hnb_7 vss sky130_fd_pr__res_xhigh_po_1p41 L=250.46 mult=1 m=1
XMPHB dhb dh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNHB dhb dh vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)'
+ ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

