v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: full-scale settling in the hold configuration (xschem source: open and edit it in xschem)} -400 -500 0 0 0.4 0.4 {}
C {ota.sym} 0 0 0 0 {name=x1}
N -180 -80 -220 -80 {lab=inp}
C {lab_pin.sym} -220 -80 0 0 {name=l31 sig_type=std_logic lab=inp}
N -180 -40 -220 -40 {lab=inn}
C {lab_pin.sym} -220 -40 0 0 {name=l32 sig_type=std_logic lab=inn}
N 180 -80 220 -80 {lab=outp}
C {lab_pin.sym} 220 -80 0 1 {name=l33 sig_type=std_logic lab=outp}
N 180 -40 220 -40 {lab=outn}
C {lab_pin.sym} 220 -40 0 1 {name=l34 sig_type=std_logic lab=outn}
N -120 -140 -120 -180 {lab=vdd}
C {lab_pin.sym} -120 -180 0 0 {name=l35 sig_type=std_logic lab=vdd}
N -80 -140 -80 -180 {lab=iref}
C {lab_pin.sym} -80 -180 0 0 {name=l36 sig_type=std_logic lab=iref}
N -40 -140 -40 -180 {lab=vcm}
C {lab_pin.sym} -40 -180 0 0 {name=l37 sig_type=std_logic lab=vcm}
N 0 -140 0 -180 {lab=ph1}
C {lab_pin.sym} 0 -180 0 0 {name=l38 sig_type=std_logic lab=ph1}
N 40 -140 40 -180 {lab=ph2}
C {lab_pin.sym} 40 -180 0 0 {name=l39 sig_type=std_logic lab=ph2}
N -120 140 -120 180 {lab=0}
C {lab_pin.sym} -120 180 0 0 {name=l40 sig_type=std_logic lab=0}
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
* branch A holds -vfs until t_step - t_nonoverlap; branch B (+vfs) closes at
* t_step; the CMFB's ph2 runs with B, ph1 with A
Vpa pa 0 PULSE(\{vdd\} 0 \{t_step-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} 1 2)
Vpb pb 0 PULSE(0 \{vdd\} \{t_step\} \{t_edge\} \{t_edge\} 1 2)
Vph1 ph1 0 PULSE(\{vdd\} 0 \{t_step-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} 1 2)
Vph2 ph2 0 PULSE(0 \{vdd\} \{t_step\} \{t_edge\} \{t_edge\} 1 2)
* ADB hold: the hold capacitor flipped around the OTA through two switches
XSo1a outp pa fpoa 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XSi1a inn pa fpia 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XCpa fpoa fpia sky130_fd_pr__cap_mim_m3_1 W=\{cs_w\} L=\{cs_w\} MF=\{cs_units\} m=\{cs_units\}
XSo2a outn pa fnoa 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XSi2a inp pa fnia 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XCna fnoa fnia sky130_fd_pr__cap_mim_m3_1 W=\{cs_w\} L=\{cs_w\} MF=\{cs_units\} m=\{cs_units\}
* ADB hold: the hold capacitor flipped around the OTA through two switches
XSo1b outp pb fpob 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XSi1b inn pb fpib 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XCpb fpob fpib sky130_fd_pr__cap_mim_m3_1 W=\{cs_w\} L=\{cs_w\} MF=\{cs_units\} m=\{cs_units\}
XSo2b outn pb fnob 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XSi2b inp pb fnib 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XCnb fnob fnib sky130_fd_pr__cap_mim_m3_1 W=\{cs_w\} L=\{cs_w\} MF=\{cs_units\} m=\{cs_units\}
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
Bf vf 0 V=\{vfix + servo*100*((v(outp)+v(outn))/2 - v(vcm))\}
Lsv x1.vcmfb vf 1e9
.ic v(fpoa)=\{vcm-vfs/2\} v(fpia)=\{vcm\} v(fnoa)=\{vcm+vfs/2\} v(fnia)=\{vcm\}
.ic v(fpob)=\{vcm+vfs/2\} v(fpib)=\{vcm\} v(fnob)=\{vcm-vfs/2\} v(fnib)=\{vcm\}
* operating point by source stepping, never gmin stepping: on the extracted
* netlists a gmin-stepped point leaves the tail-bias node vbpt off its
* solution and the transient stalls there (first step, or 300 ns on under
* Gear); the schematic's settling moves by under 0.01 ns
.option noopiter gminsteps=0
.control
set num_threads=1
set numdgt=12
let t_step = CACE\{t_step\}
let t_end = CACE\{t_step\} + 3 * CACE\{t_window\}
tran 50p $&t_end 0 50p
let vod = v(outp) - v(outn)
let tfin = t_end - 50n
meas tran vfin avg vod from=$&tfin to=$&t_end
let er = abs(vod - vfin)
let t_win = CACE\{t_step\} + CACE\{t_window\}
meas tran e_window find er at=$&t_win
* from B's closing until the error stays within tol; a step not settled by
* the end of the run reports 1 us
let t_settle = 1u
meas tran tlast when er=CACE\{tol\} cross=last
if tlast > t_step
  let t_settle = tlast - t_step
end
let v30 = -CACE\{vfs\} + 0.6 * CACE\{vfs\}
let v70 = CACE\{vfs\} - 0.6 * CACE\{vfs\}
meas tran t30 when vod=$&v30 rise=1 from=$&t_step
meas tran t70 when vod=$&v70 rise=1 from=$&t_step
let slew = (v70 - v30) / (t70 - t30)
echo $&t_settle $&e_window $&slew $&vfin > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.wave vod
.endc
"}
