v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_cmfb: switched-capacitor common-mode feedback} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p100 lab=outp}
C {ipin.sym} -400 -360 0 0 {name=p101 lab=outn}
C {opin.sym} -400 -320 0 0 {name=p102 lab=vcmfb}
C {ipin.sym} -400 -280 0 0 {name=p103 lab=vbn}
C {ipin.sym} -400 -240 0 0 {name=p104 lab=vcm}
C {ipin.sym} -400 -200 0 0 {name=p105 lab=ph1}
C {ipin.sym} -400 -160 0 0 {name=p106 lab=ph2}
C {iopin.sym} -400 -120 0 0 {name=p107 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1P model=cap_mim_m3_1 W=4 L=4 MF=3 spiceprefix=X}
N 0 -230 0 -260 {lab=vcmfb}
C {lab_pin.sym} 0 -260 0 0 {name=l81 sig_type=std_logic lab=vcmfb}
N 0 -170 0 -140 {lab=outp}
C {lab_pin.sym} 0 -140 0 0 {name=l82 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1N model=cap_mim_m3_1 W=4 L=4 MF=3 spiceprefix=X}
N 200 -230 200 -260 {lab=vcmfb}
C {lab_pin.sym} 200 -260 0 0 {name=l83 sig_type=std_logic lab=vcmfb}
N 200 -170 200 -140 {lab=outn}
C {lab_pin.sym} 200 -140 0 0 {name=l84 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C2P model=cap_mim_m3_1 W=4 L=4 MF=6 spiceprefix=X}
N 400 -230 400 -260 {lab=c2pt}
C {lab_pin.sym} 400 -260 0 0 {name=l85 sig_type=std_logic lab=c2pt}
N 400 -170 400 -140 {lab=c2pb}
C {lab_pin.sym} 400 -140 0 0 {name=l86 sig_type=std_logic lab=c2pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C2N model=cap_mim_m3_1 W=4 L=4 MF=6 spiceprefix=X}
N 600 -230 600 -260 {lab=c2nt}
C {lab_pin.sym} 600 -260 0 0 {name=l87 sig_type=std_logic lab=c2nt}
N 600 -170 600 -140 {lab=c2nb}
C {lab_pin.sym} 600 -140 0 0 {name=l88 sig_type=std_logic lab=c2nb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=S1
W=1
L=0.5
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
N 20 -30 20 -60 {lab=c2pt}
C {lab_pin.sym} 20 -60 0 0 {name=l89 sig_type=std_logic lab=c2pt}
N -20 0 -60 0 {lab=ph1}
C {lab_pin.sym} -60 0 0 0 {name=l90 sig_type=std_logic lab=ph1}
N 20 30 20 60 {lab=vcm}
C {lab_pin.sym} 20 60 0 0 {name=l91 sig_type=std_logic lab=vcm}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=S2
W=1
L=0.5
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
N 220 -30 220 -60 {lab=c2nt}
C {lab_pin.sym} 220 -60 0 0 {name=l93 sig_type=std_logic lab=c2nt}
N 180 0 140 0 {lab=ph1}
C {lab_pin.sym} 140 0 0 0 {name=l94 sig_type=std_logic lab=ph1}
N 220 30 220 60 {lab=vcm}
C {lab_pin.sym} 220 60 0 0 {name=l95 sig_type=std_logic lab=vcm}
N 220 0 260 0 {lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=S3
W=1
L=0.5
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
N 420 -30 420 -60 {lab=c2pb}
C {lab_pin.sym} 420 -60 0 0 {name=l97 sig_type=std_logic lab=c2pb}
N 380 0 340 0 {lab=ph1}
C {lab_pin.sym} 340 0 0 0 {name=l98 sig_type=std_logic lab=ph1}
N 420 30 420 60 {lab=vbn}
C {lab_pin.sym} 420 60 0 0 {name=l99 sig_type=std_logic lab=vbn}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=S4
W=1
L=0.5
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
N 620 -30 620 -60 {lab=c2nb}
C {lab_pin.sym} 620 -60 0 0 {name=l101 sig_type=std_logic lab=c2nb}
N 580 0 540 0 {lab=ph1}
C {lab_pin.sym} 540 0 0 0 {name=l102 sig_type=std_logic lab=ph1}
N 620 30 620 60 {lab=vbn}
C {lab_pin.sym} 620 60 0 0 {name=l103 sig_type=std_logic lab=vbn}
N 620 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=S5
W=1
L=0.5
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
N 20 170 20 140 {lab=c2pt}
C {lab_pin.sym} 20 140 0 0 {name=l105 sig_type=std_logic lab=c2pt}
N -20 200 -60 200 {lab=ph2}
C {lab_pin.sym} -60 200 0 0 {name=l106 sig_type=std_logic lab=ph2}
N 20 230 20 260 {lab=outp}
C {lab_pin.sym} 20 260 0 0 {name=l107 sig_type=std_logic lab=outp}
N 20 200 60 200 {lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=S6
W=1
L=0.5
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
N 220 170 220 140 {lab=c2nt}
C {lab_pin.sym} 220 140 0 0 {name=l109 sig_type=std_logic lab=c2nt}
N 180 200 140 200 {lab=ph2}
C {lab_pin.sym} 140 200 0 0 {name=l110 sig_type=std_logic lab=ph2}
N 220 230 220 260 {lab=outn}
C {lab_pin.sym} 220 260 0 0 {name=l111 sig_type=std_logic lab=outn}
N 220 200 260 200 {lab=vss}
C {lab_pin.sym} 260 200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=S7
W=1
L=0.5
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
N 420 170 420 140 {lab=c2pb}
C {lab_pin.sym} 420 140 0 0 {name=l113 sig_type=std_logic lab=c2pb}
N 380 200 340 200 {lab=ph2}
C {lab_pin.sym} 340 200 0 0 {name=l114 sig_type=std_logic lab=ph2}
N 420 230 420 260 {lab=vcmfb}
C {lab_pin.sym} 420 260 0 0 {name=l115 sig_type=std_logic lab=vcmfb}
N 420 200 460 200 {lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=S8
W=1
L=0.5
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
N 620 170 620 140 {lab=c2nb}
C {lab_pin.sym} 620 140 0 0 {name=l117 sig_type=std_logic lab=c2nb}
N 580 200 540 200 {lab=ph2}
C {lab_pin.sym} 540 200 0 0 {name=l118 sig_type=std_logic lab=ph2}
N 620 230 620 260 {lab=vcmfb}
C {lab_pin.sym} 620 260 0 0 {name=l119 sig_type=std_logic lab=vcmfb}
N 620 200 660 200 {lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {SC CMFB (book Fig. 6-9(a)): C1 senses the output CM onto vcmfb; C2 takes vcm - vbn in ph1 and sits across C1 in ph2.} 0 -470 0 0 0.25 0.25 {}
T {C1P/C1N top plates (capm) on vcmfb: the layout draws C1 as one ratioed array with a shared top plate (norgen mimratio), the outputs on the bottom plates} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=42 spiceprefix=X}
N 800 -230 800 -260 {lab=vss}
C {lab_pin.sym} 800 -260 0 0 {name=l300 sig_type=std_logic lab=vss}
N 800 -170 800 -140 {lab=vss}
C {lab_pin.sym} 800 -140 0 0 {name=l301 sig_type=std_logic lab=vss}
T {CD: the dummy MiM units ringing the three arrays in the layout (top and bottom plates on vss); the layout generator checks the count} 700 -320 0 0 0.2 0.2 {}
