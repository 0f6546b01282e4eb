#--------------------------------------------------------------
# CACE datasheet: adb (full form)
# Autozeroed mismatch-free delay block: the ota with two rotating hold
# branches per side (book Fig. 4-3(c), Fig. 6-4).
#
# Run through mk/cace.mk (make cace-adb-schematic). Limits, operating point,
# timing and corners are NOT kept here: scripts/cace_datasheet.py fills them
# from spec/adb.yaml (the one source) and derives the CI form.
# Result values are SI inside CACE (unit: scales the limits).
#--------------------------------------------------------------
name: adb
description: Autozeroed mismatch-free delay block (ota, two rotating hold branches per side with break switches, nMOS switches with half-size dummies)
PDK: sky130A
cace_format: 5.2

authorship:
  designer: norgen
  company: norgen
  license: Apache-2.0

paths:
  root: ..
  schematic: xschem
  layout: gds
  netlist: netlist
  templates: cace/templates/adb
  scripts: cace/scripts
  runs: runs

pins:
  inp: {display: inp, description: "Positive input (the held x[n])", type: signal, direction: input}
  inn: {display: inn, description: "Negative input", type: signal, direction: input}
  outp: {display: outp, description: "Positive output (tap)", type: signal, direction: output}
  outn: {display: outn, description: "Negative output", type: signal, direction: output}
  vdd: {display: vdd, description: "Supply 3.0-3.6 V", type: power, direction: inout}
  iref: {display: iref, description: "Reference current in (10 uA into the pin)", type: signal, direction: inout}
  vcm: {display: vcm, description: "Common-mode reference", type: signal, direction: input}
  vss: {display: vss, description: "Ground", type: ground, direction: inout}
  az: {display: az, description: "Autozero (OTA reset) in phase A of n = 0, 1 mod 5 (the OTA holds no branch)", type: digital, direction: input}
  azb: {display: azb, description: "az complement (dummies)", type: digital, direction: input}
  sa: {display: sa, description: "Branch a samples (phase A of n = 0 mod 10)", type: digital, direction: input}
  sab: {display: sab, description: "sa complement", type: digital, direction: input}
  va: {display: va, description: "Branch a to the virtual ground (sampling and hold, falling t_break_lead before sa/ha)", type: digital, direction: input}
  vab: {display: vab, description: "va complement", type: digital, direction: input}
  ha: {display: ha, description: "Branch a holds (phase B of n = 1 to the end of phase B of n = 4 without a break, and phase B of n = 5, mod 10)", type: digital, direction: input}
  hab: {display: hab, description: "ha complement", type: digital, direction: input}
  sb: {display: sb, description: "Branch b samples (phase A of n = 5 mod 10)", type: digital, direction: input}
  sbb: {display: sbb, description: "sb complement", type: digital, direction: input}
  vb: {display: vb, description: "Branch b to the virtual ground", type: digital, direction: input}
  vbb: {display: vbb, description: "vb complement", type: digital, direction: input}
  hb: {display: hb, description: "Branch b holds (phase B of n = 6 to the end of phase B of n = 9, and phase B of n = 0, mod 10)", type: digital, direction: input}
  hbb: {display: hbb, description: "hb complement", type: digital, direction: input}
  ph1: {display: ph1, description: "CMFB phase 1 (phase A)", type: digital, direction: input}
  ph2: {display: ph2, description: "CMFB phase 2 (phase B)", type: digital, direction: input}

# every condition comes from spec/adb.yaml (cace_datasheet.py refuses a value here)
default_conditions:
  vcm:
    display: Input and output common mode (from spec)
    unit: V
  vfs:
    display: Differential full-scale amplitude, +/- vfs (from spec)
    unit: V
  tol:
    display: Settling band (from spec)
    unit: V
  iref:
    display: Reference current into iref (from spec)
    unit: A
  cl_w:
    display: Load MiM side per output (from spec)
  a_min:
    display: OTA gain of the design, for -1/A_min (from spec)
  n_periods:
    display: Input periods of the transient bench (from spec)
  seq_seed:
    display: Seed of the pseudo-random input sequence (from spec)
  wrong_tol:
    display: Distance from the right sample that counts as wrong (from spec)
    unit: V
  lin_n:
    display: Held samples of the linearity bench's sine (from spec)
  lin_k:
    display: Sine cycles in lin_n samples (from spec)
  noise_f_lo:
    display: .noise integration from (from spec)
    unit: Hz
  noise_f_hi:
    display: .noise integration to (from spec)
    unit: Hz
  noise_ppd:
    display: .noise points per decade (from spec)
  noise_seed:
    display: Seed of the transient noise sources (from spec)
  noise_pscale:
    display: Power scale of the transient noise sources (1; a planted fault sets 0.5)
    typical: 1
  vdd:
    display: Supply (from spec, per bench)
    unit: V
  pvt:
    display: PVT point DEV_RC_TEMP (from spec and the corner report)
  t_phase:
    display: Clock phase (from spec)
    unit: s
  t_nonoverlap:
    display: Non-overlap (from spec)
    unit: s
  t_edge:
    display: Clock edge (from spec)
    unit: s
  t_bp:
    display: Bottom-plate delay, az before the other phase-A switches (from spec)
    unit: s
  t_break_lead:
    display: va/vb fall this long before sa/ha (from spec)
    unit: s
  t_window:
    display: Settling window (from spec)
    unit: s
  n_vcmfb:
    display: The OTA's CMFB node as the netlist names it (from spec nodes, per source)
  ktc_phase:
    display: Phase of the kT/C transient's clock cycle (from spec)
    unit: s
  ktc_offset:
    display: kT/C clock edges off the noise grid by (from spec)
    unit: s
  ktc_step:
    display: Hold time of the transient noise sources (from spec)
    unit: s

parameters:
  tran:
    display: Delay, gain, settling and current over a pseudo-random sequence
    description: >
      n_periods input periods of a pseudo-random held differential input (Park-Miller LCG from seq_seed; the samples this ADB takes at the ends of the range, x[0] = +vfs and x[10] = -vfs), the clock plan of spec/adb.yaml, the next stage's MiM on each output. Every phase-B output of periods 1..n_periods-1, read t_bp before the hold switches open, against the input of the period the plan says it samples (5 floor((m-1)/5)): wrong = how many are further than wrong_tol; gain = regression slope, gain error in ppm and over -1/A_min; tap 1 error of x[0], the largest change over taps 2-4 (held on one connection) and tap 5 (re-held after the float of period 5's phase A) against tap 1. x[10] (= -vfs) is held from period 11 to 14 on one connection: its settling to tol of its tap 4 (the settled value) from the start of period 11's phase B, and its error at that phase's read point. Mean vdd current up to the last read.
    spec:
      wrong:
        display: Outputs not the right sample
        maximum:
          value: any
      gain_err_ppm:
        display: Gain error (ppm)
        minimum:
          value: any
        maximum:
          value: any
      gain_ratio:
        display: Gain error over -1/A_min
        typical:
          value: any
      tap1_ppm:
        display: Error of x[0]'s first output (ppm of x[0])
        typical:
          value: any
      hold_drift_ppm:
        display: Largest change of x[0]'s output from tap 1 over taps 2-4, one connection (ppm of x[0])
        typical:
          value: any
      rehold_ppm:
        display: Tap 5 (re-held after a float) minus tap 1 (ppm of x[0])
        typical:
          value: any
      err_max_mV:
        display: Largest distance of an output from its sample
        unit: mV
        typical:
          value: any
      t_settle_ns:
        display: Settling to tol, full-scale sample
        unit: ns
        maximum:
          value: any
      e_window_mV:
        display: Error at the read point against the settled value
        unit: mV
        maximum:
          value: any
      idd_uA:
        display: Mean supply current
        unit: uA
        maximum:
          value: any
    tool:
      ngspice:
        template: tran.sch
        format: ascii
        suffix: .data
        variables: [wrong, gain_err_ppm, gain_ratio, tap1_ppm, hold_drift_ppm, rehold_ppm, err_max_mV, t_settle_ns, e_window_mV, idd_uA]

  offset_mc:
    display: Output offset with and without autozero over mismatch
    description: >
      Fixed-seed mismatch samples (DEV_mm corner files, seed = iteration number, setseed + mc_source). Input at 0 differential; one sample-hold cycle of the clock plan (branch a samples in phase A of period 0, holds in phase B of period 1), the output read t_bp before the hold switches open. The same sample again with the autozero disabled (az held low; the virtual grounds tied to vcm by bench switches in every phase A, so the branch samples vin - vcm and the OTA's offset reaches the output). cace/scripts/adb_offset_mc.py: |mean| + 3 sigma of each, their ratio (the suppression), and the slope of the autozeroed offset over the other across the samples (what of the OTA's offset leaks through).
    spec:
      vos_az:
        display: Output offset with autozero, per sample
        unit: mV
        typical:
          value: any
      vos_noaz:
        display: Output offset without autozero, per sample
        unit: mV
        typical:
          value: any
      offset_3sigma_mV:
        display: Offset with autozero, abs(mean) + 3 sigma
        unit: mV
        maximum:
          value: any
      offset_mean_mV:
        display: Offset with autozero, mean
        unit: mV
        typical:
          value: any
      offset_sigma_mV:
        display: Offset with autozero, sigma
        unit: mV
        typical:
          value: any
      offset_noaz_3sigma_mV:
        display: Offset without autozero, abs(mean) + 3 sigma
        unit: mV
        minimum:
          value: any
      suppression:
        display: 3-sigma offset with autozero over without
        maximum:
          value: any
      leak_slope:
        display: Slope of the autozeroed offset over the other, across the samples
        typical:
          value: any
    tool:
      ngspice:
        template: offset_mc.sch
        format: ascii
        suffix: .data
        collate: iterations
        variables: [vos_az, vos_noaz]
        script: adb_offset_mc.py
        script_variables: [offset_3sigma_mV, offset_mean_mV, offset_sigma_mV, offset_noaz_3sigma_mV, suppression, leak_slope]

  linearity:
    display: Linearity of the held value, a held sine through one cell
    description: >
      A held differential sine x[j] = vfs sin(2 pi lin_k j / lin_n) (2 Vpp differential at vfs 1 V), one sample every two input periods, through the linearity rotation of spec/adb.yaml (sample j in phase A of period 2j + 4 after two warm-up samples, branch a for even j and b for odd j, held in phase B of the next period after the OTA's reset with nothing sampled; az in every phase A), so that every output is held as tap 1 of the real plan is. Each output read t_bp before its hold switches open, against the input its branch sampled. The sine passes each level twice: a level's output is the mean of its outputs (memory = the largest distance of an output from its level's mean: what of the neighbouring samples reaches it); INL = largest distance of the level outputs from their least-squares line over the input; gain = the line's slope; THD = harmonics 2-5 over the fundamental from the DFT of the lin_n outputs (coherent, no window); HD2 and HD3 each. The held pairs go to a side file for the polynomial cross-check (tests/adb_checks.py).
    spec:
      thd_dB:
        display: THD, harmonics 2-5
        unit: dB
        maximum:
          value: any
      hd2_dB:
        display: Second harmonic over the fundamental
        unit: dB
        typical:
          value: any
      hd3_dB:
        display: Third harmonic over the fundamental
        unit: dB
        typical:
          value: any
      inl_uV:
        display: INL, largest distance from the best-fit line
        unit: uV
        maximum:
          value: any
      memory_uV:
        display: Largest distance of an output from its level's mean (the neighbouring sample's share)
        unit: uV
        typical:
          value: any
      gain:
        display: Slope of the best-fit line
        typical:
          value: any
    tool:
      ngspice:
        template: linearity.sch
        format: ascii
        suffix: .data
        variables: [thd_dB, hd2_dB, hd3_dB, inl_uV, memory_uV, gain]

  noise:
    display: Output noise of a held sample (sampled and hold phase, switches physical) and its kT/C transient
    description: >
      Static configurations by DC shifts of the clocks; bench-only probes q = (lpa-rpa)-(lna-rna) and x = xn-xp. (1) sampling configuration (az sa va, ph1): Re(Z) of each sampling switch = 1/gds at the operating point + the diffusion resistance (from Y = 1/v at lpa, 1 A at 1 MHz, which also gives C). (2) az and va open: the virtual grounds' parasitic Cp from +-1 A at 100 MHz. (3) .noise of p = q - (Cp/C) x, the output a sample becomes in hold (the charge frozen on Cp is put on C), noise_f_lo..noise_f_hi, with a noisy R = Re(Z) and a noiseless -1/R across each sampling switch: model (every device), physical (the switches' model noise replaced by the resistors'). (4) hold configuration (ha va, ph2): .noise of the output the same way, resistors on SO and SV. (5) transient: the kT/C cycle (spec timing ktc_*), trrandom current sources of 4kT/R across the sampling switches scaled by the square root of each switch's conductance, fixed seed, nsamp held outputs read t_bp before va opens. vout = rss of the physical sampled and hold noise; ratio_tran_ac = transient over the .noise of the resistors on p with their spectrum weighted by sinc^2(pi f ktc_step); ratio_phys = physical sampled over sqrt(2kT(C + Cp)/C^2); model_deficit = model sampled over physical; gamma_sw = model switch noise over physical (sampled).
    spec:
      vout_uVrms:
        display: Output noise, physical switches (sampled rss hold)
        unit: uV
        maximum:
          value: any
      vout_model_uV:
        display: The same with the kit's switch noise model
        unit: uV
        typical:
          value: any
      sampled_uV:
        display: Sampled noise at the output, physical switches
        unit: uV
        typical:
          value: any
      sampled_model_uV:
        display: Sampled noise at the output, model
        unit: uV
        typical:
          value: any
      hold_uV:
        display: Hold-phase output noise, physical switches
        unit: uV
        typical:
          value: any
      hold_model_uV:
        display: Hold-phase output noise, model
        unit: uV
        typical:
          value: any
      tran_uV:
        display: Held output noise of the transient (physical sources on the sampling switches)
        unit: uV
        typical:
          value: any
      ratio_tran_ac:
        display: tran_uV over the .noise of the same sources (sinc^2-weighted)
        minimum:
          value: any
        maximum:
          value: any
      ratio_phys:
        display: sampled_uV over sqrt(2kT(C + Cp)/C^2)
        minimum:
          value: any
        maximum:
          value: any
      model_deficit:
        display: sampled_model_uV over sampled_uV (the model's shortfall, gates nothing)
        typical:
          value: any
      gamma_sw:
        display: Sampling switches' model noise over their physical 4kT Re(Z) noise
        typical:
          value: any
      ktc_uV:
        display: sqrt(2kT(C + Cp)/C^2), C and Cp measured in the deck
        unit: uV
        typical:
          value: any
      ron_ohm:
        display: Re(Z) of the input switch SIPa
        unit: Ohm
        typical:
          value: any
      c_fF:
        display: Hold capacitor C (with lpa's parasitic), measured
        unit: fF
        typical:
          value: any
      cp_fF:
        display: Virtual ground's parasitic Cp per side, measured
        unit: fF
        typical:
          value: any
      sinc_keep:
        display: Share of the resistors' .noise the held sources keep (sinc^2 weight)
        typical:
          value: any
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [vout_uVrms, vout_model_uV, sampled_uV, sampled_model_uV, hold_uV, hold_model_uV, tran_uV, ratio_tran_ac, ratio_phys, model_deficit, gamma_sw, ktc_uV, ron_ohm, c_fF, cp_fF, sinc_keep]
