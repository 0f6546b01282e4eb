v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 40 -130 40 {}
L 4 130 -40 150 -40 {}
L 4 130 40 150 40 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 0 80 0 100 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inp dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=inn dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=outp dir=out}
B 5 147.5 37.5 152.5 42.5 {name=outn dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=phi dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=phib dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inp} -125 -47 0 0 0.2 0.2 {}
T {inn} -125 33 0 0 0.2 0.2 {}
T {outp} 125 -47 0 1 0.2 0.2 {}
T {outn} 125 33 0 1 0.2 0.2 {}
T {phi} -40 -75 0 0 0.2 0.2 {}
T {phib} 40 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 135 -95 0 0 0.2 0.2 {}
