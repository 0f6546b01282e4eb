v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench: output noise of a held sample - sampled (kT/C with the virtual ground) and hold phase, switches at their physical noise, and the kT/C transient (xschem source: open and edit it in xschem)} -400 -520 0 0 0.4 0.4 {}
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
.param t_nonoverlap=CACE\{t_nonoverlap\} t_edge=CACE\{t_edge\} t_bp=CACE\{t_bp\} t_break_lead=CACE\{t_break_lead\}
.param ktc_phase=CACE\{ktc_phase\} ktc_offset=CACE\{ktc_offset\} ktc_step=CACE\{ktc_step\}
.param noise_f_lo=CACE\{noise_f_lo\} noise_f_hi=CACE\{noise_f_hi\} noise_ppd=CACE\{noise_ppd\} noise_seed=CACE\{noise_seed\}
* the kT/C cycle: the clock plan (spec/adb.yaml timing) with phases of
* ktc_phase: branch a samples in phase A (az sa va) and holds in phase B
* (ha va) of every period kp; edges ktc_offset off the noise sources' grid
.param kp=\{2*ktc_phase\} pw=\{ktc_phase-t_nonoverlap-2*t_edge\} koff=\{ktc_offset\}
Vdd vdd 0 \{vdd\}
* iref from its own supply, as in the other benches
Vsir vir 0 \{vdd\}
Iref vir iref \{iref\}
Vcm vcm 0 \{vcm\}
* the clock-bus shield on digital vdd, a source of its own (not in the vdd current)
Vdvdd dvdd 0 \{vdd\}
* input at 0 differential: ideal sources, the previous stage's noise is not the block's
Vinp inp 0 dc \{vcm\} ac 1
Vinn inn 0 \{vcm\}
* clocks: phase-A clocks high from t = 0 (the sampling configuration, where
* every operating point is taken). Each clock sits on a DC source of 0 that
* the control block moves by -vdd/+vdd for the static hold and float
* configurations of the .noise and .ac runs
Vaz az azcfg PULSE(\{vdd\} 0 \{koff+ktc_phase-t_nonoverlap-t_edge-t_bp\} \{t_edge\} \{t_edge\} \{ktc_phase+t_nonoverlap+t_bp\} \{kp\})
Vazcfg azcfg 0 dc 0
Vsa sa sacfg PULSE(\{vdd\} 0 \{koff+ktc_phase-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} \{ktc_phase+t_nonoverlap\} \{kp\})
Vsacfg sacfg 0 dc 0
Vva va vab1 PULSE(\{vdd\} 0 \{koff+ktc_phase-t_nonoverlap-t_edge-t_break_lead\} \{t_edge\} \{t_edge\} \{ktc_phase+t_nonoverlap+t_break_lead\} \{kp\})
Vvab1 vab1 vacfg PULSE(0 \{vdd\} \{koff+ktc_phase\} \{t_edge\} \{t_edge\} \{pw-t_break_lead\} \{kp\})
Vvacfg vacfg 0 dc 0
Vha ha hacfg PULSE(0 \{vdd\} \{koff+ktc_phase\} \{t_edge\} \{t_edge\} \{pw\} \{kp\})
Vhacfg hacfg 0 dc 0
Vph1 ph1 ph1cfg PULSE(\{vdd\} 0 \{koff+ktc_phase-t_nonoverlap-t_edge\} \{t_edge\} \{t_edge\} \{ktc_phase+t_nonoverlap\} \{kp\})
Vph1cfg ph1cfg 0 dc 0
Vph2 ph2 ph2cfg PULSE(0 \{vdd\} \{koff+ktc_phase\} \{t_edge\} \{t_edge\} \{pw\} \{kp\})
Vph2cfg ph2cfg 0 dc 0
* branch b stays open
Vsb sb 0 0
Vvb vb 0 0
Vhb hb 0 0
* complements: vdd - x, edges aligned
Eazb azb 0 vdd az 1
Esab sab 0 vdd sa 1
Evab vab 0 vdd va 1
Ehab hab 0 vdd ha 1
Esbb sbb 0 vdd sb 1
Evbb vbb 0 vdd vb 1
Ehbb hbb 0 vdd hb 1
* the next stage's load (design c_l), a MiM per side
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=\{cl_w\} L=\{cl_w\} MF=1 m=1
* DC definition, bench only. The hold loop (capacitor in feedback) has no
* DC path: a noiseless 100 MOhm from each output to its virtual ground
* (leakage at 125 C ~0.2 nA: < 20 mV; above f_lo the capacitor's 1.6 MOhm
* is what the loop sees; an inductor here stalls the transient where az
* opens, FINDINGS F11). Branch b's plates by .ic for the transient (they
* float through off switches in the .noise runs). The CMFB servo as in tran.
Rdcp outp x1.xn 100meg noisy=0
Rdcn outn x1.xp 100meg noisy=0
.ic v(x1.lpb)=\{vcm\} v(x1.rpb)=\{vcm\} v(x1.lnb)=\{vcm\} v(x1.rnb)=\{vcm\}
Bf vf 0 V=\{1.0 + 100*((v(outp)+v(outn))/2 - v(vcm))\}
Lsv CACE\{n_vcmfb\} vf 1e9
* probes (ideal, bench only): q = the hold capacitors' differential voltage;
* x = the virtual grounds'; p = q - (Cp/C) x, the output a sample becomes in
* hold: the charge frozen on the virtual ground's parasitic Cp is dumped on
* C when the OTA brings the node back (gain set in the control block)
Eqp qp 0 x1.lpa x1.rpa 1
Eq q qp x1.rna x1.lna 1
Ex x 0 x1.xn x1.xp 1
Ep p q x 0 0
* 1 A at 1 MHz into lpa (Ron of SIPa and C), and +-1 A into the virtual
* grounds (their parasitic Cp); zero outside their own .ac run
Iy 0 x1.lpa dc 0 ac 0
Ixn 0 x1.xn dc 0 ac 0
Ixp 0 x1.xp dc 0 ac 0 180
* physical switch noise in .noise: across each switch a noisy R and a
* noiseless -1/R (net conductance 0, Nyquist current 4kT/R); R = the
* switch's Re(Z) at the operating point, set in the control block; 1e15
* (silent) where the switch is open in the configuration
RnSIP inp x1.lpa 1e15
GnSIP inp x1.lpa inp x1.lpa -1e-15
RnSVP x1.rpa x1.xn 1e15
GnSVP x1.rpa x1.xn x1.rpa x1.xn -1e-15
RnSAZP outp x1.xn 1e15
GnSAZP outp x1.xn outp x1.xn -1e-15
RnSOP x1.lpa outp 1e15
GnSOP x1.lpa outp x1.lpa outp -1e-15
RnSIN inn x1.lna 1e15
GnSIN inn x1.lna inn x1.lna -1e-15
RnSVN x1.rna x1.xp 1e15
GnSVN x1.rna x1.xp x1.rna x1.xp -1e-15
RnSAZN outn x1.xp 1e15
GnSAZN outn x1.xp outn x1.xp -1e-15
RnSON x1.lna outn 1e15
GnSON x1.lna outn x1.lna outn -1e-15
* physical switch noise in the transient: white trrandom per sampling
* switch (held ktc_step, density 4kT/R), a current across the switch scaled
* by sqrt of its conductance (gate over source minus vth, normalised to the
* on state) so that it dies as the switch opens instead of charging the
* floating plate; SVP/SVN only in phase A (their hold-phase noise is the
* hold .noise's). na1-na6, vth and von set by alterparam before the transient
.param na1=0 na2=0 na3=0 na4=0 na5=0 na6=0 vth=1 von=1
Vn1 nz1 0 dc 0 trrandom(2 \{ktc_step\} 0 \{na1\} 0)
Vn2 nz2 0 dc 0 trrandom(2 \{ktc_step\} 0 \{na2\} 0)
Vn3 nz3 0 dc 0 trrandom(2 \{ktc_step\} 0 \{na3\} 0)
Vn4 nz4 0 dc 0 trrandom(2 \{ktc_step\} 0 \{na4\} 0)
Vn5 nz5 0 dc 0 trrandom(2 \{ktc_step\} 0 \{na5\} 0)
Vn6 nz6 0 dc 0 trrandom(2 \{ktc_step\} 0 \{na6\} 0)
Btn1 inp x1.lpa I = v(nz1) * sqrt(max(0, v(sa) - min(v(inp), v(x1.lpa)) - vth) / von)
Btn2 x1.rpa x1.xn I = v(nz2) * sqrt(max(0, min(v(va), v(sa)) - min(v(x1.rpa), v(x1.xn)) - vth) / von)
Btn3 outp x1.xn I = v(nz3) * sqrt(max(0, v(az) - min(v(outp), v(x1.xn)) - vth) / von)
Btn4 inn x1.lna I = v(nz4) * sqrt(max(0, v(sa) - min(v(inn), v(x1.lna)) - vth) / von)
Btn5 x1.rna x1.xp I = v(nz5) * sqrt(max(0, min(v(va), v(sa)) - min(v(x1.rna), v(x1.xp)) - vth) / von)
Btn6 outn x1.xp I = v(nz6) * sqrt(max(0, v(az) - min(v(outn), v(x1.xp)) - vth) / von)
* operating point by source stepping (as the other adb benches)
.option noopiter gminsteps=0
.control
set num_threads=1
set numdgt=12
let kb = 1.380649e-23
let tk = tbench + 273.15
set tk = $&tk
let vdd = CACE\{vdd\}
set vdd = $&vdd
let vm = -vdd
set vm = $&vm
let fl = CACE\{noise_f_lo\}
let fh = CACE\{noise_f_hi\}
set fl = $&fl
set fh = $&fh
* (1) sampling configuration: Re(Z) of the sampling switches. gds is the
* channel at Vds = 0; the diffusion resistance in series (the same for
* every switch, one size) from Y = 1/v at lpa, 1 MHz: Re = 1/R(SIPa) (the
* capacitor branch is ~160 kOhm there), Im = omega C
op
let gsip = @m.x1.xsipa.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gsvp = @m.x1.xsvpa.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gsazp = @m.x1.xsazp.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gsin = @m.x1.xsina.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gsvn = @m.x1.xsvna.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gsazn = @m.x1.xsazn.msky130_fd_pr__nfet_g5v0d10v5[gds]
let vth = @m.x1.xsipa.msky130_fd_pr__nfet_g5v0d10v5[vth]
let von = vdd - v(x1.lpa) - vth
set gsip = $&gsip
set gsvp = $&gsvp
set gsazp = $&gsazp
set gsin = $&gsin
set gsvn = $&gsvn
set gsazn = $&gsazn
set vth = $&vth
set von = $&von
alter @iy[acmag] = 1
ac lin 1 1meg 1meg
let y = 1 / v(x1.lpa)
let ron = 1 / real(y)
let c = imag(y) / (2 * pi * 1e6)
let rser = ron - 1 / $gsip
set ron = $&ron
set c = $&c
set rser = $&rser
alter @iy[acmag] = 0
* (2) float configuration (az, va open): Cp of the virtual grounds, +-1 A
* at 100 MHz (where the OTA's gain is below 1: the 100 MOhm's Miller
* current, that pulls the figure at 1 MHz, is gone)
alter @vazcfg[dc] = $vm
alter @vvacfg[dc] = $vm
alter @ixn[acmag] = 1
alter @ixp[acmag] = 1
ac lin 1 100meg 100meg
let cp = imag(1 / v(x1.xn)) / (2 * pi * 1e8)
set cp = $&cp
alter @ixn[acmag] = 0
alter @ixp[acmag] = 0
alter @vazcfg[dc] = 0
alter @vvacfg[dc] = 0
let k = -$cp / $c
alter @ep[gain] = k
* (3) sampling configuration, .noise of p, f_lo .. f_hi, the bench
* resistors on the sampling switches
let r1 = 1 / $gsip + $rser
let r2 = 1 / $gsvp + $rser
let r3 = 1 / $gsazp + $rser
let r4 = 1 / $gsin + $rser
let r5 = 1 / $gsvn + $rser
let r6 = 1 / $gsazn + $rser
set r1 = $&r1
set r2 = $&r2
set r3 = $&r3
set r4 = $&r4
set r5 = $&r5
set r6 = $&r6
let g = -1 / r1
alter @rnsip[resistance] = r1
alter @gnsip[gain] = g
let g = -1 / r2
alter @rnsvp[resistance] = r2
alter @gnsvp[gain] = g
let g = -1 / r3
alter @rnsazp[resistance] = r3
alter @gnsazp[gain] = g
let g = -1 / r4
alter @rnsin[resistance] = r4
alter @gnsin[gain] = g
let g = -1 / r5
alter @rnsvn[resistance] = r5
alter @gnsvn[gain] = g
let g = -1 / r6
alter @rnsazn[resistance] = r6
alter @gnsazn[gain] = g
noise v(p) vinp dec CACE\{noise_ppd\} $fl $fh 1
let tot = onoise_total^2
let ben = onoise_total_rnsip^2 + onoise_total_rnsvp^2 + onoise_total_rnsazp^2 + onoise_total_rnsin^2 + onoise_total_rnsvn^2 + onoise_total_rnsazn^2
* the switches' model noise (a term that comes back NaN is a switch whose
* integrated model channel noise went below zero, BSIM4v5 tnoimod=1 at ff
* and sf 27 C 3.6 V: it counts as none; a missing vector leaves t at -1 and
* the result unset, FINDINGS F13)
let sw = 0
let swbad = 0
foreach dv xsipa xsvpa xsazp xsina xsvna xsazn
  let t = -1
  let t = onoise_total.m.x1.\{$dv\}.msky130_fd_pr__nfet_g5v0d10v5^2
  if t >= 0
    let sw = sw + t
  else
    if t < 0
      let swbad = 1
    end
  end
end
let smod = tot - ben
let sphy = smod - sw + ben
set smod = $&smod
if swbad = 0
  set sphy = $&sphy
end
set sben = $&ben
set ssw = $&sw
* the bench sources' spectrum, for the transient's held sources: their
* density falls as sinc^2(pi f ktc_step); the share of the integral kept
setplot previous
let sb = onoise_rnsip^2 + onoise_rnsvp^2 + onoise_rnsazp^2 + onoise_rnsin^2 + onoise_rnsvn^2 + onoise_rnsazn^2
let fq = frequency
let n1 = length(fq) - 1
let n2 = n1 - 1
set n1 = $&n1
set n2 = $&n2
let xs = pi * fq * CACE\{ktc_step\}
let w = sb * (sin(xs) / xs)^2
let df = fq[1,$n1] - fq[0,$n2]
let keep = mean((w[1,$n1] + w[0,$n2]) * df) / mean((sb[1,$n1] + sb[0,$n2]) * df)
set keep = $&keep
* (4) hold configuration (ha va high, az sa low; ph2 for phase B): .noise
* of the output, the bench resistors on the hold switches (SO, SV)
alter @vazcfg[dc] = $vm
alter @vsacfg[dc] = $vm
alter @vhacfg[dc] = $vdd
alter @vph1cfg[dc] = $vm
alter @vph2cfg[dc] = $vdd
alter @rnsip[resistance] = 1e15
alter @gnsip[gain] = -1e-15
alter @rnsazp[resistance] = 1e15
alter @gnsazp[gain] = -1e-15
alter @rnsin[resistance] = 1e15
alter @gnsin[gain] = -1e-15
alter @rnsazn[resistance] = 1e15
alter @gnsazn[gain] = -1e-15
op
let rh1 = 1 / @m.x1.xsopa.msky130_fd_pr__nfet_g5v0d10v5[gds] + $rser
let rh2 = 1 / @m.x1.xsvpa.msky130_fd_pr__nfet_g5v0d10v5[gds] + $rser
let rh4 = 1 / @m.x1.xsona.msky130_fd_pr__nfet_g5v0d10v5[gds] + $rser
let rh5 = 1 / @m.x1.xsvna.msky130_fd_pr__nfet_g5v0d10v5[gds] + $rser
let g = -1 / rh1
alter @rnsop[resistance] = rh1
alter @gnsop[gain] = g
let g = -1 / rh2
alter @rnsvp[resistance] = rh2
alter @gnsvp[gain] = g
let g = -1 / rh4
alter @rnson[resistance] = rh4
alter @gnson[gain] = g
let g = -1 / rh5
alter @rnsvn[resistance] = rh5
alter @gnsvn[gain] = g
noise v(outp,outn) vinp dec CACE\{noise_ppd\} $fl $fh 1
let tot = onoise_total^2
let ben = onoise_total_rnsop^2 + onoise_total_rnsvp^2 + onoise_total_rnson^2 + onoise_total_rnsvn^2
* (NaN and missing terms as in the sampling configuration)
let sw = 0
let swbad = 0
foreach dv xsopa xsvpa xsona xsvna
  let t = -1
  let t = onoise_total.m.x1.\{$dv\}.msky130_fd_pr__nfet_g5v0d10v5^2
  if t >= 0
    let sw = sw + t
  else
    if t < 0
      let swbad = 1
    end
  end
end
let hmod = tot - ben
let hphy = hmod - sw + ben
set hmod = $&hmod
if swbad = 0
  set hphy = $&hphy
end
* (5) transient: white sources on the sampling switches, density 4kT/R of
* each (2 na^2 ktc_step = 4kT/R), fixed seed set before reset (FINDINGS F2);
* nsamp periods, each period's output read t_bp before the break switch va
* opens (t_break_lead before the hold switches: the read stays off its edge)
* (linearize from the first read point, step kp)
let pscale = CACE\{noise_pscale\}
let c2 = pscale * 2 * kb * $tk / CACE\{ktc_step\}
let na = sqrt(c2 / $r1)
alterparam na1 = $&na
let na = sqrt(c2 / $r2)
alterparam na2 = $&na
let na = sqrt(c2 / $r3)
alterparam na3 = $&na
let na = sqrt(c2 / $r4)
alterparam na4 = $&na
let na = sqrt(c2 / $r5)
alterparam na5 = $&na
let na = sqrt(c2 / $r6)
alterparam na6 = $&na
alterparam vth = $vth
alterparam von = $von
let nsamp = CACE\{nsamp\}
let kp = 2 * CACE\{ktc_phase\}
let t_rd = CACE\{ktc_offset\} + 2 * CACE\{ktc_phase\} - CACE\{t_nonoverlap\} - CACE\{t_edge\} - CACE\{t_break_lead\} - CACE\{t_bp\}
let tstop = t_rd + nsamp * kp
set kp = $&kp
set t_rd = $&t_rd
set tstop = $&tstop
setseed CACE\{noise_seed\}
reset
* KLU for the transient: ~15x faster than Sparse 1.3 here (.noise runs
* only with Sparse in ngspice 45; reset restores the deck's options)
option klu
setseed CACE\{noise_seed\}
tran $kp $tstop $t_rd CACE\{ktc_step\}
let vod = v(outp) - v(outn)
linearize vod
let nsamp = CACE\{nsamp\}
let x = vod[0,$&nsamp - 1]
let mu = mean(x)
let tr = sqrt(mean((x - mu) * (x - mu)))
* results (V, differential rms): sampled = p with the switches physical
* (the model's switch share replaced by the bench resistors'), hold = the
* same for the output in hold; out = their rss
let kb = 1.380649e-23
let tk = $tk
let smod = $smod
let sphy = $sphy
let hmod = $hmod
let hphy = $hphy
let vout = sqrt(sphy + hphy)
let vout_mod = sqrt(smod + hmod)
let samp = sqrt(sphy)
let samp_mod = sqrt(smod)
let hold = sqrt(hphy)
let hold_mod = sqrt(hmod)
let r_tr = tr / sqrt($sben * $keep)
let c = $c
let cp = $cp
let ktc = sqrt(2 * kb * tk / c * (1 + cp / c))
let r_phys = samp / ktc
let deficit = samp_mod / samp
let gam = $ssw / $sben
let ron = $ron
* a value the deck could not make leaves the data file unwritten (an
* empty result fails) instead of shifting the others
set trs = $&tr
let ok = $?smod * $?sphy * $?hmod * $?hphy * $?sben * $?ssw * $?keep * $?c * $?cp * $?ron * $?trs
if ok = 1
  echo $&vout $&vout_mod $&samp $&samp_mod $&hold $&hold_mod $&tr $&r_tr $&r_phys $&deficit $&gam $&ktc $&ron $&c $&cp $keep > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
