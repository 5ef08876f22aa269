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
B 5 -102.5 7.5 -97.5 12.5 {name=inp dir=in}
L 4 -100 10 -80 10 {}
T {inp} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=inn dir=in}
L 4 -100 30 -80 30 {}
T {inn} -75 24 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
L 4 80 10 100 10 {}
T {outp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
L 4 80 30 100 30 {}
T {outn} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=cmfb dir=in}
L 4 -100 50 -80 50 {}
T {cmfb} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=rst dir=in}
L 4 -100 150 -80 150 {}
T {rst} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vbn dir=in}
L 4 -100 70 -80 70 {}
T {vbn} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vbncas dir=in}
L 4 -100 90 -80 90 {}
T {vbncas} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vbp dir=in}
L 4 -100 110 -80 110 {}
T {vbp} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vbpcas dir=in}
L 4 -100 130 -80 130 {}
T {vbpcas} -75 124 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vdda dir=inout}
L 4 80 50 100 50 {}
T {vdda} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
L 4 80 70 100 70 {}
T {vss} 75 64 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
