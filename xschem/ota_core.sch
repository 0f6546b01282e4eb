v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_core: pMOS-input telescopic core with wide-swing bias from one reference current} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p100 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p101 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p102 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p103 lab=outn}
C {iopin.sym} -400 -240 0 0 {name=p104 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p105 lab=iref}
C {iopin.sym} -400 -160 0 0 {name=p106 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p107 lab=vcmfb}
C {opin.sym} -400 -80 0 0 {name=p108 lab=vbn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M9
W=10
L=1
nf=1
mult=36
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 20 -170 20 -140 {lab=tail}
C {lab_pin.sym} 20 -140 0 0 {name=l1 sig_type=std_logic lab=tail}
N -20 -200 -60 -200 {lab=vbpt}
C {lab_pin.sym} -60 -200 0 0 {name=l2 sig_type=std_logic lab=vbpt}
N 20 -230 20 -260 {lab=vdd}
C {lab_pin.sym} 20 -260 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 -200 60 -200 {lab=vdd}
C {lab_pin.sym} 60 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M1
W=10
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 220 -170 220 -140 {lab=n1}
C {lab_pin.sym} 220 -140 0 0 {name=l5 sig_type=std_logic lab=n1}
N 180 -200 140 -200 {lab=inp}
C {lab_pin.sym} 140 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
N 220 -230 220 -260 {lab=tail}
C {lab_pin.sym} 220 -260 0 0 {name=l7 sig_type=std_logic lab=tail}
N 220 -200 260 -200 {lab=vdd}
C {lab_pin.sym} 260 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M2
W=10
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 420 -170 420 -140 {lab=n2}
C {lab_pin.sym} 420 -140 0 0 {name=l9 sig_type=std_logic lab=n2}
N 380 -200 340 -200 {lab=inn}
C {lab_pin.sym} 340 -200 0 0 {name=l10 sig_type=std_logic lab=inn}
N 420 -230 420 -260 {lab=tail}
C {lab_pin.sym} 420 -260 0 0 {name=l11 sig_type=std_logic lab=tail}
N 420 -200 460 -200 {lab=vdd}
C {lab_pin.sym} 460 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M3
W=10
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 620 -170 620 -140 {lab=outn}
C {lab_pin.sym} 620 -140 0 0 {name=l13 sig_type=std_logic lab=outn}
N 580 -200 540 -200 {lab=vbpc}
C {lab_pin.sym} 540 -200 0 0 {name=l14 sig_type=std_logic lab=vbpc}
N 620 -230 620 -260 {lab=n1}
C {lab_pin.sym} 620 -260 0 0 {name=l15 sig_type=std_logic lab=n1}
N 620 -200 660 -200 {lab=tail}
C {lab_pin.sym} 660 -200 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M4
W=10
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 820 -170 820 -140 {lab=outp}
C {lab_pin.sym} 820 -140 0 0 {name=l17 sig_type=std_logic lab=outp}
N 780 -200 740 -200 {lab=vbpc}
C {lab_pin.sym} 740 -200 0 0 {name=l18 sig_type=std_logic lab=vbpc}
N 820 -230 820 -260 {lab=n2}
C {lab_pin.sym} 820 -260 0 0 {name=l19 sig_type=std_logic lab=n2}
N 820 -200 860 -200 {lab=tail}
C {lab_pin.sym} 860 -200 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MN1
W=10
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 1020 -170 1020 -140 {lab=n2}
C {lab_pin.sym} 1020 -140 0 0 {name=l21 sig_type=std_logic lab=n2}
N 980 -200 940 -200 {lab=inp}
C {lab_pin.sym} 940 -200 0 0 {name=l22 sig_type=std_logic lab=inp}
N 1020 -230 1020 -260 {lab=n2}
C {lab_pin.sym} 1020 -260 0 0 {name=l23 sig_type=std_logic lab=n2}
N 1020 -200 1060 -200 {lab=vdd}
C {lab_pin.sym} 1060 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MN2
W=10
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 20 30 20 60 {lab=n1}
C {lab_pin.sym} 20 60 0 0 {name=l25 sig_type=std_logic lab=n1}
N -20 0 -60 0 {lab=inn}
C {lab_pin.sym} -60 0 0 0 {name=l26 sig_type=std_logic lab=inn}
N 20 -30 20 -60 {lab=n1}
C {lab_pin.sym} 20 -60 0 0 {name=l27 sig_type=std_logic lab=n1}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M5
W=10
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 220 -30 220 -60 {lab=outn}
C {lab_pin.sym} 220 -60 0 0 {name=l29 sig_type=std_logic lab=outn}
N 180 0 140 0 {lab=vbnc}
C {lab_pin.sym} 140 0 0 0 {name=l30 sig_type=std_logic lab=vbnc}
N 220 30 220 60 {lab=n3}
C {lab_pin.sym} 220 60 0 0 {name=l31 sig_type=std_logic lab=n3}
N 220 0 260 0 {lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M6
W=10
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 420 -30 420 -60 {lab=outp}
C {lab_pin.sym} 420 -60 0 0 {name=l33 sig_type=std_logic lab=outp}
N 380 0 340 0 {lab=vbnc}
C {lab_pin.sym} 340 0 0 0 {name=l34 sig_type=std_logic lab=vbnc}
N 420 30 420 60 {lab=n4}
C {lab_pin.sym} 420 60 0 0 {name=l35 sig_type=std_logic lab=n4}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M7
W=10
L=2
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 620 -30 620 -60 {lab=n3}
C {lab_pin.sym} 620 -60 0 0 {name=l37 sig_type=std_logic lab=n3}
N 580 0 540 0 {lab=vcmfb}
C {lab_pin.sym} 540 0 0 0 {name=l38 sig_type=std_logic lab=vcmfb}
N 620 30 620 60 {lab=vss}
C {lab_pin.sym} 620 60 0 0 {name=l39 sig_type=std_logic lab=vss}
N 620 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M8
W=10
L=2
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 820 -30 820 -60 {lab=n4}
C {lab_pin.sym} 820 -60 0 0 {name=l41 sig_type=std_logic lab=n4}
N 780 0 740 0 {lab=vcmfb}
C {lab_pin.sym} 740 0 0 0 {name=l42 sig_type=std_logic lab=vcmfb}
N 820 30 820 60 {lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l43 sig_type=std_logic lab=vss}
N 820 0 860 0 {lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MB0
W=10
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1020 -30 1020 -60 {lab=iref}
C {lab_pin.sym} 1020 -60 0 0 {name=l45 sig_type=std_logic lab=iref}
N 980 0 940 0 {lab=iref}
C {lab_pin.sym} 940 0 0 0 {name=l46 sig_type=std_logic lab=iref}
N 1020 30 1020 60 {lab=vss}
C {lab_pin.sym} 1020 60 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1020 0 1060 0 {lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MB1
W=10
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 20 170 20 140 {lab=vbpt}
C {lab_pin.sym} 20 140 0 0 {name=l49 sig_type=std_logic lab=vbpt}
N -20 200 -60 200 {lab=iref}
C {lab_pin.sym} -60 200 0 0 {name=l50 sig_type=std_logic lab=iref}
N 20 230 20 260 {lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l51 sig_type=std_logic lab=vss}
N 20 200 60 200 {lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=MB2
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 220 230 220 260 {lab=vbpt}
C {lab_pin.sym} 220 260 0 0 {name=l53 sig_type=std_logic lab=vbpt}
N 180 200 140 200 {lab=vbpt}
C {lab_pin.sym} 140 200 0 0 {name=l54 sig_type=std_logic lab=vbpt}
N 220 170 220 140 {lab=vdd}
C {lab_pin.sym} 220 140 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 220 200 260 200 {lab=vdd}
C {lab_pin.sym} 260 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=MB3
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 420 230 420 260 {lab=vbnc}
C {lab_pin.sym} 420 260 0 0 {name=l57 sig_type=std_logic lab=vbnc}
N 380 200 340 200 {lab=vbpt}
C {lab_pin.sym} 340 200 0 0 {name=l58 sig_type=std_logic lab=vbpt}
N 420 170 420 140 {lab=vdd}
C {lab_pin.sym} 420 140 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 420 200 460 200 {lab=vdd}
C {lab_pin.sym} 460 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MB4
W=2.3
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 620 170 620 140 {lab=vbnc}
C {lab_pin.sym} 620 140 0 0 {name=l61 sig_type=std_logic lab=vbnc}
N 580 200 540 200 {lab=vbnc}
C {lab_pin.sym} 540 200 0 0 {name=l62 sig_type=std_logic lab=vbnc}
N 620 230 620 260 {lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l63 sig_type=std_logic lab=vss}
N 620 200 660 200 {lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=MB7
W=3.6
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 820 230 820 260 {lab=vbpc}
C {lab_pin.sym} 820 260 0 0 {name=l65 sig_type=std_logic lab=vbpc}
N 780 200 740 200 {lab=vbpc}
C {lab_pin.sym} 740 200 0 0 {name=l66 sig_type=std_logic lab=vbpc}
N 820 170 820 140 {lab=tail}
C {lab_pin.sym} 820 140 0 0 {name=l67 sig_type=std_logic lab=tail}
N 820 200 860 200 {lab=tail}
C {lab_pin.sym} 860 200 0 1 {name=l68 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MB8
W=10
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 1020 170 1020 140 {lab=vbpc}
C {lab_pin.sym} 1020 140 0 0 {name=l69 sig_type=std_logic lab=vbpc}
N 980 200 940 200 {lab=iref}
C {lab_pin.sym} 940 200 0 0 {name=l70 sig_type=std_logic lab=iref}
N 1020 230 1020 260 {lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l71 sig_type=std_logic lab=vss}
N 1020 200 1060 200 {lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MB9
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 20 430 20 460 {lab=vbn}
C {lab_pin.sym} 20 460 0 0 {name=l73 sig_type=std_logic lab=vbn}
N -20 400 -60 400 {lab=vbpt}
C {lab_pin.sym} -60 400 0 0 {name=l74 sig_type=std_logic lab=vbpt}
N 20 370 20 340 {lab=vdd}
C {lab_pin.sym} 20 340 0 0 {name=l75 sig_type=std_logic lab=vdd}
N 20 400 60 400 {lab=vdd}
C {lab_pin.sym} 60 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MB10
W=7.7
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 220 370 220 340 {lab=vbn}
C {lab_pin.sym} 220 340 0 0 {name=l77 sig_type=std_logic lab=vbn}
N 180 400 140 400 {lab=vbn}
C {lab_pin.sym} 140 400 0 0 {name=l78 sig_type=std_logic lab=vbn}
N 220 430 220 460 {lab=vss}
C {lab_pin.sym} 220 460 0 0 {name=l79 sig_type=std_logic lab=vss}
N 220 400 260 400 {lab=vss}
C {lab_pin.sym} 260 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {core: pMOS pair M1/M2 (well at vdd), p-cascodes M3/M4 (well at the tail node), n-cascodes M5/M6, CMFB-driven loads M7/M8, tail M9; MN1/MN2 cross-coupled overlap capacitors neutralise the Miller capacitance of the pair (book Ch.6 3.4).} 0 -470 0 0 0.25 0.25 {}
T {bias from iref (4 units MB0): tail MB1/MB2, n-cascode diode MB3/MB4, p-cascode diode MB7 on the tail node (MB8 sink), CMFB reference vbn MB9/MB10.} 0 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -600 0 0 {name=MDP
W=10
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
N 620 -630 620 -660 {lab=tail}
C {lab_pin.sym} 620 -660 0 0 {name=l200 sig_type=std_logic lab=tail}
N 580 -600 540 -600 {lab=vdd}
C {lab_pin.sym} 540 -600 0 0 {name=l201 sig_type=std_logic lab=vdd}
N 620 -570 620 -540 {lab=tail}
C {lab_pin.sym} 620 -540 0 0 {name=l202 sig_type=std_logic lab=tail}
N 620 -600 660 -600 {lab=vdd}
C {lab_pin.sym} 660 -600 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {MDP: the input pair's end dummies in its common-centroid layout (gate and well at vdd, drain and source on the tail), one per row end} 500 -700 0 0 0.2 0.2 {}
