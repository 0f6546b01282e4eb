v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -200 -120 200 -120 {}
L 4 -200 160 200 160 {}
L 4 -200 -120 -200 160 {}
L 4 200 -120 200 160 {}
L 4 -220 -80 -200 -80 {}
B 5 -222.5 -82.5 -217.5 -77.5 {name=inp dir=in}
T {inp} -195 -87 0 0 0.2 0.2 {}
L 4 -220 -40 -200 -40 {}
B 5 -222.5 -42.5 -217.5 -37.5 {name=inn dir=in}
T {inn} -195 -47 0 0 0.2 0.2 {}
L 4 220 -80 200 -80 {}
B 5 217.5 -82.5 222.5 -77.5 {name=outp dir=out}
T {outp} 195 -87 0 1 0.2 0.2 {}
L 4 220 -40 200 -40 {}
B 5 217.5 -42.5 222.5 -37.5 {name=outn dir=out}
T {outn} 195 -47 0 1 0.2 0.2 {}
L 4 -160 -140 -160 -120 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=vdd dir=inout}
T {vdd} -165 -115 0 0 0.2 0.2 {}
L 4 -120 -140 -120 -120 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=iref dir=inout}
T {iref} -125 -115 0 0 0.2 0.2 {}
L 4 -80 -140 -80 -120 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=vcm dir=in}
T {vcm} -85 -115 0 0 0.2 0.2 {}
L 4 -160 180 -160 160 {}
B 5 -162.5 177.5 -157.5 182.5 {name=vss dir=inout}
T {vss} -165 140 0 0 0.2 0.2 {}
L 4 -120 180 -120 160 {}
B 5 -122.5 177.5 -117.5 182.5 {name=az dir=in}
T {az} -123 150 0 0 0.2 0.2 {}
L 4 -100 180 -100 160 {}
B 5 -102.5 177.5 -97.5 182.5 {name=azb dir=in}
T {azb} -103 150 0 0 0.2 0.2 {}
L 4 -80 180 -80 160 {}
B 5 -82.5 177.5 -77.5 182.5 {name=sa dir=in}
T {sa} -83 150 0 0 0.2 0.2 {}
L 4 -60 180 -60 160 {}
B 5 -62.5 177.5 -57.5 182.5 {name=sab dir=in}
T {sab} -63 150 0 0 0.2 0.2 {}
L 4 -40 180 -40 160 {}
B 5 -42.5 177.5 -37.5 182.5 {name=va dir=in}
T {va} -43 150 0 0 0.2 0.2 {}
L 4 -20 180 -20 160 {}
B 5 -22.5 177.5 -17.5 182.5 {name=vab dir=in}
T {vab} -23 150 0 0 0.2 0.2 {}
L 4 0 180 0 160 {}
B 5 -2.5 177.5 2.5 182.5 {name=ha dir=in}
T {ha} -3 150 0 0 0.2 0.2 {}
L 4 20 180 20 160 {}
B 5 17.5 177.5 22.5 182.5 {name=hab dir=in}
T {hab} 17 150 0 0 0.2 0.2 {}
L 4 40 180 40 160 {}
B 5 37.5 177.5 42.5 182.5 {name=sb dir=in}
T {sb} 37 150 0 0 0.2 0.2 {}
L 4 60 180 60 160 {}
B 5 57.5 177.5 62.5 182.5 {name=sbb dir=in}
T {sbb} 57 150 0 0 0.2 0.2 {}
L 4 80 180 80 160 {}
B 5 77.5 177.5 82.5 182.5 {name=vb dir=in}
T {vb} 77 150 0 0 0.2 0.2 {}
L 4 100 180 100 160 {}
B 5 97.5 177.5 102.5 182.5 {name=vbb dir=in}
T {vbb} 97 150 0 0 0.2 0.2 {}
L 4 120 180 120 160 {}
B 5 117.5 177.5 122.5 182.5 {name=hb dir=in}
T {hb} 117 150 0 0 0.2 0.2 {}
L 4 140 180 140 160 {}
B 5 137.5 177.5 142.5 182.5 {name=hbb dir=in}
T {hbb} 137 150 0 0 0.2 0.2 {}
L 4 160 180 160 160 {}
B 5 157.5 177.5 162.5 182.5 {name=ph1 dir=in}
T {ph1} 157 150 0 0 0.2 0.2 {}
L 4 180 180 180 160 {}
B 5 177.5 177.5 182.5 182.5 {name=ph2 dir=in}
T {ph2} 177 150 0 0 0.2 0.2 {}
T {@symname} -60 0 0 0 0.25 0.25 {}
T {@name} 180 -155 0 0 0.2 0.2 {}
L 4 -40 -140 -40 -120 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=dvdd dir=inout}
T {dvdd} -45 -115 0 0 0.2 0.2 {}
