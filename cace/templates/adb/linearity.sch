v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: linearity of the held value, a held sine through one cell, INL and THD (xschem source: open and edit it in xschem)} -400 -520 0 0 0.4 0.4 {}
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
.param lin_n=CACE\{lin_n\} lin_k=CACE\{lin_k\}
.param t_phase=CACE\{t_phase\} t_nonoverlap=CACE\{t_nonoverlap\} t_edge=CACE\{t_edge\} t_bp=CACE\{t_bp\} t_break_lead=CACE\{t_break_lead\} t_window=CACE\{t_window\}
* input period tp; a phase switch is high for pw between its edges; the
* linearity rotation repeats every four periods (rot)
.param tp=\{2*t_phase\} pw=\{t_phase-t_nonoverlap-2*t_edge\} rot=\{8*t_phase\}
Vdd vdd 0 \{vdd\}
* iref from its own supply: the vdd pin current is the OTA's alone
Vsir vir 0 \{vdd\}
Iref vir iref \{iref\}
Vcm vcm 0 \{vcm\}
* the clock-bus shield on digital vdd, a source of its own (not in the vdd current)
Vdvdd dvdd 0 \{vdd\}
* the linearity bench's rotation (spec/adb.yaml timing): sample j in phase A
* of period 2j (branch a for even j, b for odd), held as the real plan holds
* tap 1: float while the other branch re-holds (phase B), float through the
* OTA's reset with nothing sampled (phase A of period 2j+1), hold (phase B,
* read); the branch re-holds once more in phase B of period 2j+2 (not read).
* Phase-A clocks start high at t = 0 (phase A of period 0, operating point).
* az and ph1: every phase A (az falling t_bp before the others); ph2: every phase B
Vaz az 0 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge-t_bp\} \{t_edge\} \{t_edge\} \{t_phase+t_nonoverlap+t_bp\} \{tp\})
Vph1 ph1 0 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} \{t_phase+t_nonoverlap\} \{tp\})
Vph2 ph2 0 PULSE(0 \{vdd\} \{t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{tp\})
* branch a: samples in phase A of period 0, holds in phase B of periods 1
* (read) and 2 (mod 4)
Vsa sa 0 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} \{7*t_phase+t_nonoverlap\} \{rot\})
Vha1 ha ha2 PULSE(0 \{vdd\} \{tp+t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vha2 ha2 0 PULSE(0 \{vdd\} \{2*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vva0 va va1 PULSE(\{vdd\} 0 \{t_phase-t_nonoverlap-t_edge-t_break_lead\} \{t_edge\} \{t_edge\} \{7*t_phase+t_nonoverlap+t_break_lead\} \{rot\})
Vva1 va1 va2 PULSE(0 \{vdd\} \{tp+t_phase\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
Vva2 va2 0 PULSE(0 \{vdd\} \{2*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
* branch b: samples in phase A of period 2, holds in phase B of periods 3
* (read) and 0 (mod 4; period 0's hold gives its .ic state: not read)
Vsb sb 0 PULSE(0 \{vdd\} \{2*tp\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vhb3 hb hb0 PULSE(0 \{vdd\} \{3*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vhb0 hb0 0 PULSE(0 \{vdd\} \{t_phase\} \{t_edge\} \{t_edge\} \{pw\} \{rot\})
Vvb2 vb vb3 PULSE(0 \{vdd\} \{2*tp\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
Vvb3 vb3 vb0 PULSE(0 \{vdd\} \{3*tp+t_phase\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
Vvb0 vb0 0 PULSE(0 \{vdd\} \{t_phase\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{rot\})
* complements: vdd - x, edges aligned
Eazb azb 0 vdd az 1
Esab sab 0 vdd sa 1
Evab vab 0 vdd va 1
Ehab hab 0 vdd ha 1
Esbb sbb 0 vdd sb 1
Evbb vbb 0 vdd vb 1
Ehbb hbb 0 vdd hb 1
* the input, x[j] = vfs sin(2 pi lin_k j / lin_n) held in periods 2j+4 and
* 2j+5, the step t_nonoverlap before period 2j+4 over t_edge (the tran
* bench's PWL timing), written as one expression so that lin_n comes from
* spec alone: jx(t) is the sample held (or being ramped to) at t. Samples
* -2 and -1 (the sine's last two, one rotation) warm the circuit up from
* its operating point and are not read (the first held output at ff -40 C
* was 8 mV off)
.func xs(j) \{vfs*sin(2*pi*lin_k*j/lin_n)\}
.func jx(t) \{floor((t+t_nonoverlap)/(2*tp))-2\}
Bxd xd 0 V = xs(jx(time)-1) + (xs(jx(time)) - xs(jx(time)-1)) * min((time+t_nonoverlap-(jx(time)+2)*2*tp)/t_edge, 1)
Einp inp vcm xd 0 0.5
Einn inn vcm xd 0 -0.5
* the next stage's load (design c_l), a MiM per side
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
* DC definition, bench only: branch b floats at t = 0 (plates at vcm); the
* SC CMFB's steady-state charge through a servo behind 1 GH (open above ~10 Hz)
.ic v(x1.lpb)=\{vcm\} v(x1.rpb)=\{vcm\} v(x1.lnb)=\{vcm\} v(x1.rnb)=\{vcm\}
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
* outputs of periods 5, 7, .., 2 lin_n + 3 (x[m-1] in period 2m+3); the run
* ends 1 ns after the last read (FINDINGS F6)
let t_run = (2 * CACE\{lin_n\} + 3) * 2 * CACE\{t_phase\} + CACE\{t_phase\} + CACE\{t_edge\} + CACE\{t_window\} + 1n
* steps of at most 100 ps (the tran bench takes 50 ps for its ppm gain
* figures). 25/50/100 ps at the worst CI corner (ss 125 C 3.0 V): THD
* -83.75/-83.92/-83.92 dB, INL 91/87/88 uV; at tt 27 C, near the numerical
* floor: -94.0/-96.0/-94.9 dB, 29/24/26 uV, no trend. Half the CPU of 50 ps:
* ~26 s a corner
tran 100p $&t_run 0 100p
* (values are computed after the analysis that they read, FINDINGS F9)
let tp = 2 * CACE\{t_phase\}
let n = CACE\{lin_n\}
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
* each held output read t_bp before its hold switches open, and the input
* its branch sampled (mid phase A of its sampling period, two periods before)
let y = vector(n)
let x = vector(n)
let m = 1
while m <= n
  let t_rd = (2 * m + 3) * tp + CACE\{t_phase\} + CACE\{t_edge\} + CACE\{t_window\}
  let t_x = (2 * m + 2) * tp + CACE\{t_phase\} / 2
  meas tran vr find vod at=$&t_rd
  meas tran vx find vid at=$&t_x
  let y[m - 1] = vr
  let x[m - 1] = vx
  let m = m + 1
end
* the sine passes each level twice (rising and falling; the ends once): a
* level's output is the mean of its outputs; memory = the largest distance
* of an output from it (what of the neighbouring samples reaches it)
let yl = vector(n)
let mem = 0
let m = 0
while m < n
  let w = abs(x - x[m]) lt 1e-6
  let yl[m] = mean(y * w) / mean(w)
  let dm = abs(y[m] - yl[m])
  if dm > mem
    let mem = dm
  end
  let m = m + 1
end
* INL: largest distance of the level outputs from their least-squares line
* (over the lin_n samples: the sine's weighting, spec/adb.yaml inl_uV)
let mx = mean(x)
let my = mean(yl)
let gain = mean((x - mx) * (yl - my)) / mean((x - mx) * (x - mx))
let inl = vecmax(abs(yl - my - gain * (x - mx)))
* DFT of the lin_n outputs at harmonics 1-5 of the input's bin lin_k
* (coherent: no window); amplitudes a_h = 2 |Y_h| / lin_n
let ph = 2 * pi * CACE\{lin_k\} * vector(n) / n
let amp = vector(6)
let h = 1
while h <= 5
  let c = 2 * mean(y * cos(h * ph))
  let s = 2 * mean(y * sin(h * ph))
  let amp[h] = sqrt(c * c + s * s)
  let h = h + 1
end
let thd = 10 * log10((amp[2] ^ 2 + amp[3] ^ 2 + amp[4] ^ 2 + amp[5] ^ 2) / amp[1] ^ 2)
let hd2 = 20 * log10(amp[2] / amp[1])
let hd3 = 20 * log10(amp[3] / amp[1])
echo $&thd $&hd2 $&hd3 $&inl $&mem $&gain > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
* the held pairs (columns 2 and 4: x, y) for the independent polynomial
* check (tests/adb_checks.py)
setplot new
let xh = tran1.x
let yh = tran1.y
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.held xh yh
.endc
"}
