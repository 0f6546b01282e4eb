v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: differential loop gain (Tian) (xschem source: open and edit it in xschem)} -400 -500 0 0 0.4 0.4 {}
C {ota.sym} 0 0 0 0 {name=x1}
N -180 -80 -220 -80 {lab=inp}
C {lab_pin.sym} -220 -80 0 0 {name=l21 sig_type=std_logic lab=inp}
N -180 -40 -220 -40 {lab=inn}
C {lab_pin.sym} -220 -40 0 0 {name=l22 sig_type=std_logic lab=inn}
N 180 -80 220 -80 {lab=ap}
C {lab_pin.sym} 220 -80 0 1 {name=l23 sig_type=std_logic lab=ap}
N 180 -40 220 -40 {lab=an}
C {lab_pin.sym} 220 -40 0 1 {name=l24 sig_type=std_logic lab=an}
N -120 -140 -120 -180 {lab=vdd}
C {lab_pin.sym} -120 -180 0 0 {name=l25 sig_type=std_logic lab=vdd}
N -80 -140 -80 -180 {lab=iref}
C {lab_pin.sym} -80 -180 0 0 {name=l26 sig_type=std_logic lab=iref}
N -40 -140 -40 -180 {lab=vcm}
C {lab_pin.sym} -40 -180 0 0 {name=l27 sig_type=std_logic lab=vcm}
N 0 -140 0 -180 {lab=ph1}
C {lab_pin.sym} 0 -180 0 0 {name=l28 sig_type=std_logic lab=ph1}
N 40 -140 40 -180 {lab=ph2}
C {lab_pin.sym} 40 -180 0 0 {name=l29 sig_type=std_logic lab=ph2}
N -120 140 -120 180 {lab=0}
C {lab_pin.sym} -120 180 0 0 {name=l30 sig_type=std_logic lab=0}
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
Vcl cl 0 \{vdd\}
* probe: series voltage sources between the OTA outputs (ap, an) and the network (bp, bn)
Vpp bp ap dc 0 ac 1
Vpn bn an dc 0 ac -1
Iip 0 bp dc 0 ac 0
Iin 0 bn dc 0 ac 0
* ADB hold: the hold capacitor flipped around the OTA through two switches
XSo1 bp cl fpo 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XSi1 inn cl fpi 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XCp fpo fpi sky130_fd_pr__cap_mim_m3_1 W=\{cs_w\} L=\{cs_w\} MF=\{cs_units\} m=\{cs_units\}
XSo2 bn cl fno 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XSi2 inp cl fni 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XCn fno fni sky130_fd_pr__cap_mim_m3_1 W=\{cs_w\} L=\{cs_w\} MF=\{cs_units\} m=\{cs_units\}
* the next stage's load (design c_l), a MiM per side
XCLp bp 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCLn bn 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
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
Bf vf 0 V=\{max(0, min(vdd, vfix + servo*100*((v(ap)+v(an))/2 - v(vcm))))\}
Lsv x1.vcmfb vf 1e9
.control
set num_threads=1
set numdgt=12
op
let v0 = v(x1.vcmfb)
alterparam servo=0
alterparam vfix=$&v0
reset
* Tian probe: voltage injection, then current injection (dm)
ac dec 20 100 1g
let va = (v(ap)-v(an))/2
let vb = (v(bp)-v(bn))/2
let tv = -va/vb
alter Vpp acmag=0
alter Vpn acmag=0
alter Iip acmag=1
alter Iin acmag=-1
ac dec 20 100 1g
let iv = (i(vpp)-i(vpn))/2
let ti = iv/(1-iv)
let tvv = ac1.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_dB find tdb at=1k
meas ac fu when tdb=0
meas ac phu find tph at=fu
let pm_deg = 180 + phu
let fu_hz = fu
echo $&t0_dB $&fu_hz $&pm_deg > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
let tmag = tdb
let tphase = tph
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.bode tmag tphase
.endc
"}
