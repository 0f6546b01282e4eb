* Hand-written "extraction" of top in magic's style (flat, X<n>, one device
* per finger, some fingers with drain and source swapped; substrate = vss).
.subckt top in out vdd vss bias
X0 mid in x vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X1 x in mid vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X2 mid in x vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X3 x in mid vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X4 vdd bias x vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X5 mid vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 mid vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 mid vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X9 vss mid out vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X10 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X11 out y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X12 y y vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X13 bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 in mid 0.5f
C1 x y 0.2f
C2 out vdd 1.1f
C3 in out 0.3f
C4 bias vss 0.7f
C5 x vss 2.0f
C6 mid vdd 0.9f
.ends
