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
T {------------------------------------------------------------
clockgen.sym
two-phase clock with early and latch phases
------------------------------------------------------------} -80 370 0 0 0.3 0.3 {}
B 4 -80 -20 80 340 {}
T {@symname} -40 345 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ph1 dir=out}
L 4 80 0 100 0 {}
T {ph1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ph1_b dir=out}
L 4 80 20 100 20 {}
T {ph1_b} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ph1e dir=out}
L 4 80 40 100 40 {}
T {ph1e} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ph1e_b dir=out}
L 4 80 60 100 60 {}
T {ph1e_b} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=ph2 dir=out}
L 4 80 80 100 80 {}
T {ph2} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=ph2_b dir=out}
L 4 80 100 100 100 {}
T {ph2_b} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=ph2e dir=out}
L 4 80 120 100 120 {}
T {ph2e} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=ph2e_b dir=out}
L 4 80 140 100 140 {}
T {ph2e_b} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=lat1 dir=out}
L 4 80 160 100 160 {}
T {lat1} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=lat2 dir=out}
L 4 80 180 100 180 {}
T {lat2} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=clkd dir=out}
L 4 80 200 100 200 {}
T {clkd} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=ph1r dir=out}
L 4 80 220 100 220 {}
T {ph1r} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=ph1r_b dir=out}
L 4 80 240 100 240 {}
T {ph1r_b} 75 234 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=ph2r dir=out}
L 4 80 260 100 260 {}
T {ph2r} 75 254 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=ph2r_b dir=out}
L 4 80 280 100 280 {}
T {ph2r_b} 75 274 0 1 0.2 0.2 {}
B 5 97.5 297.5 102.5 302.5 {name=vddd dir=inout}
L 4 80 300 100 300 {}
T {vddd} 75 294 0 1 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=vss dir=inout}
L 4 80 320 100 320 {}
T {vss} 75 314 0 1 0.2 0.2 {}
