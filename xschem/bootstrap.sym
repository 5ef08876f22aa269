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
bootstrap.sym
clock-bootstrapped switch gate drive
------------------------------------------------------------} -80 90 0 0 0.3 0.3 {}
B 4 -80 -20 80 60 {}
T {@symname} -40 65 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=out}
L 4 80 0 100 0 {}
T {gate} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ph dir=in}
L 4 -100 20 -80 20 {}
T {ph} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ph_b dir=in}
L 4 -100 40 -80 40 {}
T {ph_b} -75 34 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdda dir=inout}
L 4 80 20 100 20 {}
T {vdda} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
