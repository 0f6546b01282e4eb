** Hand-written hierarchical schematic (xschem LVS form) for tests/pex_named_check.py:
** two parts with a port renamed (i -> in), one internal net each (x, y), a
** top-level internal net (mid), nf=2, parallel identical MiM units (XC1, XC2)
** and one device at the top level (XMT, in no part).
.subckt top in out vdd vss bias
*.PININFO in:I out:O vdd:B vss:B bias:I
xa in mid vdd vss bias half_a
xb mid out vdd vss half_b
XMT bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
.ends

.subckt half_a i o vp vn vb
XM1 o i x vp sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=2 m=2
XM2 x vb vp vp sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 m=1
XC1 o vn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2
XC2 o vn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
.ends

.subckt half_b a z vp vn
XM1 z a vn vn sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=3
XM2 z y vp vp sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XM3 y y vn vn sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
.ends
