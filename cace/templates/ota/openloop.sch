v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: open-loop DC transfer (xschem source: open and edit it in xschem)} -400 -500 0 0 0.4 0.4 {}
C {ota.sym} 0 0 0 0 {name=x1}
N -180 -80 -220 -80 {lab=inp}
C {lab_pin.sym} -220 -80 0 0 {name=l11 sig_type=std_logic lab=inp}
N -180 -40 -220 -40 {lab=inn}
C {lab_pin.sym} -220 -40 0 0 {name=l12 sig_type=std_logic lab=inn}
N 180 -80 220 -80 {lab=outp}
C {lab_pin.sym} 220 -80 0 1 {name=l13 sig_type=std_logic lab=outp}
N 180 -40 220 -40 {lab=outn}
C {lab_pin.sym} 220 -40 0 1 {name=l14 sig_type=std_logic lab=outn}
N -120 -140 -120 -180 {lab=vdd}
C {lab_pin.sym} -120 -180 0 0 {name=l15 sig_type=std_logic lab=vdd}
N -80 -140 -80 -180 {lab=iref}
C {lab_pin.sym} -80 -180 0 0 {name=l16 sig_type=std_logic lab=iref}
N -40 -140 -40 -180 {lab=vcm}
C {lab_pin.sym} -40 -180 0 0 {name=l17 sig_type=std_logic lab=vcm}
N 0 -140 0 -180 {lab=ph1}
C {lab_pin.sym} 0 -180 0 0 {name=l18 sig_type=std_logic lab=ph1}
N 40 -140 40 -180 {lab=ph2}
C {lab_pin.sym} 40 -180 0 0 {name=l19 sig_type=std_logic lab=ph2}
N -120 140 -120 180 {lab=0}
C {lab_pin.sym} -120 180 0 0 {name=l20 sig_type=std_logic lab=0}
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
* open loop: differential input swept about vcm (the servo holds the output CM
* at vcm as the SC CMFB does in steady state)
Vip inp vcm dc 0
Ein inn vcm inp vcm -1
* the servo is held between the rails: unbounded, Newton may settle on a
* second DC solution with vcmfb far below ground and the loads off (seen on
* the R+C-extracted netlist; the transient benches keep the plain servo, as
* a clamp there stalls the first time step)
Bf vf 0 V=\{max(0, min(vdd, 0.9 + 100*((v(outp)+v(outn))/2 - v(vcm))))\}
Lsv x1.vcmfb vf 1e9
.control
set num_threads=1
dc Vip -6m 6m 10u
let vod = v(outp) - v(outn)
* vid = 2 v(inp, vcm): the gain is the slope over 2
let g = deriv(vod)/2
let gdb = db(abs(g))
meas dc vz when vod=0
meas dc vhi when vod=CACE\{vfs\}
meas dc vlo when vod=-CACE\{vfs\}
meas dc a0_dB find gdb at=vz
meas dc ahi find gdb at=vhi
meas dc alo find gdb at=vlo
let a_edge_dB = ahi
if alo < ahi
  let a_edge_dB = alo
end
echo $&a0_dB $&a_edge_dB $&ahi $&alo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.transfer vod g
.endc
"}
