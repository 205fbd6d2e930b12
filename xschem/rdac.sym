v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 360 {}
L 4 80 360 -80 360 {}
L 4 -80 360 -80 0 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=vdd dir=inout}
T {vdd} 4 -32 0 0 0.12 0.12 {}
B 5 -2.5 377.5 2.5 382.5 {name=vss dir=inout}
T {vss} 4 368 0 0 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=sump dir=inout}
T {sump} 104 8 0 0 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=sumn dir=inout}
T {sumn} 104 28 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=d0p dir=inout}
T {d0p} -96 8 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=d1p dir=inout}
T {d1p} -96 28 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=d2p dir=inout}
T {d2p} -96 48 0 0 0.12 0.12 {}
B 5 -102.5 77.5 -97.5 82.5 {name=d3p dir=inout}
T {d3p} -96 68 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=d4p dir=inout}
T {d4p} -96 88 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=d5p dir=inout}
T {d5p} -96 108 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=d6p dir=inout}
T {d6p} -96 128 0 0 0.12 0.12 {}
B 5 -102.5 157.5 -97.5 162.5 {name=d7p dir=inout}
T {d7p} -96 148 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=d0n dir=inout}
T {d0n} -96 168 0 0 0.12 0.12 {}
B 5 -102.5 197.5 -97.5 202.5 {name=d1n dir=inout}
T {d1n} -96 188 0 0 0.12 0.12 {}
B 5 -102.5 217.5 -97.5 222.5 {name=d2n dir=inout}
T {d2n} -96 208 0 0 0.12 0.12 {}
B 5 -102.5 237.5 -97.5 242.5 {name=d3n dir=inout}
T {d3n} -96 228 0 0 0.12 0.12 {}
B 5 -102.5 257.5 -97.5 262.5 {name=d4n dir=inout}
T {d4n} -96 248 0 0 0.12 0.12 {}
B 5 -102.5 277.5 -97.5 282.5 {name=d5n dir=inout}
T {d5n} -96 268 0 0 0.12 0.12 {}
B 5 -102.5 297.5 -97.5 302.5 {name=d6n dir=inout}
T {d6n} -96 288 0 0 0.12 0.12 {}
B 5 -102.5 317.5 -97.5 322.5 {name=d7n dir=inout}
T {d7n} -96 308 0 0 0.12 0.12 {}
B 5 -102.5 337.5 -97.5 342.5 {name=dh dir=inout}
T {dh} -96 328 0 0 0.12 0.12 {}
T {@symname} -30 -15 0 0 0.2 0.2 {}
T {@name} 85 -20 0 0 0.2 0.2 {}
