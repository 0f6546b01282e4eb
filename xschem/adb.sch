v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adb: autozeroed mismatch-free delay block, two rotating hold branches around the ota} 0 -820 0 0 0.4 0.4 {}
T {Per side and branch (P shown, book Fig. 4-3(c), Fig. 6-4): SI samples the held input onto the bottom plate L of C, SV ties the top plate R to the OTA's virtual ground x (break switch: open while the branch floats), SO closes L onto the output in the hold phase. SAZ resets the OTA (autozero) in the phases A in which it holds no branch; it opens before SI (bottom-plate sampling: az falls early, s falls late).} 0 -780 0 0 0.2 0.2 {}
T {Hold capacitors 4 x 11 x 11 um MiM per branch and side (design capacitors.adb_hold); switches 3/0.5 nMOS with 1.5/0.5 half-size dummies on the complementary clock (design headroom.switch).} 0 -750 0 0 0.2 0.2 {}
C {ipin.sym} -600 -700 0 0 {name=p100 lab=inp}
C {ipin.sym} -600 -660 0 0 {name=p101 lab=inn}
C {opin.sym} -600 -620 0 0 {name=p102 lab=outp}
C {opin.sym} -600 -580 0 0 {name=p103 lab=outn}
C {iopin.sym} -600 -540 0 0 {name=p104 lab=vdd}
C {iopin.sym} -600 -500 0 0 {name=p105 lab=iref}
C {ipin.sym} -600 -460 0 0 {name=p106 lab=vcm}
C {iopin.sym} -600 -420 0 0 {name=p107 lab=vss}
C {ipin.sym} -600 -380 0 0 {name=p108 lab=az}
C {ipin.sym} -600 -340 0 0 {name=p109 lab=azb}
C {ipin.sym} -600 -300 0 0 {name=p110 lab=sa}
C {ipin.sym} -600 -260 0 0 {name=p111 lab=sab}
C {ipin.sym} -600 -220 0 0 {name=p112 lab=va}
C {ipin.sym} -600 -180 0 0 {name=p113 lab=vab}
C {ipin.sym} -600 -140 0 0 {name=p114 lab=ha}
C {ipin.sym} -600 -100 0 0 {name=p115 lab=hab}
C {ipin.sym} -600 -60 0 0 {name=p116 lab=sb}
C {ipin.sym} -600 -20 0 0 {name=p117 lab=sbb}
C {ipin.sym} -600 20 0 0 {name=p118 lab=vb}
C {ipin.sym} -600 60 0 0 {name=p119 lab=vbb}
C {ipin.sym} -600 100 0 0 {name=p120 lab=hb}
C {ipin.sym} -600 140 0 0 {name=p121 lab=hbb}
C {ipin.sym} -600 180 0 0 {name=p122 lab=ph1}
C {ipin.sym} -600 220 0 0 {name=p123 lab=ph2}
C {iopin.sym} -600 260 0 0 {name=p124 lab=dvdd}
C {ota.sym} 0 -300 0 0 {name=x1}
C {lab_pin.sym} -180 -380 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} -180 -340 0 0 {name=l2 sig_type=std_logic lab=xn}
C {lab_pin.sym} 180 -380 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -340 0 1 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 -440 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -440 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -40 -440 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 -440 0 0 {name=l8 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 40 -440 0 1 {name=l9 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -120 -160 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=SAZP
W=3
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
N 620 -30 620 -60 {lab=outp}
C {lab_pin.sym} 620 -60 0 0 {name=l11 sig_type=std_logic lab=outp}
N 580 0 540 0 {lab=az}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=az}
N 620 30 620 60 {lab=xn}
C {lab_pin.sym} 620 60 0 0 {name=l13 sig_type=std_logic lab=xn}
N 620 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 0 0 0 {name=SAZPDA
W=1.5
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
N 780 -30 780 -60 {lab=outp}
C {lab_pin.sym} 780 -60 0 0 {name=l15 sig_type=std_logic lab=outp}
N 740 0 700 0 {lab=azb}
C {lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=azb}
N 780 30 780 60 {lab=outp}
C {lab_pin.sym} 780 60 0 0 {name=l17 sig_type=std_logic lab=outp}
N 780 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 0 0 0 {name=SAZPDB
W=1.5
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
N 940 -30 940 -60 {lab=xn}
C {lab_pin.sym} 940 -60 0 0 {name=l19 sig_type=std_logic lab=xn}
N 900 0 860 0 {lab=azb}
C {lab_pin.sym} 860 0 0 0 {name=l20 sig_type=std_logic lab=azb}
N 940 30 940 60 {lab=xn}
C {lab_pin.sym} 940 60 0 0 {name=l21 sig_type=std_logic lab=xn}
N 940 0 980 0 {lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=SIPa
W=3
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
N 20 130 20 100 {lab=inp}
C {lab_pin.sym} 20 100 0 0 {name=l23 sig_type=std_logic lab=inp}
N -20 160 -60 160 {lab=sa}
C {lab_pin.sym} -60 160 0 0 {name=l24 sig_type=std_logic lab=sa}
N 20 190 20 220 {lab=lpa}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=lpa}
N 20 160 60 160 {lab=vss}
C {lab_pin.sym} 60 160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 160 0 0 {name=SIPaDA
W=1.5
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
N 180 130 180 100 {lab=inp}
C {lab_pin.sym} 180 100 0 0 {name=l27 sig_type=std_logic lab=inp}
N 140 160 100 160 {lab=sab}
C {lab_pin.sym} 100 160 0 0 {name=l28 sig_type=std_logic lab=sab}
N 180 190 180 220 {lab=inp}
C {lab_pin.sym} 180 220 0 0 {name=l29 sig_type=std_logic lab=inp}
N 180 160 220 160 {lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 160 0 0 {name=SIPaDB
W=1.5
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
N 340 130 340 100 {lab=lpa}
C {lab_pin.sym} 340 100 0 0 {name=l31 sig_type=std_logic lab=lpa}
N 300 160 260 160 {lab=sab}
C {lab_pin.sym} 260 160 0 0 {name=l32 sig_type=std_logic lab=sab}
N 340 190 340 220 {lab=lpa}
C {lab_pin.sym} 340 220 0 0 {name=l33 sig_type=std_logic lab=lpa}
N 340 160 380 160 {lab=vss}
C {lab_pin.sym} 380 160 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 160 0 0 {name=SVPa
W=3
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
N 620 130 620 100 {lab=rpa}
C {lab_pin.sym} 620 100 0 0 {name=l35 sig_type=std_logic lab=rpa}
N 580 160 540 160 {lab=va}
C {lab_pin.sym} 540 160 0 0 {name=l36 sig_type=std_logic lab=va}
N 620 190 620 220 {lab=xn}
C {lab_pin.sym} 620 220 0 0 {name=l37 sig_type=std_logic lab=xn}
N 620 160 660 160 {lab=vss}
C {lab_pin.sym} 660 160 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 160 0 0 {name=SVPaDA
W=1.5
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
N 780 130 780 100 {lab=rpa}
C {lab_pin.sym} 780 100 0 0 {name=l39 sig_type=std_logic lab=rpa}
N 740 160 700 160 {lab=vab}
C {lab_pin.sym} 700 160 0 0 {name=l40 sig_type=std_logic lab=vab}
N 780 190 780 220 {lab=rpa}
C {lab_pin.sym} 780 220 0 0 {name=l41 sig_type=std_logic lab=rpa}
N 780 160 820 160 {lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 160 0 0 {name=SVPaDB
W=1.5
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
N 940 130 940 100 {lab=xn}
C {lab_pin.sym} 940 100 0 0 {name=l43 sig_type=std_logic lab=xn}
N 900 160 860 160 {lab=vab}
C {lab_pin.sym} 860 160 0 0 {name=l44 sig_type=std_logic lab=vab}
N 940 190 940 220 {lab=xn}
C {lab_pin.sym} 940 220 0 0 {name=l45 sig_type=std_logic lab=xn}
N 940 160 980 160 {lab=vss}
C {lab_pin.sym} 980 160 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 160 0 0 {name=SOPa
W=3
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
N 1220 130 1220 100 {lab=lpa}
C {lab_pin.sym} 1220 100 0 0 {name=l47 sig_type=std_logic lab=lpa}
N 1180 160 1140 160 {lab=ha}
C {lab_pin.sym} 1140 160 0 0 {name=l48 sig_type=std_logic lab=ha}
N 1220 190 1220 220 {lab=outp}
C {lab_pin.sym} 1220 220 0 0 {name=l49 sig_type=std_logic lab=outp}
N 1220 160 1260 160 {lab=vss}
C {lab_pin.sym} 1260 160 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 160 0 0 {name=SOPaDA
W=1.5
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
N 1380 130 1380 100 {lab=lpa}
C {lab_pin.sym} 1380 100 0 0 {name=l51 sig_type=std_logic lab=lpa}
N 1340 160 1300 160 {lab=hab}
C {lab_pin.sym} 1300 160 0 0 {name=l52 sig_type=std_logic lab=hab}
N 1380 190 1380 220 {lab=lpa}
C {lab_pin.sym} 1380 220 0 0 {name=l53 sig_type=std_logic lab=lpa}
N 1380 160 1420 160 {lab=vss}
C {lab_pin.sym} 1420 160 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 160 0 0 {name=SOPaDB
W=1.5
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
N 1540 130 1540 100 {lab=outp}
C {lab_pin.sym} 1540 100 0 0 {name=l55 sig_type=std_logic lab=outp}
N 1500 160 1460 160 {lab=hab}
C {lab_pin.sym} 1460 160 0 0 {name=l56 sig_type=std_logic lab=hab}
N 1540 190 1540 220 {lab=outp}
C {lab_pin.sym} 1540 220 0 0 {name=l57 sig_type=std_logic lab=outp}
N 1540 160 1580 160 {lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 160 0 0 {name=CPa model=cap_mim_m3_1 W=11 L=11 MF=4 spiceprefix=X}
N 1800 130 1800 100 {lab=rpa}
C {lab_pin.sym} 1800 100 0 0 {name=l59 sig_type=std_logic lab=rpa}
N 1800 190 1800 220 {lab=lpa}
C {lab_pin.sym} 1800 220 0 0 {name=l60 sig_type=std_logic lab=lpa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 320 0 0 {name=SIPb
W=3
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
N 20 290 20 260 {lab=inp}
C {lab_pin.sym} 20 260 0 0 {name=l61 sig_type=std_logic lab=inp}
N -20 320 -60 320 {lab=sb}
C {lab_pin.sym} -60 320 0 0 {name=l62 sig_type=std_logic lab=sb}
N 20 350 20 380 {lab=lpb}
C {lab_pin.sym} 20 380 0 0 {name=l63 sig_type=std_logic lab=lpb}
N 20 320 60 320 {lab=vss}
C {lab_pin.sym} 60 320 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 320 0 0 {name=SIPbDA
W=1.5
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
N 180 290 180 260 {lab=inp}
C {lab_pin.sym} 180 260 0 0 {name=l65 sig_type=std_logic lab=inp}
N 140 320 100 320 {lab=sbb}
C {lab_pin.sym} 100 320 0 0 {name=l66 sig_type=std_logic lab=sbb}
N 180 350 180 380 {lab=inp}
C {lab_pin.sym} 180 380 0 0 {name=l67 sig_type=std_logic lab=inp}
N 180 320 220 320 {lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 320 0 0 {name=SIPbDB
W=1.5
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
N 340 290 340 260 {lab=lpb}
C {lab_pin.sym} 340 260 0 0 {name=l69 sig_type=std_logic lab=lpb}
N 300 320 260 320 {lab=sbb}
C {lab_pin.sym} 260 320 0 0 {name=l70 sig_type=std_logic lab=sbb}
N 340 350 340 380 {lab=lpb}
C {lab_pin.sym} 340 380 0 0 {name=l71 sig_type=std_logic lab=lpb}
N 340 320 380 320 {lab=vss}
C {lab_pin.sym} 380 320 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 320 0 0 {name=SVPb
W=3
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
N 620 290 620 260 {lab=rpb}
C {lab_pin.sym} 620 260 0 0 {name=l73 sig_type=std_logic lab=rpb}
N 580 320 540 320 {lab=vb}
C {lab_pin.sym} 540 320 0 0 {name=l74 sig_type=std_logic lab=vb}
N 620 350 620 380 {lab=xn}
C {lab_pin.sym} 620 380 0 0 {name=l75 sig_type=std_logic lab=xn}
N 620 320 660 320 {lab=vss}
C {lab_pin.sym} 660 320 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 320 0 0 {name=SVPbDA
W=1.5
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
N 780 290 780 260 {lab=rpb}
C {lab_pin.sym} 780 260 0 0 {name=l77 sig_type=std_logic lab=rpb}
N 740 320 700 320 {lab=vbb}
C {lab_pin.sym} 700 320 0 0 {name=l78 sig_type=std_logic lab=vbb}
N 780 350 780 380 {lab=rpb}
C {lab_pin.sym} 780 380 0 0 {name=l79 sig_type=std_logic lab=rpb}
N 780 320 820 320 {lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 320 0 0 {name=SVPbDB
W=1.5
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
N 940 290 940 260 {lab=xn}
C {lab_pin.sym} 940 260 0 0 {name=l81 sig_type=std_logic lab=xn}
N 900 320 860 320 {lab=vbb}
C {lab_pin.sym} 860 320 0 0 {name=l82 sig_type=std_logic lab=vbb}
N 940 350 940 380 {lab=xn}
C {lab_pin.sym} 940 380 0 0 {name=l83 sig_type=std_logic lab=xn}
N 940 320 980 320 {lab=vss}
C {lab_pin.sym} 980 320 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 320 0 0 {name=SOPb
W=3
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
N 1220 290 1220 260 {lab=lpb}
C {lab_pin.sym} 1220 260 0 0 {name=l85 sig_type=std_logic lab=lpb}
N 1180 320 1140 320 {lab=hb}
C {lab_pin.sym} 1140 320 0 0 {name=l86 sig_type=std_logic lab=hb}
N 1220 350 1220 380 {lab=outp}
C {lab_pin.sym} 1220 380 0 0 {name=l87 sig_type=std_logic lab=outp}
N 1220 320 1260 320 {lab=vss}
C {lab_pin.sym} 1260 320 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 320 0 0 {name=SOPbDA
W=1.5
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
N 1380 290 1380 260 {lab=lpb}
C {lab_pin.sym} 1380 260 0 0 {name=l89 sig_type=std_logic lab=lpb}
N 1340 320 1300 320 {lab=hbb}
C {lab_pin.sym} 1300 320 0 0 {name=l90 sig_type=std_logic lab=hbb}
N 1380 350 1380 380 {lab=lpb}
C {lab_pin.sym} 1380 380 0 0 {name=l91 sig_type=std_logic lab=lpb}
N 1380 320 1420 320 {lab=vss}
C {lab_pin.sym} 1420 320 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 320 0 0 {name=SOPbDB
W=1.5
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
N 1540 290 1540 260 {lab=outp}
C {lab_pin.sym} 1540 260 0 0 {name=l93 sig_type=std_logic lab=outp}
N 1500 320 1460 320 {lab=hbb}
C {lab_pin.sym} 1460 320 0 0 {name=l94 sig_type=std_logic lab=hbb}
N 1540 350 1540 380 {lab=outp}
C {lab_pin.sym} 1540 380 0 0 {name=l95 sig_type=std_logic lab=outp}
N 1540 320 1580 320 {lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 320 0 0 {name=CPb model=cap_mim_m3_1 W=11 L=11 MF=4 spiceprefix=X}
N 1800 290 1800 260 {lab=rpb}
C {lab_pin.sym} 1800 260 0 0 {name=l97 sig_type=std_logic lab=rpb}
N 1800 350 1800 380 {lab=lpb}
C {lab_pin.sym} 1800 380 0 0 {name=l98 sig_type=std_logic lab=lpb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 480 0 0 {name=SAZN
W=3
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
N 620 450 620 420 {lab=outn}
C {lab_pin.sym} 620 420 0 0 {name=l99 sig_type=std_logic lab=outn}
N 580 480 540 480 {lab=az}
C {lab_pin.sym} 540 480 0 0 {name=l100 sig_type=std_logic lab=az}
N 620 510 620 540 {lab=xp}
C {lab_pin.sym} 620 540 0 0 {name=l101 sig_type=std_logic lab=xp}
N 620 480 660 480 {lab=vss}
C {lab_pin.sym} 660 480 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 480 0 0 {name=SAZNDA
W=1.5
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
N 780 450 780 420 {lab=outn}
C {lab_pin.sym} 780 420 0 0 {name=l103 sig_type=std_logic lab=outn}
N 740 480 700 480 {lab=azb}
C {lab_pin.sym} 700 480 0 0 {name=l104 sig_type=std_logic lab=azb}
N 780 510 780 540 {lab=outn}
C {lab_pin.sym} 780 540 0 0 {name=l105 sig_type=std_logic lab=outn}
N 780 480 820 480 {lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 480 0 0 {name=SAZNDB
W=1.5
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
N 940 450 940 420 {lab=xp}
C {lab_pin.sym} 940 420 0 0 {name=l107 sig_type=std_logic lab=xp}
N 900 480 860 480 {lab=azb}
C {lab_pin.sym} 860 480 0 0 {name=l108 sig_type=std_logic lab=azb}
N 940 510 940 540 {lab=xp}
C {lab_pin.sym} 940 540 0 0 {name=l109 sig_type=std_logic lab=xp}
N 940 480 980 480 {lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=SINa
W=3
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
N 20 610 20 580 {lab=inn}
C {lab_pin.sym} 20 580 0 0 {name=l111 sig_type=std_logic lab=inn}
N -20 640 -60 640 {lab=sa}
C {lab_pin.sym} -60 640 0 0 {name=l112 sig_type=std_logic lab=sa}
N 20 670 20 700 {lab=lna}
C {lab_pin.sym} 20 700 0 0 {name=l113 sig_type=std_logic lab=lna}
N 20 640 60 640 {lab=vss}
C {lab_pin.sym} 60 640 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 640 0 0 {name=SINaDA
W=1.5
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
N 180 610 180 580 {lab=inn}
C {lab_pin.sym} 180 580 0 0 {name=l115 sig_type=std_logic lab=inn}
N 140 640 100 640 {lab=sab}
C {lab_pin.sym} 100 640 0 0 {name=l116 sig_type=std_logic lab=sab}
N 180 670 180 700 {lab=inn}
C {lab_pin.sym} 180 700 0 0 {name=l117 sig_type=std_logic lab=inn}
N 180 640 220 640 {lab=vss}
C {lab_pin.sym} 220 640 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 640 0 0 {name=SINaDB
W=1.5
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
N 340 610 340 580 {lab=lna}
C {lab_pin.sym} 340 580 0 0 {name=l119 sig_type=std_logic lab=lna}
N 300 640 260 640 {lab=sab}
C {lab_pin.sym} 260 640 0 0 {name=l120 sig_type=std_logic lab=sab}
N 340 670 340 700 {lab=lna}
C {lab_pin.sym} 340 700 0 0 {name=l121 sig_type=std_logic lab=lna}
N 340 640 380 640 {lab=vss}
C {lab_pin.sym} 380 640 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 640 0 0 {name=SVNa
W=3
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
N 620 610 620 580 {lab=rna}
C {lab_pin.sym} 620 580 0 0 {name=l123 sig_type=std_logic lab=rna}
N 580 640 540 640 {lab=va}
C {lab_pin.sym} 540 640 0 0 {name=l124 sig_type=std_logic lab=va}
N 620 670 620 700 {lab=xp}
C {lab_pin.sym} 620 700 0 0 {name=l125 sig_type=std_logic lab=xp}
N 620 640 660 640 {lab=vss}
C {lab_pin.sym} 660 640 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 640 0 0 {name=SVNaDA
W=1.5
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
N 780 610 780 580 {lab=rna}
C {lab_pin.sym} 780 580 0 0 {name=l127 sig_type=std_logic lab=rna}
N 740 640 700 640 {lab=vab}
C {lab_pin.sym} 700 640 0 0 {name=l128 sig_type=std_logic lab=vab}
N 780 670 780 700 {lab=rna}
C {lab_pin.sym} 780 700 0 0 {name=l129 sig_type=std_logic lab=rna}
N 780 640 820 640 {lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 640 0 0 {name=SVNaDB
W=1.5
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
N 940 610 940 580 {lab=xp}
C {lab_pin.sym} 940 580 0 0 {name=l131 sig_type=std_logic lab=xp}
N 900 640 860 640 {lab=vab}
C {lab_pin.sym} 860 640 0 0 {name=l132 sig_type=std_logic lab=vab}
N 940 670 940 700 {lab=xp}
C {lab_pin.sym} 940 700 0 0 {name=l133 sig_type=std_logic lab=xp}
N 940 640 980 640 {lab=vss}
C {lab_pin.sym} 980 640 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 640 0 0 {name=SONa
W=3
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
N 1220 610 1220 580 {lab=lna}
C {lab_pin.sym} 1220 580 0 0 {name=l135 sig_type=std_logic lab=lna}
N 1180 640 1140 640 {lab=ha}
C {lab_pin.sym} 1140 640 0 0 {name=l136 sig_type=std_logic lab=ha}
N 1220 670 1220 700 {lab=outn}
C {lab_pin.sym} 1220 700 0 0 {name=l137 sig_type=std_logic lab=outn}
N 1220 640 1260 640 {lab=vss}
C {lab_pin.sym} 1260 640 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 640 0 0 {name=SONaDA
W=1.5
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
N 1380 610 1380 580 {lab=lna}
C {lab_pin.sym} 1380 580 0 0 {name=l139 sig_type=std_logic lab=lna}
N 1340 640 1300 640 {lab=hab}
C {lab_pin.sym} 1300 640 0 0 {name=l140 sig_type=std_logic lab=hab}
N 1380 670 1380 700 {lab=lna}
C {lab_pin.sym} 1380 700 0 0 {name=l141 sig_type=std_logic lab=lna}
N 1380 640 1420 640 {lab=vss}
C {lab_pin.sym} 1420 640 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 640 0 0 {name=SONaDB
W=1.5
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
N 1540 610 1540 580 {lab=outn}
C {lab_pin.sym} 1540 580 0 0 {name=l143 sig_type=std_logic lab=outn}
N 1500 640 1460 640 {lab=hab}
C {lab_pin.sym} 1460 640 0 0 {name=l144 sig_type=std_logic lab=hab}
N 1540 670 1540 700 {lab=outn}
C {lab_pin.sym} 1540 700 0 0 {name=l145 sig_type=std_logic lab=outn}
N 1540 640 1580 640 {lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 640 0 0 {name=CNa model=cap_mim_m3_1 W=11 L=11 MF=4 spiceprefix=X}
N 1800 610 1800 580 {lab=rna}
C {lab_pin.sym} 1800 580 0 0 {name=l147 sig_type=std_logic lab=rna}
N 1800 670 1800 700 {lab=lna}
C {lab_pin.sym} 1800 700 0 0 {name=l148 sig_type=std_logic lab=lna}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=SINb
W=3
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
N 20 770 20 740 {lab=inn}
C {lab_pin.sym} 20 740 0 0 {name=l149 sig_type=std_logic lab=inn}
N -20 800 -60 800 {lab=sb}
C {lab_pin.sym} -60 800 0 0 {name=l150 sig_type=std_logic lab=sb}
N 20 830 20 860 {lab=lnb}
C {lab_pin.sym} 20 860 0 0 {name=l151 sig_type=std_logic lab=lnb}
N 20 800 60 800 {lab=vss}
C {lab_pin.sym} 60 800 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 800 0 0 {name=SINbDA
W=1.5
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
N 180 770 180 740 {lab=inn}
C {lab_pin.sym} 180 740 0 0 {name=l153 sig_type=std_logic lab=inn}
N 140 800 100 800 {lab=sbb}
C {lab_pin.sym} 100 800 0 0 {name=l154 sig_type=std_logic lab=sbb}
N 180 830 180 860 {lab=inn}
C {lab_pin.sym} 180 860 0 0 {name=l155 sig_type=std_logic lab=inn}
N 180 800 220 800 {lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 800 0 0 {name=SINbDB
W=1.5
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
N 340 770 340 740 {lab=lnb}
C {lab_pin.sym} 340 740 0 0 {name=l157 sig_type=std_logic lab=lnb}
N 300 800 260 800 {lab=sbb}
C {lab_pin.sym} 260 800 0 0 {name=l158 sig_type=std_logic lab=sbb}
N 340 830 340 860 {lab=lnb}
C {lab_pin.sym} 340 860 0 0 {name=l159 sig_type=std_logic lab=lnb}
N 340 800 380 800 {lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=SVNb
W=3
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
N 620 770 620 740 {lab=rnb}
C {lab_pin.sym} 620 740 0 0 {name=l161 sig_type=std_logic lab=rnb}
N 580 800 540 800 {lab=vb}
C {lab_pin.sym} 540 800 0 0 {name=l162 sig_type=std_logic lab=vb}
N 620 830 620 860 {lab=xp}
C {lab_pin.sym} 620 860 0 0 {name=l163 sig_type=std_logic lab=xp}
N 620 800 660 800 {lab=vss}
C {lab_pin.sym} 660 800 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 800 0 0 {name=SVNbDA
W=1.5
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
N 780 770 780 740 {lab=rnb}
C {lab_pin.sym} 780 740 0 0 {name=l165 sig_type=std_logic lab=rnb}
N 740 800 700 800 {lab=vbb}
C {lab_pin.sym} 700 800 0 0 {name=l166 sig_type=std_logic lab=vbb}
N 780 830 780 860 {lab=rnb}
C {lab_pin.sym} 780 860 0 0 {name=l167 sig_type=std_logic lab=rnb}
N 780 800 820 800 {lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 800 0 0 {name=SVNbDB
W=1.5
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
N 940 770 940 740 {lab=xp}
C {lab_pin.sym} 940 740 0 0 {name=l169 sig_type=std_logic lab=xp}
N 900 800 860 800 {lab=vbb}
C {lab_pin.sym} 860 800 0 0 {name=l170 sig_type=std_logic lab=vbb}
N 940 830 940 860 {lab=xp}
C {lab_pin.sym} 940 860 0 0 {name=l171 sig_type=std_logic lab=xp}
N 940 800 980 800 {lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=SONb
W=3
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
N 1220 770 1220 740 {lab=lnb}
C {lab_pin.sym} 1220 740 0 0 {name=l173 sig_type=std_logic lab=lnb}
N 1180 800 1140 800 {lab=hb}
C {lab_pin.sym} 1140 800 0 0 {name=l174 sig_type=std_logic lab=hb}
N 1220 830 1220 860 {lab=outn}
C {lab_pin.sym} 1220 860 0 0 {name=l175 sig_type=std_logic lab=outn}
N 1220 800 1260 800 {lab=vss}
C {lab_pin.sym} 1260 800 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 800 0 0 {name=SONbDA
W=1.5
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
N 1380 770 1380 740 {lab=lnb}
C {lab_pin.sym} 1380 740 0 0 {name=l177 sig_type=std_logic lab=lnb}
N 1340 800 1300 800 {lab=hbb}
C {lab_pin.sym} 1300 800 0 0 {name=l178 sig_type=std_logic lab=hbb}
N 1380 830 1380 860 {lab=lnb}
C {lab_pin.sym} 1380 860 0 0 {name=l179 sig_type=std_logic lab=lnb}
N 1380 800 1420 800 {lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 800 0 0 {name=SONbDB
W=1.5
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
N 1540 770 1540 740 {lab=outn}
C {lab_pin.sym} 1540 740 0 0 {name=l181 sig_type=std_logic lab=outn}
N 1500 800 1460 800 {lab=hbb}
C {lab_pin.sym} 1460 800 0 0 {name=l182 sig_type=std_logic lab=hbb}
N 1540 830 1540 860 {lab=outn}
C {lab_pin.sym} 1540 860 0 0 {name=l183 sig_type=std_logic lab=outn}
N 1540 800 1580 800 {lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 800 0 0 {name=CNb model=cap_mim_m3_1 W=11 L=11 MF=4 spiceprefix=X}
N 1800 770 1800 740 {lab=rnb}
C {lab_pin.sym} 1800 740 0 0 {name=l185 sig_type=std_logic lab=rnb}
N 1800 830 1800 860 {lab=lnb}
C {lab_pin.sym} 1800 860 0 0 {name=l186 sig_type=std_logic lab=lnb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CD model=cap_mim_m3_1 W=11 L=11 MF=32 spiceprefix=X}
N 2000 770 2000 740 {lab=vss}
C {lab_pin.sym} 2000 740 0 0 {name=l300 sig_type=std_logic lab=vss}
N 2000 830 2000 860 {lab=vss}
C {lab_pin.sym} 2000 860 0 0 {name=l301 sig_type=std_logic lab=vss}
T {CD: the dummy MiM units ringing the two hold arrays in the layout (top and bottom plates on vss); the layout generator checks the count} 1900 700 0 0 0.2 0.2 {}
T {dvdd: the digital supply of the clock bus's metal1 shield (layout only; no device here): a pin so that the benches drive it and LVS pairs it} 1900 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1040 0 0 {name=SNP
W=3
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
N 620 1010 620 980 {lab=outn}
C {lab_pin.sym} 620 980 0 0 {name=l401 sig_type=std_logic lab=outn}
N 580 1040 540 1040 {lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l402 sig_type=std_logic lab=vss}
N 620 1070 620 1100 {lab=xn}
C {lab_pin.sym} 620 1100 0 0 {name=l403 sig_type=std_logic lab=xn}
N 620 1040 660 1040 {lab=vss}
C {lab_pin.sym} 660 1040 0 1 {name=l404 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 1040 0 0 {name=SNPDA
W=1.5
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
N 780 1010 780 980 {lab=outn}
C {lab_pin.sym} 780 980 0 0 {name=l405 sig_type=std_logic lab=outn}
N 740 1040 700 1040 {lab=vss}
C {lab_pin.sym} 700 1040 0 0 {name=l406 sig_type=std_logic lab=vss}
N 780 1070 780 1100 {lab=outn}
C {lab_pin.sym} 780 1100 0 0 {name=l407 sig_type=std_logic lab=outn}
N 780 1040 820 1040 {lab=vss}
C {lab_pin.sym} 820 1040 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1040 0 0 {name=SNPDB
W=1.5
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
N 940 1010 940 980 {lab=xn}
C {lab_pin.sym} 940 980 0 0 {name=l409 sig_type=std_logic lab=xn}
N 900 1040 860 1040 {lab=vss}
C {lab_pin.sym} 860 1040 0 0 {name=l410 sig_type=std_logic lab=vss}
N 940 1070 940 1100 {lab=xn}
C {lab_pin.sym} 940 1100 0 0 {name=l411 sig_type=std_logic lab=xn}
N 940 1040 980 1040 {lab=vss}
C {lab_pin.sym} 980 1040 0 1 {name=l412 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=SNN
W=3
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
N 620 1170 620 1140 {lab=outp}
C {lab_pin.sym} 620 1140 0 0 {name=l421 sig_type=std_logic lab=outp}
N 580 1200 540 1200 {lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l422 sig_type=std_logic lab=vss}
N 620 1230 620 1260 {lab=xp}
C {lab_pin.sym} 620 1260 0 0 {name=l423 sig_type=std_logic lab=xp}
N 620 1200 660 1200 {lab=vss}
C {lab_pin.sym} 660 1200 0 1 {name=l424 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 1200 0 0 {name=SNNDA
W=1.5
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
N 780 1170 780 1140 {lab=outp}
C {lab_pin.sym} 780 1140 0 0 {name=l425 sig_type=std_logic lab=outp}
N 740 1200 700 1200 {lab=vss}
C {lab_pin.sym} 700 1200 0 0 {name=l426 sig_type=std_logic lab=vss}
N 780 1230 780 1260 {lab=outp}
C {lab_pin.sym} 780 1260 0 0 {name=l427 sig_type=std_logic lab=outp}
N 780 1200 820 1200 {lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l428 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 1200 0 0 {name=SNNDB
W=1.5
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
N 940 1170 940 1140 {lab=xp}
C {lab_pin.sym} 940 1140 0 0 {name=l429 sig_type=std_logic lab=xp}
N 900 1200 860 1200 {lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l430 sig_type=std_logic lab=vss}
N 940 1230 940 1260 {lab=xp}
C {lab_pin.sym} 940 1260 0 0 {name=l431 sig_type=std_logic lab=xp}
N 940 1200 980 1200 {lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l432 sig_type=std_logic lab=vss}
T {SNP/SNN: the autozero switches' neutralisers (gates on vss, never on): the same device and dummies as SAZP/SAZN between the other side's output and this side's virtual ground. The autozero switch shorts its output to its virtual ground while a branch samples, so the output-to-virtual-ground coupling of its device and wiring (~1.2 fF in the layout) stands across the hold capacitor only while it holds: a gain error -Cc/C; the neutraliser's equal coupling from the opposite output cancels it.} 1100 1040 0 0 0.2 0.2 {}
