v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: output offset with and without autozero over mismatch samples (xschem source: open and edit it in xschem)} -400 -520 0 0 0.4 0.4 {}
C {adb.sym} 0 0 0 0 {name=x1}
N -220 -80 -260 -80 {lab=inp}
C {lab_pin.sym} -260 -80 0 0 {name=l1 sig_type=std_logic lab=inp}
N -220 -40 -260 -40 {lab=inn}
C {lab_pin.sym} -260 -40 0 0 {name=l2 sig_type=std_logic lab=inn}
N 220 -80 260 -80 {lab=outp}
C {lab_pin.sym} 260 -80 0 1 {name=l3 sig_type=std_logic lab=outp}
N 220 -40 260 -40 {lab=outn}
C {lab_pin.sym} 260 -40 0 1 {name=l4 sig_type=std_logic lab=outn}
N -160 -140 -160 -180 {lab=vdd}
C {lab_pin.sym} -160 -180 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -120 -140 -120 -180 {lab=iref}
C {lab_pin.sym} -120 -180 0 0 {name=l6 sig_type=std_logic lab=iref}
N -80 -140 -80 -180 {lab=vcm}
C {lab_pin.sym} -80 -180 0 0 {name=l7 sig_type=std_logic lab=vcm}
N -40 -140 -40 -180 {lab=dvdd}
C {lab_pin.sym} -40 -180 0 0 {name=l30 sig_type=std_logic lab=dvdd}
N -160 180 -160 220 {lab=0}
C {lab_pin.sym} -160 220 1 0 {name=l8 sig_type=std_logic lab=0}
N -120 180 -120 260 {lab=az}
C {lab_pin.sym} -120 260 1 0 {name=l9 sig_type=std_logic lab=az}
N -100 180 -100 220 {lab=azb}
C {lab_pin.sym} -100 220 1 0 {name=l10 sig_type=std_logic lab=azb}
N -80 180 -80 260 {lab=sa}
C {lab_pin.sym} -80 260 1 0 {name=l11 sig_type=std_logic lab=sa}
N -60 180 -60 220 {lab=sab}
C {lab_pin.sym} -60 220 1 0 {name=l12 sig_type=std_logic lab=sab}
N -40 180 -40 260 {lab=va}
C {lab_pin.sym} -40 260 1 0 {name=l13 sig_type=std_logic lab=va}
N -20 180 -20 220 {lab=vab}
C {lab_pin.sym} -20 220 1 0 {name=l14 sig_type=std_logic lab=vab}
N 0 180 0 260 {lab=ha}
C {lab_pin.sym} 0 260 1 0 {name=l15 sig_type=std_logic lab=ha}
N 20 180 20 220 {lab=hab}
C {lab_pin.sym} 20 220 1 0 {name=l16 sig_type=std_logic lab=hab}
N 40 180 40 260 {lab=sb}
C {lab_pin.sym} 40 260 1 0 {name=l17 sig_type=std_logic lab=sb}
N 60 180 60 220 {lab=sbb}
C {lab_pin.sym} 60 220 1 0 {name=l18 sig_type=std_logic lab=sbb}
N 80 180 80 260 {lab=vb}
C {lab_pin.sym} 80 260 1 0 {name=l19 sig_type=std_logic lab=vb}
N 100 180 100 220 {lab=vbb}
C {lab_pin.sym} 100 220 1 0 {name=l20 sig_type=std_logic lab=vbb}
N 120 180 120 260 {lab=hb}
C {lab_pin.sym} 120 260 1 0 {name=l21 sig_type=std_logic lab=hb}
N 140 180 140 220 {lab=hbb}
C {lab_pin.sym} 140 220 1 0 {name=l22 sig_type=std_logic lab=hbb}
N 160 180 160 260 {lab=ph1}
C {lab_pin.sym} 160 260 1 0 {name=l23 sig_type=std_logic lab=ph1}
N 180 180 180 220 {lab=ph2}
C {lab_pin.sym} 180 220 1 0 {name=l24 sig_type=std_logic lab=ph2}
C {code_shown.sym} 400 -300 0 0 {name=sim only_toplevel=false value=".include CACE\{DUT_path\}
.include CACE\{templates\}/pvt/CACE\{pvt\}.spice
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} vfs=CACE\{vfs\} iref=CACE\{iref\} cl_w=CACE\{cl_w\}
.param t_phase=CACE\{t_phase\} t_nonoverlap=CACE\{t_nonoverlap\} t_edge=CACE\{t_edge\} t_bp=CACE\{t_bp\} t_break_lead=CACE\{t_break_lead\} t_window=CACE\{t_window\}
.param tp=\{2*t_phase\} pw=\{t_phase-t_nonoverlap-2*t_edge\} rot=\{20*t_phase\}
Vdd vdd 0 \{vdd\}
* iref from its own supply: the vdd pin current is the OTA's alone
Vsir vir 0 \{vdd\}
Iref vir iref \{iref\}
Vcm vcm 0 \{vcm\}
* the clock-bus shield on digital vdd, a source of its own (not in the vdd current)
Vdvdd dvdd 0 \{vdd\}
* input held at 0 differential
Vinp inp 0 \{vcm\}
Vinn inn 0 \{vcm\}
* the clock plan (spec/adb.yaml timing), as in the tran bench, for one
* sample-hold cycle of branch a: it samples in phase A of period 0 and
* holds in phase B of period 1; branch b holds (0) in phase B of period 0.
* The plan's az (node azp) reaches the az pin through Eaz (gain 1: autozero
* on) and the bench switches through Eazx (gain 0: open)
Vaz azp 0 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge-t_bp\} \{t_edge\} \{t_edge\} \{t_phase+t_nonoverlap+t_bp\} \{tp\})
Eaz az 0 azp 0 1
Eazx azx 0 azp 0 0
Vph1 ph1 0 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} \{t_phase+t_nonoverlap\} \{tp\})
Vph2 ph2 0 PULSE(0 \{vdd\} \{t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{tp\})
Vsa sa 0 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} \{19*t_phase+t_nonoverlap\} \{rot\})
Vha1 ha 0 PULSE(0 \{vdd\} \{1*tp+t_phase\} \{t_edge\} \{t_edge\} \{3*tp+pw\} \{rot\})
Vva0 va va1 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge-t_break_lead\} \{t_edge\} \{t_edge\} \{19*t_phase+t_nonoverlap+t_break_lead\} \{rot\})
Vva1 va1 0 PULSE(0 \{vdd\} \{1*tp+t_phase\} \{t_edge\} \{t_edge\} \{3*tp+pw-t_break_lead\} \{rot\})
Vsb sb 0 PULSE(0 \{vdd\} \{5*tp\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vhb5 hb 0 PULSE(0 \{vdd\} \{0*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vvbi vb vbi PULSE(\{vdd\} 0 0 \{t_edge\} \{t_edge\} \{1000*t_phase\} \{2000*t_phase\})
Vvb0 vbi vb5 PULSE(0 \{vdd\} \{5*tp\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
Vvb5 vb5 0 PULSE(0 \{vdd\} \{0*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
* complements: vdd - x, edges aligned
Eazb azb 0 vdd az 1
Esab sab 0 vdd sa 1
Evab vab 0 vdd va 1
Ehab hab 0 vdd ha 1
Esbb sbb 0 vdd sb 1
Evbb vbb 0 vdd vb 1
Ehbb hbb 0 vdd hb 1
* bench switches (ideal, no charge of their own): with the autozero
* disabled they tie the virtual grounds to vcm where az would reset the OTA
* (the branch samples vin - vcm), and park the outputs at vcm there (the OTA
* open-loop would rail, and its operating point would not converge)
Sxp x1.xp vcm azx 0 swbench
Sxn x1.xn vcm azx 0 swbench
Sop outp vcm azx 0 swbench
Son outn vcm azx 0 swbench
.model swbench sw vt=\{vdd/2\} vh=0.1 ron=10 roff=1e13
* the next stage's load (design c_l), a MiM per side
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
* DC definition, bench only: branch b floats from t = 0 (below); the
* SC CMFB's steady-state charge through a servo behind 1 GH (open above ~10 Hz)
* branch b's bottom plates at vcm; its top plates at the virtual grounds'
* level, where a hold leaves them: vb is high at t = 0 (the operating point,
* az on) and falls at once (at vcm, 0.07-0.15 V off, the top plates'
* coupling to branch a moved a's charge between its sampling and its hold:
* 0.3 mV of output offset on the C-extracted block)
.ic v(x1.lpb)=\{vcm\} v(x1.lnb)=\{vcm\}
* the operating point near the intended one (at one mismatch sample of the
* C-extracted block source stepping found the OTA's inputs at 2.07 V)
.nodeset v(x1.xp)=\{vcm\} v(x1.xn)=\{vcm\} v(outp)=\{vcm\} v(outn)=\{vcm\}
Bf vf 0 V=\{1.0 + 100*((v(outp)+v(outn))/2 - v(vcm))\}
Lsv CACE\{n_vcmfb\} vf 1e9
* KLU: with Sparse 1.3 the transient on the C-extracted block stops in its
* first steps at some corners (timestep too small at the OTA's tail,
* docs/FINDINGS.md F14); KLU runs them, ~30% faster
* operating point: gmin stepping, then source stepping (at ff -40 C 3.6 V
* source stepping alone failed on the C-extracted block)
.option noopiter klu
.control
set num_threads=1
set numdgt=12
* branch a's output in phase B of period 1, t_bp before its hold switches
* open; the run ends just after it (FINDINGS F6)
let t_rd = 2 * CACE\{t_phase\} + CACE\{t_phase\} + CACE\{t_edge\} + CACE\{t_window\}
let t_run = t_rd + 1n
set t_rd = $&t_rd
set t_run = $&t_run
* mismatch sample: fixed seed = iteration number, mc_source re-draws AGAUSS;
* both runs below see the same sample (alter re-draws nothing)
setseed CACE\{iterations\}
mc_source
* steps of at most 50 ps (the tran bench's: charge injection needs them)
tran 50p $t_run 0 50p
let vod = v(outp) - v(outn)
meas tran vaz find vod at=$t_rd
set vazv = $&vaz
* the autozero disabled: az held low, the bench switches take its phases
alter eaz gain = 0
alter eazx gain = 1
tran 50p $t_run 0 50p
let vod = v(outp) - v(outn)
meas tran vnoaz find vod at=$t_rd
echo $vazv $&vnoaz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
