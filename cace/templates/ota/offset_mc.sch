v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: offset, gain and unity-gain frequency over mismatch samples (xschem source: open and edit it in xschem)} -400 -500 0 0 0.4 0.4 {}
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
N -120 140 -120 180 {lab=vssb}
C {lab_pin.sym} -120 180 0 0 {name=l10 sig_type=std_logic lab=vssb}
C {code_shown.sym} 400 -300 0 0 {name=sim only_toplevel=false value=".include CACE\{DUT_path\}
.include CACE\{templates\}/pvt/CACE\{pvt\}.spice
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} vfs=CACE\{vfs\} iref=CACE\{iref\} cl_w=CACE\{cl_w\}
* the clock plan (no clock runs here; declared as in every ota bench)
.param t_phase=CACE\{t_phase\} t_nonoverlap=CACE\{t_nonoverlap\} t_edge=CACE\{t_edge\} t_window=CACE\{t_window\} t_step=CACE\{t_step\}
Vdd vdd 0 \{vdd\} ac 0
* the OTA's ground pin behind a source of its own (PSRR from ground)
Vssb vssb 0 dc 0 ac 0
Vsir vir 0 \{vdd\}
Iref vir iref \{iref\}
Vcm vcm 0 \{vcm\}
Vph1 ph1 0 \{vdd\}
Vph2 ph2 0 0
* the next stage's load (design c_l), a MiM per side
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
* bench only. DC: each input tied to the opposite output through 1 GH (the
* autozero state, where the input-referred offset appears between the
* inputs); AC above ~10 Hz: open loop, driven through 1 F; the output CM
* held at vcm by a servo through 1 GH (the CMFB's steady state)
Lfp outp inn 1e9
Lfn outn inp 1e9
Vap ap 0 dc 0 ac 0.5
Van an 0 dc 0 ac -0.5
Cap ap inp 1
Can an inn 1
* the servo is held between the rails: unbounded, Newton may settle on a
* second DC solution with vcmfb far below ground and the loads off (seen on
* the R+C-extracted netlist; the transient benches keep the plain servo, as
* a clamp there stalls the first time step)
Bf vf 0 V=\{max(0, min(vdd, 0.9 + 100*((v(outp)+v(outn))/2 - v(vcm))))\}
Lsv x1.vcmfb vf 1e9
.control
set num_threads=1
* mismatch sample: fixed seed = iteration number, mc_source re-draws AGAUSS
setseed CACE\{iterations\}
mc_source
op
* input-referred offset: what the inputs must differ by for zero output
let vos = v(inp) - v(inn)
set vosv = $&vos
ac dec 20 100 1g
let adb = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac a0 find adb at=100
meas ac fu when adb=0
set a0v = $&a0
set fuv = $&fu
let adm = (v(outp)-v(outn))/(v(inp)-v(inn))
* (ac1 runs 20 points a decade from 100 Hz: index 40 = 10 kHz, 80 = 1 MHz)
* supply and ground to the differential output (the mismatch of the sample
* makes them finite), and common mode in
alter Vap acmag=0
alter Van acmag=0
alter Vdd acmag=1
ac dec 1 10k 1meg
let vdo = v(outp) - v(outn)
let pv = db(ac1.adm[40]) - db(vdo[0])
let pv1 = db(ac1.adm[80]) - db(vdo[2])
set pvv = $&pv
set pv1v = $&pv1
alter Vdd acmag=0
alter Vssb acmag=1
ac dec 1 10k 1meg
let vdo = v(outp) - v(outn)
let pg = db(ac1.adm[40]) - db(vdo[0])
let pg1 = db(ac1.adm[80]) - db(vdo[2])
set pgv = $&pg
set pg1v = $&pg1
alter Vssb acmag=0
alter Vap acmag=1
alter Van acmag=1
ac dec 1 10k 1meg
let vdo = v(outp) - v(outn)
let cm = db(ac1.adm[40]) - db(vdo[0])
* values of earlier plots travel as variables (FINDINGS F9)
echo $vosv $a0v $fuv $pvv $pv1v $pgv $pg1v $&cm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
