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
decode.sym  Three-level DAC switch decoder
--------------------------------------------------------} -120 -200 0 0 0.2 0.2 {hide=true}
P 4 5 -100 -110 100 -110 100 110 -100 110 -100 -110 {}
T {@symname} 0 -135 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -92.5 -117.5 -87.5 {name=hip dir=in}
L 4 -120 -90 -100 -90 {}
T {hip} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=hin dir=in}
L 4 -120 -70 -100 -70 {}
T {hin} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=lop dir=in}
L 4 -120 -50 -100 -50 {}
T {lop} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=lon dir=in}
L 4 -120 -30 -100 -30 {}
T {lon} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=hold dir=in}
L 4 -120 -10 -100 -10 {}
T {hold} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=pa_u dir=out}
L 4 100 -90 120 -90 {}
T {pa_u} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=pa_d dir=out}
L 4 100 -70 120 -70 {}
T {pa_d} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=pb_u dir=out}
L 4 100 -50 120 -50 {}
T {pb_u} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=pb_d dir=out}
L 4 100 -30 120 -30 {}
T {pb_d} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=na_u dir=out}
L 4 100 -10 120 -10 {}
T {na_u} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=na_d dir=out}
L 4 100 10 120 10 {}
T {na_d} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=nb_u dir=out}
L 4 100 30 120 30 {}
T {nb_u} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=nb_d dir=out}
L 4 100 50 120 50 {}
T {nb_d} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vddd dir=inout}
L 4 100 70 120 70 {}
T {vddd} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vss dir=inout}
L 4 100 90 120 90 {}
T {vss} 95 84 0 1 0.2 0.2 {}
