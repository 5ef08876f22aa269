v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 180 80 180 {}
L 4 -80 -10 -80 180 {}
L 4 80 -10 80 180 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ibias dir=in}
L 4 -100 10 -80 10 {}
T {ibias} -75 4 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vbn dir=out}
L 4 80 10 100 10 {}
T {vbn} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vbncas dir=out}
L 4 80 30 100 30 {}
T {vbncas} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vbp dir=out}
L 4 80 50 100 50 {}
T {vbp} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vbpcas dir=out}
L 4 80 70 100 70 {}
T {vbpcas} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vcmx dir=out}
L 4 80 90 100 90 {}
T {vcmx} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=vbref1 dir=out}
L 4 80 110 100 110 {}
T {vbref1} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=vbref2 dir=out}
L 4 80 130 100 130 {}
T {vbref2} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=vdda dir=inout}
L 4 80 150 100 150 {}
T {vdda} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=vss dir=inout}
L 4 80 170 100 170 {}
T {vss} 75 164 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
