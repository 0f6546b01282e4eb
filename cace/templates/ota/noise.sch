v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: noise: input-referred density (x1, open loop) and the hold configuration (x2) (xschem source: open and edit it in xschem)} -400 -500 0 0 0.4 0.4 {}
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
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} vfs=CACE\{vfs\} iref=CACE\{iref\}
.param cs_units=CACE\{cs_units\} cs_w=CACE\{cs_w\} cl_w=CACE\{cl_w\} sw_w=CACE\{sw_w\} sw_l=CACE\{sw_l\}
* the clock plan (no clock runs here; declared as in every ota bench)
.param t_phase=CACE\{t_phase\} t_nonoverlap=CACE\{t_nonoverlap\} t_edge=CACE\{t_edge\} t_window=CACE\{t_window\} t_step=CACE\{t_step\}
Vdd vdd 0 \{vdd\}
Vsir vir 0 \{vdd\}
Iref vir iref \{iref\}
Iref2 vir iref2 \{iref\}
Vcm vcm 0 \{vcm\}
Vph1 ph1 0 \{vdd\}
Vph2 ph2 0 0
* x1, open loop for the input-referred density: DC through 1 GH from each
* output to the opposite input (autozero state), AC driven on inp through 1 F
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
Lfp outp inn 1e9
Lfn outn inp 1e9
Vap ap 0 dc 0 ac 1
Cap ap inp 1
Can 0 inn 1
* the servo is held between the rails: unbounded, Newton may settle on a
* second DC solution with vcmfb far below ground and the loads off (seen on
* the R+C-extracted netlist; the transient benches keep the plain servo, as
* a clamp there stalls the first time step)
Bf vf 0 V=\{max(0, min(vdd, 0.9 + 100*((v(outp)+v(outn))/2 - v(vcm))))\}
Lsv x1.vcmfb vf 1e9
* x2, the delay block's hold configuration (hold capacitor through two
* switches, load c_l): the noise that the next sample carries
x2 i2p i2n o2p o2n vdd iref2 vcm ph1 ph2 0 ota
XSo1 o2p vdd fpo 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XSi1 i2n vdd fpi 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XCp fpo fpi sky130_fd_pr__cap_mim_m3_1 W=\{cs_w\} L=\{cs_w\} MF=\{cs_units\} m=\{cs_units\}
XSo2 o2n vdd fno 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XSi2 i2p vdd fni 0 sky130_fd_pr__nfet_g5v0d10v5 W=\{sw_w\} L=\{sw_l\}
XCn fno fni sky130_fd_pr__cap_mim_m3_1 W=\{cs_w\} L=\{cs_w\} MF=\{cs_units\} m=\{cs_units\}
XCL2p o2p 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCL2n o2n 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
* the noise run needs an input source: one behind the DC inductors (open there)
Vz2 vz2 vcm dc 0 ac 1
Ld2p i2p vz2 1e9
Ld2n i2n vz2 1e9
Bf2 vf2 0 V=\{max(0, min(vdd, 0.9 + 100*((v(o2p)+v(o2n))/2 - v(vcm))))\}
Ls2 x2.vcmfb vf2 1e9
.control
set num_threads=1
op
* excess noise factor of the telescopic core (book Ch.6 3.6): 1 + gm_load/gm_in
let gamma = 1 + @m.x1.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.x1.xcore.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
set gam = $&gamma
* input-referred density (V/sqrt(Hz)) at 10 kHz and 1 MHz, x1
noise v(outp,outn) Vap lin 1 10k 10k
noise v(outp,outn) Vap lin 1 1meg 1meg
let en10k = noise1.inoise_spectrum
let en1m = noise2.inoise_spectrum
set e1 = $&en10k
set e2 = $&en1m
* x2: output noise integrated from 100 kHz (autozero removes what lies
* below the clock) to 10 GHz (plots noise3, noise4)
noise v(o2p,o2n) Vz2 dec 20 100k 10g
let vout = noise4.onoise_total
set vo = $&vout
* the input-referred spectrum for the datasheet, x1 (noise5)
noise v(outp,outn) Vap dec 10 1k 100meg
setplot noise5
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.spectrum inoise_spectrum
echo $e1 $e2 $vo $gam > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
