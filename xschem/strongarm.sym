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
strongarm.sym  PMOS-input StrongARM latch with NOR hold latch
--------------------------------------------------------} -120 -160 0 0 0.2 0.2 {hide=true}
P 4 5 -100 -70 100 -70 100 70 -100 70 -100 -70 {}
T {@symname} 0 -95 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -52.5 -117.5 -47.5 {name=inp dir=in}
L 4 -120 -50 -100 -50 {}
T {inp} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=in}
L 4 -120 -30 -100 -30 {}
T {inn} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=clk dir=in}
L 4 -120 -10 -100 -10 {}
T {clk} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=outp dir=out}
L 4 100 -50 120 -50 {}
T {outp} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=outn dir=out}
L 4 100 -30 120 -30 {}
T {outn} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=decp dir=out}
L 4 100 -10 120 -10 {}
T {decp} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=decn dir=out}
L 4 100 10 120 10 {}
T {decn} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vddd dir=inout}
L 4 100 30 120 30 {}
T {vddd} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vss dir=inout}
L 4 100 50 120 50 {}
T {vss} 95 44 0 1 0.2 0.2 {}
