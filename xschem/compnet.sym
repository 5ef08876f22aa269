v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {--------------------------------------------------------
compnet.sym  Comparator sampling and threshold network
--------------------------------------------------------} -120 -240 0 0 0.2 0.2 {hide=true}
P 4 5 -100 -150 100 -150 100 150 -100 150 -100 -150 {}
T {@symname} 0 -175 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 155 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -132.5 -117.5 -127.5 {name=inp dir=in}
L 4 -120 -130 -100 -130 {}
T {inp} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=inn dir=in}
L 4 -120 -110 -100 -110 {}
T {inn} -95 -116 0 0 0.2 0.2 {}
B 5 117.5 -132.5 122.5 -127.5 {name=latp dir=out}
L 4 100 -130 120 -130 {}
T {latp} 95 -136 0 1 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=latn dir=out}
L 4 100 -110 120 -110 {}
T {latn} 95 -116 0 1 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=gp dir=in}
L 4 -120 -90 -100 -90 {}
T {gp} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=gn dir=in}
L 4 -120 -70 -100 -70 {}
T {gn} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=pse dir=in}
L 4 -120 -50 -100 -50 {}
T {pse} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ph dir=in}
L 4 -120 -30 -100 -30 {}
T {ph} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=u1p dir=in}
L 4 -120 -10 -100 -10 {}
T {u1p} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=d1p dir=in}
L 4 -120 10 -100 10 {}
T {d1p} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=u1n dir=in}
L 4 -120 30 -100 30 {}
T {u1n} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=d1n dir=in}
L 4 -120 50 -100 50 {}
T {d1n} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=u2p dir=in}
L 4 -120 70 -100 70 {}
T {u2p} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=d2p dir=in}
L 4 -120 90 -100 90 {}
T {d2p} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=u2n dir=in}
L 4 -120 110 -100 110 {}
T {u2n} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=d2n dir=in}
L 4 -120 130 -100 130 {}
T {d2n} -95 124 0 0 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=vrefp dir=inout}
L 4 100 -90 120 -90 {}
T {vrefp} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=vrefn dir=inout}
L 4 100 -70 120 -70 {}
T {vrefn} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vcmx dir=inout}
L 4 100 -50 120 -50 {}
T {vcmx} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vdda dir=inout}
L 4 100 -30 120 -30 {}
T {vdda} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vss dir=inout}
L 4 100 -10 120 -10 {}
T {vss} 95 -16 0 1 0.2 0.2 {}
