v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: operating point (xschem source: open and edit it in xschem)} -400 -500 0 0 0.4 0.4 {}
C {ota.sym} 0 0 0 0 {name=x1}
N -180 -80 -220 -80 {lab=inp}
C {lab_pin.sym} -220 -80 0 0 {name=l1 sig_type=std_logic lab=inp}
N -180 -40 -220 -40 {lab=inn}
C {lab_pin.sym} -220 -40 0 0 {name=l2 sig_type=std_logic lab=inn}
N 180 -80 220 -80 {lab=outp}
C {lab_pin.sym} 220 -80 0 1 {name=l3 sig_type=std_logic lab=outp}
N 180 -40 220 -40 {lab=outn}
C {lab_pin.sym} 220 -40 0 1 {name=l4 sig_type=std_logic lab=outn}
N -120 -140 -120 -180 {lab=vdd}
C {lab_pin.sym} -120 -180 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -80 -140 -80 -180 {lab=iref}
C {lab_pin.sym} -80 -180 0 0 {name=l6 sig_type=std_logic lab=iref}
N -40 -140 -40 -180 {lab=vcm}
C {lab_pin.sym} -40 -180 0 0 {name=l7 sig_type=std_logic lab=vcm}
N 0 -140 0 -180 {lab=ph1}
C {lab_pin.sym} 0 -180 0 0 {name=l8 sig_type=std_logic lab=ph1}
N 40 -140 40 -180 {lab=ph2}
C {lab_pin.sym} 40 -180 0 0 {name=l9 sig_type=std_logic lab=ph2}
N -120 140 -120 180 {lab=0}
C {lab_pin.sym} -120 180 0 0 {name=l10 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -300 0 0 {name=sim only_toplevel=false value=".include CACE\{DUT_path\}
.include CACE\{templates\}/pvt/CACE\{pvt\}.spice
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} vfs=CACE\{vfs\} tol=CACE\{tol\} iref=CACE\{iref\}
.param cs_units=CACE\{cs_units\} cs_w=CACE\{cs_w\} cl_w=CACE\{cl_w\} sw_w=CACE\{sw_w\} sw_l=CACE\{sw_l\}
.param t_phase=CACE\{t_phase\} t_nonoverlap=CACE\{t_nonoverlap\} t_edge=CACE\{t_edge\} t_window=CACE\{t_window\} t_step=CACE\{t_step\}
Vdd vdd 0 \{vdd\}
* iref from its own supply: the vdd pin current is the OTA's alone
Vsir vir 0 \{vdd\}
Iref vir iref \{iref\}
Vcm vcm 0 \{vcm\}
Vph1 ph1 0 \{vdd\}
Vph2 ph2 0 0
* the next stage's load (design c_l), a MiM per side
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
* DC definition, bench only: the inputs' DC through 1 GH (the autozero phase
* leaves them at vcm), and the charge the SC CMFB holds in steady state: a
* servo through 1 GH sets vcmfb so that the output CM is vcm (step 1), then
* the found value is held (step 2). Both inductors are open above ~10 Hz.
.param servo=1 vfix=1.0
Ldi1 inp vcm 1e9
Ldi2 inn vcm 1e9
* the servo is held between the rails: unbounded, Newton may settle on a
* second DC solution with vcmfb far below ground and the loads off (seen on
* the R+C-extracted netlist; the transient benches keep the plain servo, as
* a clamp there stalls the first time step)
Bf vf 0 V=\{max(0, min(vdd, vfix + servo*100*((v(outp)+v(outn))/2 - v(vcm))))\}
Lsv x1.vcmfb vf 1e9
.control
set num_threads=1
set numdgt=12
op
let v0 = v(x1.vcmfb)
alterparam servo=0
alterparam vfix=$&v0
reset
op
* every saturated device: Vds - Vdsat (a pMOS reports both as magnitudes);
* the table goes next to the data file for the datasheet
echo pvt CACE\{pvt\} vdd CACE\{vdd\} > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm5 = @m.x1.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xm5 nfet $&@m.x1.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xm5 $&@m.x1.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xm5.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm6 = @m.x1.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xm6 nfet $&@m.x1.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xm6 $&@m.x1.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm7 = @m.x1.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xm7 nfet $&@m.x1.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xm7 $&@m.x1.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm8 = @m.x1.xcore.xm8.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xm8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xm8 nfet $&@m.x1.xcore.xm8.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xm8.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xm8 $&@m.x1.xcore.xm8.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xm8.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xm8.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb0 = @m.x1.xcore.xmb0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xmb0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xmb0 nfet $&@m.x1.xcore.xmb0.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xmb0 $&@m.x1.xcore.xmb0.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xmb0.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb0.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb1 = @m.x1.xcore.xmb1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xmb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xmb1 nfet $&@m.x1.xcore.xmb1.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xmb1 $&@m.x1.xcore.xmb1.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xmb1.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb1.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb4 = @m.x1.xcore.xmb4.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xmb4.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xmb4 nfet $&@m.x1.xcore.xmb4.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb4.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xmb4 $&@m.x1.xcore.xmb4.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xmb4.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb4.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb8 = @m.x1.xcore.xmb8.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xmb8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xmb8 nfet $&@m.x1.xcore.xmb8.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb8.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xmb8 $&@m.x1.xcore.xmb8.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xmb8.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb8.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb10 = @m.x1.xcore.xmb10.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.x1.xcore.xmb10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo xmb10 nfet $&@m.x1.xcore.xmb10.msky130_fd_pr__nfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb10.msky130_fd_pr__nfet_g5v0d10v5[vdsat] $&mg_xmb10 $&@m.x1.xcore.xmb10.msky130_fd_pr__nfet_g5v0d10v5[id] $&@m.x1.xcore.xmb10.msky130_fd_pr__nfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb10.msky130_fd_pr__nfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm1 = @m.x1.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xm1 pfet $&@m.x1.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xm1 $&@m.x1.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm2 = @m.x1.xcore.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xm2 pfet $&@m.x1.xcore.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xm2 $&@m.x1.xcore.xm2.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xm2.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xm2.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm3 = @m.x1.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xm3 pfet $&@m.x1.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xm3 $&@m.x1.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xm3.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm4 = @m.x1.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xm4 pfet $&@m.x1.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xm4 $&@m.x1.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xm4.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xm9 = @m.x1.xcore.xm9.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xm9.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xm9 pfet $&@m.x1.xcore.xm9.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xm9.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xm9 $&@m.x1.xcore.xm9.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xm9.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xm9.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb2 = @m.x1.xcore.xmb2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xmb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xmb2 pfet $&@m.x1.xcore.xmb2.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xmb2 $&@m.x1.xcore.xmb2.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xmb2.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb2.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb3 = @m.x1.xcore.xmb3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xmb3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xmb3 pfet $&@m.x1.xcore.xmb3.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb3.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xmb3 $&@m.x1.xcore.xmb3.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xmb3.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb3.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb7 = @m.x1.xcore.xmb7.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xmb7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xmb7 pfet $&@m.x1.xcore.xmb7.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb7.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xmb7 $&@m.x1.xcore.xmb7.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xmb7.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb7.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let mg_xmb9 = @m.x1.xcore.xmb9.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.x1.xcore.xmb9.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo xmb9 pfet $&@m.x1.xcore.xmb9.msky130_fd_pr__pfet_g5v0d10v5[vds] $&@m.x1.xcore.xmb9.msky130_fd_pr__pfet_g5v0d10v5[vdsat] $&mg_xmb9 $&@m.x1.xcore.xmb9.msky130_fd_pr__pfet_g5v0d10v5[id] $&@m.x1.xcore.xmb9.msky130_fd_pr__pfet_g5v0d10v5[gm] $&@m.x1.xcore.xmb9.msky130_fd_pr__pfet_g5v0d10v5[gds] >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.optable
let margin_min = mg_xm1
if mg_xm5 < margin_min
  let margin_min = mg_xm5
end
if mg_xm6 < margin_min
  let margin_min = mg_xm6
end
if mg_xm7 < margin_min
  let margin_min = mg_xm7
end
if mg_xm8 < margin_min
  let margin_min = mg_xm8
end
if mg_xmb0 < margin_min
  let margin_min = mg_xmb0
end
if mg_xmb1 < margin_min
  let margin_min = mg_xmb1
end
if mg_xmb4 < margin_min
  let margin_min = mg_xmb4
end
if mg_xmb8 < margin_min
  let margin_min = mg_xmb8
end
if mg_xmb10 < margin_min
  let margin_min = mg_xmb10
end
if mg_xm1 < margin_min
  let margin_min = mg_xm1
end
if mg_xm2 < margin_min
  let margin_min = mg_xm2
end
if mg_xm3 < margin_min
  let margin_min = mg_xm3
end
if mg_xm4 < margin_min
  let margin_min = mg_xm4
end
if mg_xm9 < margin_min
  let margin_min = mg_xm9
end
if mg_xmb2 < margin_min
  let margin_min = mg_xmb2
end
if mg_xmb3 < margin_min
  let margin_min = mg_xmb3
end
if mg_xmb7 < margin_min
  let margin_min = mg_xmb7
end
if mg_xmb9 < margin_min
  let margin_min = mg_xmb9
end
let idd = -i(vdd)
let tail_ratio = @m.x1.xcore.xm9.msky130_fd_pr__pfet_g5v0d10v5[id] / CACE\{iref\}
echo $&margin_min $&idd $&tail_ratio > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
