* bridge_rdac_probe: the Wheatstone bridge and the 3-bit RDAC of durloom's front end from kit
* resistors, for the review probes in this folder only (not the bridge_rdac cell of the plan,
* which is drawn in xschem and laid out). Rp = sky130_fd_pr__res_iso_pw, Rn and the DAC units =
* sky130_fd_pr__res_xhigh_po, w = 0.69 um. The 1/2-LSB unit is left out.
*
*   arm p: vdd - Rp - sump - Rn - vss        arm n: vdd - Rn - sumn - Rp - vss
*   8 units per summing node, unit k of sump to node dpk, unit k of sumn to node dnk; a bench
*   drives dpk/dnk to VDD or VSS (ideal switches). Code k on sump means k units of sump at VDD
*   and 8 - k units of sumn at VDD (complementary).
*
* Lengths (um) are the design values at tt, 27 degC, 1.8 V:
*   lrp = 67.73: iso_pw w 2.65, mean of the two arms 100 kOhm (the voltage coefficient of the
*        kit card puts the arm-n Rp, with both terminals lower under the VDD well, 2.6 % above
*        the arm-p Rp);
*   lrn = 27.263: xhigh_po 86 kOhm; lun = 317.0: xhigh_po unit 1 MOhm (RDAC 125 kOhm per side).
*   The plan's 100:80:120 kOhm: lrn = 25.361, lun = 304.321 (unit 960 kOhm).
* kp scales iso_pw's drawn length plus its end allowance (dl = 0.52 um), kx the xhigh_po body
* length (l - 0.0592 um); both stand for a sheet spread or a temperature factor that the
* kit section does not give. The heads of xhigh_po (2 x 92 Ohm) are not scaled.
* iso_pw's deep n-well terminal is at vdd (at vss its junction conducts); xhigh_po's sub at vss.
.subckt bridge_rdac_probe vdd vss sump sumn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 lrp=67.73 lrn=27.263 lun=317.0 kp=1 kx=1
* zero-volt sources sense each bridge resistor's current (v.<instance>.vspa#branch and so on)
Vspa vdd rpa 0
XRpa rpa sump vdd sky130_fd_pr__res_iso_pw w=2.65 l={(lrp+0.52)*kp-0.52}
Vsna sump rna 0
XRna rna vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lrn-0.0592)*kx+0.0592}
Vsnb vdd rnb 0
XRnb rnb sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lrn-0.0592)*kx+0.0592}
Vspb sumn rpb 0
XRpb rpb vss vdd sky130_fd_pr__res_iso_pw w=2.65 l={(lrp+0.52)*kp-0.52}
XUp1 dp1 sump vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUp2 dp2 sump vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUp3 dp3 sump vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUp4 dp4 sump vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUp5 dp5 sump vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUp6 dp6 sump vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUp7 dp7 sump vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUp8 dp8 sump vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUn1 dn1 sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUn2 dn2 sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUn3 dn3 sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUn4 dn4 sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUn5 dn5 sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUn6 dn6 sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUn7 dn7 sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
XUn8 dn8 sumn vss sky130_fd_pr__res_xhigh_po w=0.69 l={(lun-0.0592)*kx+0.0592}
.ends bridge_rdac_probe
