v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: delay, gain, settling and current over a pseudo-random held input sequence (xschem source: open and edit it in xschem)} -400 -520 0 0 0.4 0.4 {}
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
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} vfs=CACE\{vfs\} tol=CACE\{tol\} iref=CACE\{iref\} cl_w=CACE\{cl_w\}
.param a_min=CACE\{a_min\} n_periods=CACE\{n_periods\} seq_seed=CACE\{seq_seed\} wrong_tol=CACE\{wrong_tol\}
.param t_phase=CACE\{t_phase\} t_nonoverlap=CACE\{t_nonoverlap\} t_edge=CACE\{t_edge\} t_bp=CACE\{t_bp\} t_break_lead=CACE\{t_break_lead\} t_window=CACE\{t_window\}
* input period tp; a phase switch is high for pw between its edges; the
* branches' clocks repeat every rotation rot = 10 periods; far: a one-shot
* pulse's period (beyond any run)
.param tp=\{2*t_phase\} pw=\{t_phase-t_nonoverlap-2*t_edge\} rot=\{20*t_phase\} far=\{1000*t_phase\}
Vdd vdd 0 \{vdd\}
* iref from its own supply: the vdd pin current is the OTA's alone
Vsir vir 0 \{vdd\}
Iref vir iref \{iref\}
Vcm vcm 0 \{vcm\}
* the clock-bus shield on digital vdd, a source of its own (not in the vdd current)
Vdvdd dvdd 0 \{vdd\}
* the clock plan (spec/adb.yaml timing). Phase-A clocks start high at t = 0
* (phase A of period 0, where the operating point is taken): they first
* fall, then rise at the start of each later period they run in. Pulses of
* one clock in several periods are PULSE sources in series.
* az: phase A of the periods in which the OTA holds no branch: n = 0, 1 (mod 5)
Vaz az az2 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge-t_bp\} \{t_edge\} \{t_edge\} \{4*tp+t_phase+t_nonoverlap+t_bp\} \{5*tp\})
Vaz2 az2 0 PULSE(0 \{vdd\} \{tp\} \{t_edge\} \{t_edge\} \{pw-t_bp\} \{5*tp\})
Vph1 ph1 0 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} \{t_phase+t_nonoverlap\} \{tp\})
Vph2 ph2 0 PULSE(0 \{vdd\} \{t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{tp\})
* branch a: samples in phase A of period 0, holds from phase B of period 1 to the end of phase B of period 4 without a break, and again in phase B of period 5 (mod 10)
Vsa sa 0 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} \{19*t_phase+t_nonoverlap\} \{rot\})
Vha1 ha ha5 PULSE(0 \{vdd\} \{1*tp+t_phase\} \{t_edge\} \{t_edge\} \{3*tp+pw\} \{rot\})
Vha5 ha5 0 PULSE(0 \{vdd\} \{5*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vva0 va va1 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge-t_break_lead\} \{t_edge\} \{t_edge\} \{19*t_phase+t_nonoverlap+t_break_lead\} \{rot\})
Vva1 va1 va5 PULSE(0 \{vdd\} \{1*tp+t_phase\} \{t_edge\} \{t_edge\} \{3*tp+pw-t_break_lead\} \{rot\})
Vva5 va5 0 PULSE(0 \{vdd\} \{5*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
* branch b: samples in phase A of period 5, holds in phase B of periods 6-9 and 0 (mod 10)
Vsb sb 0 PULSE(0 \{vdd\} \{5*tp\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vhb1 hb hb5 PULSE(0 \{vdd\} \{6*tp+t_phase\} \{t_edge\} \{t_edge\} \{3*tp+pw\} \{rot\})
Vhb5 hb5 0 PULSE(0 \{vdd\} \{0*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vvbi vb vbi PULSE(\{vdd\} 0 0 \{t_edge\} \{t_edge\} \{far\} \{2*far\})
Vvb0 vbi vb1 PULSE(0 \{vdd\} \{5*tp\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
Vvb1 vb1 vb5 PULSE(0 \{vdd\} \{6*tp+t_phase\} \{t_edge\} \{t_edge\} \{3*tp+pw-t_break_lead\} \{rot\})
Vvb5 vb5 0 PULSE(0 \{vdd\} \{0*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
* complements: vdd - x, edges aligned
Eazb azb 0 vdd az 1
Esab sab 0 vdd sa 1
Evab vab 0 vdd va 1
Ehab hab 0 vdd ha 1
Esbb sbb 0 vdd sb 1
Evbb vbb 0 vdd vb 1
Ehbb hbb 0 vdd hb 1
* the input: x[k] held in period k, the step t_nonoverlap before the period
* starts, over t_edge. A Park-Miller sequence from seq_seed; the samples
* this ADB takes at the ends of the range: x0 = +vfs, x10 = -vfs (the
* full-scale outputs; x10's is the one held on at the end)
.param lcm=2147483647 lca=16807
.param s0=\{seq_seed\}
.param s1=\{lca*s0-lcm*floor(lca*s0/lcm)\} s2=\{lca*s1-lcm*floor(lca*s1/lcm)\} s3=\{lca*s2-lcm*floor(lca*s2/lcm)\}
.param s4=\{lca*s3-lcm*floor(lca*s3/lcm)\} s5=\{lca*s4-lcm*floor(lca*s4/lcm)\} s6=\{lca*s5-lcm*floor(lca*s5/lcm)\}
.param s7=\{lca*s6-lcm*floor(lca*s6/lcm)\} s8=\{lca*s7-lcm*floor(lca*s7/lcm)\} s9=\{lca*s8-lcm*floor(lca*s8/lcm)\}
.param s10=\{lca*s9-lcm*floor(lca*s9/lcm)\} s11=\{lca*s10-lcm*floor(lca*s10/lcm)\}
.param x0=\{vfs\} x1=\{vfs*(2*s1/lcm-1)\} x2=\{vfs*(2*s2/lcm-1)\} x3=\{vfs*(2*s3/lcm-1)\} x4=\{vfs*(2*s4/lcm-1)\} x5=\{vfs*(2*s5/lcm-1)\}
.param x6=\{vfs*(2*s6/lcm-1)\} x7=\{vfs*(2*s7/lcm-1)\} x8=\{vfs*(2*s8/lcm-1)\} x9=\{vfs*(2*s9/lcm-1)\} x10=\{-vfs\} x11=\{vfs*(2*s11/lcm-1)\}
.param ts=\{-t_nonoverlap\} te=\{t_edge-t_nonoverlap\}
Vinp inp 0 PWL(0 \{vcm+x0/2\} \{1*tp+ts\} \{vcm+x0/2\} \{1*tp+te\} \{vcm+x1/2\} \{2*tp+ts\} \{vcm+x1/2\} \{2*tp+te\} \{vcm+x2/2\}
+ \{3*tp+ts\} \{vcm+x2/2\} \{3*tp+te\} \{vcm+x3/2\} \{4*tp+ts\} \{vcm+x3/2\} \{4*tp+te\} \{vcm+x4/2\}
+ \{5*tp+ts\} \{vcm+x4/2\} \{5*tp+te\} \{vcm+x5/2\} \{6*tp+ts\} \{vcm+x5/2\} \{6*tp+te\} \{vcm+x6/2\}
+ \{7*tp+ts\} \{vcm+x6/2\} \{7*tp+te\} \{vcm+x7/2\} \{8*tp+ts\} \{vcm+x7/2\} \{8*tp+te\} \{vcm+x8/2\}
+ \{9*tp+ts\} \{vcm+x8/2\} \{9*tp+te\} \{vcm+x9/2\} \{10*tp+ts\} \{vcm+x9/2\} \{10*tp+te\} \{vcm+x10/2\}
+ \{11*tp+ts\} \{vcm+x10/2\} \{11*tp+te\} \{vcm+x11/2\})
Vinn inn 0 PWL(0 \{vcm-x0/2\} \{1*tp+ts\} \{vcm-x0/2\} \{1*tp+te\} \{vcm-x1/2\} \{2*tp+ts\} \{vcm-x1/2\} \{2*tp+te\} \{vcm-x2/2\}
+ \{3*tp+ts\} \{vcm-x2/2\} \{3*tp+te\} \{vcm-x3/2\} \{4*tp+ts\} \{vcm-x3/2\} \{4*tp+te\} \{vcm-x4/2\}
+ \{5*tp+ts\} \{vcm-x4/2\} \{5*tp+te\} \{vcm-x5/2\} \{6*tp+ts\} \{vcm-x5/2\} \{6*tp+te\} \{vcm-x6/2\}
+ \{7*tp+ts\} \{vcm-x6/2\} \{7*tp+te\} \{vcm-x7/2\} \{8*tp+ts\} \{vcm-x7/2\} \{8*tp+te\} \{vcm-x8/2\}
+ \{9*tp+ts\} \{vcm-x8/2\} \{9*tp+te\} \{vcm-x9/2\} \{10*tp+ts\} \{vcm-x9/2\} \{10*tp+te\} \{vcm-x10/2\}
+ \{11*tp+ts\} \{vcm-x10/2\} \{11*tp+te\} \{vcm-x11/2\})
* the next stage's load (design c_l), a MiM per side
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
* DC definition, bench only: branch b floats from t = 0 (below) holding no
* charge (it holds ~0 in phase B of period 0, an output not judged).
* The SC CMFB's steady-state charge: a servo through 1 GH sets vcmfb so
* that the output CM is vcm at the operating point (open above ~10 Hz)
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
* operating point: gmin stepping, then source stepping (at ff -40 C 3.6 V
* source stepping alone failed on the C-extracted block)
* KLU: with Sparse 1.3 the transient on the C-extracted block stops in its
* first steps at some corners (timestep too small at the OTA's tail,
* docs/FINDINGS.md F14); KLU runs them, ~30% faster
.option noopiter klu
.control
set num_threads=1
set numdgt=12
* to 1 ns past the read of period n_periods + 2: x10 (sampled in period 10)
* held from period 11 to 14 on one connection, its tap 4 the settled value
let t_run = (CACE\{n_periods\} + 2) * 2 * CACE\{t_phase\} + CACE\{t_phase\} + CACE\{t_edge\} + CACE\{t_window\} + 1n
* steps of at most 50 ps: the charge-injection figures (gain, re-hold) agree
* with 20 ps and with reltol 1e-4 within 1%; 100 ps moves them by 10%
tran 50p $&t_run 0 50p
* (values are computed after the analysis that they read, FINDINGS F9)
let tp = 2 * CACE\{t_phase\}
* the end of the run is drawn for x10 = -vfs held in periods 11-12
if CACE\{n_periods\} ne 12
  echo adb tran: n_periods must be 12 (the end of the run holds x10); got CACE\{n_periods\}
  quit 1
end
let n = CACE\{n_periods\}
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
* every phase-B output of periods 1..n-1, read t_bp before the hold switches
* open, and the input of the period the plan says it samples (mid phase A)
let rd = vector(n - 1)
let xr = vector(n - 1)
let m = 1
while m < n
  let t_rd = m * tp + CACE\{t_phase\} + CACE\{t_edge\} + CACE\{t_window\}
  let t_x = 5 * floor((m - 1) / 5) * tp + CACE\{t_phase\} / 2
  meas tran vr find vod at=$&t_rd
  meas tran vx find vid at=$&t_x
  let rd[m - 1] = vr
  let xr[m - 1] = vx
  let m = m + 1
end
let er = abs(rd - xr)
let err_max = vecmax(er)
let wrong = mean(er gt CACE\{wrong_tol\}) * (n - 1)
let mx = mean(xr)
let slope = mean((xr - mx) * (rd - mean(rd))) / mean((xr - mx) * (xr - mx))
let gain_err = (slope - 1) * 1e6
let gain_ratio = gain_err / (-1e6 / CACE\{a_min\})
* x[0]: its first output (tap 1); taps 2-4 come from the same connection
* (hold_drift: the largest change from tap 1 among them); tap 5 is a
* re-hold after the float of period 5's phase A (rehold: tap 5 - tap 1)
let tap1 = (rd[0] / xr[0] - 1) * 1e6
let hold_drift = 0
let m = 1
while m < 4
  let dr = abs(rd[m] / xr[m] - rd[0] / xr[0]) * 1e6
  if dr > hold_drift
    let hold_drift = dr
  end
  let m = m + 1
end
let rehold = (rd[4] / xr[4] - rd[0] / xr[0]) * 1e6
* the last judged output (x10 = -vfs, tap 1 from the reset level): settled
* value its tap 4, read three periods later on the same connection (the
* clocks run on as planned); settling to tol from the start of its phase B
* within the window, and its error at the read point
let t_b = (n - 1) * tp + CACE\{t_phase\}
let t_rl = t_b + CACE\{t_edge\} + CACE\{t_window\}
let t_r4 = t_rl + 3 * tp
meas tran vfin find vod at=$&t_r4
let ef = abs(vod - vfin)
meas tran e_window find ef at=$&t_rl
* a sample not settled by its read point reports 1 us
let t_settle = 1u
if e_window < CACE\{tol\}
  meas tran tlast when ef=CACE\{tol\} cross=last from=$&t_b to=$&t_rl
  let t_settle = tlast - t_b
end
* supply current, mean up to the last read
meas tran iavg avg i(vdd) from=0 to=$&t_rl
let idd = -iavg
echo $&wrong $&gain_err $&gain_ratio $&tap1 $&hold_drift $&rehold $&err_max $&t_settle $&e_window $&idd > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.wave vod vid
.endc
"}
