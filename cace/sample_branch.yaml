#--------------------------------------------------------------
# CACE datasheet: sample_branch (full form)
# Fully differential sampling branch of the autozeroed SC delay block.
#
# Run through mk/cace.mk (make cace-schematic / cace-pex), which copies
# this file, the templates and the xschem dir into $(BUILD)/cace/ws and
# runs CACE there. Limits are NOT kept here: scripts/cace_datasheet.py
# fills every result's limits from spec/sample_branch.yaml (the one
# source) and derives the CI form (fewer corners and samples).
#
# Result values are in SI units inside CACE (unit: scales the limits);
# the exported JSON converts them back to the unit given here.
#--------------------------------------------------------------
name: sample_branch
description: Fully differential sampling branch (5 V nMOS switch with half-size dummies, 4x MiM hold capacitor per side)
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
  templates: cace/templates
  scripts: cace/scripts
  runs: runs

pins:
  inp:
    display: inp
    description: Positive input
    type: signal
    direction: input
  inn:
    display: inn
    description: Negative input
    type: signal
    direction: input
  outp:
    display: outp
    description: Positive output (hold capacitor top plate)
    type: signal
    direction: output
  outn:
    display: outn
    description: Negative output (hold capacitor top plate)
    type: signal
    direction: output
  phi:
    display: phi
    description: Track clock (switch gate), 0 / VH
    type: digital
    direction: input
  phib:
    display: phib
    description: Complementary non-overlapping clock (dummy gates)
    type: digital
    direction: input
  vss:
    display: vss
    description: Ground (switch body, capacitor bottom plate)
    type: ground
    direction: inout

# Operating conditions
#  input common mode VCM = 1.0 V, differential full scale 2 Vpp (VCM +/- 0.5 V per side)
#  clock high VH = 3.3 V nominal, 3.0 / 3.6 V extremes, edges 0.5 ns
#  8 MS/s -> 125 ns period, track window 55 ns (half period less the non-overlap gap)
#  PVT: tt ss ff sf fs at 27 C, ss at 125 C, ff at -40 C
default_conditions:
  vcm:
    display: Input common mode
    unit: V
    typical: 1.0
  vh:
    display: Clock high level
    unit: V
    typical: 3.3
  vdiff:
    display: Differential input step / level
    unit: V
    typical: 1.0
  pvt:
    display: PVT point (corner_temperature, see cace/templates/pvt)
    enumerate: [tt_27]
  tol:
    display: Settling tolerance (0.1 % of 1 V)
    unit: V
    typical: 1.0e-3
  cs_design:
    display: Design hold capacitance per side (4 x 11.15^2 x 2 fF)
    unit: F
    typical: 994.58e-15
  nsamp:
    display: Number of held samples (transient noise)
    typical: 2000
  seed:
    display: Random seed of the transient noise
    typical: 1

parameters:
  settling:
    display: Settling to 0.1 % of a 1 V differential step
    description: >
      1 V differential input step (each side VCM +/- 0.5 V) at the start of the
      track phase; t_settle = time after the step until |vdiff(out) - 1 V|
      stays below 1 mV. e55 = error at the end of the 55 ns track window.
    spec:
      t_settle:
        display: Settling time (0.1 %)
        unit: ns
        maximum:
          value: any
      e55:
        display: Error at 55 ns
        unit: mV
        maximum:
          value: any
    tool:
      ngspice:
        template: settling.sch
        format: ascii
        suffix: .data
        variables: [t_settle, e55]
    conditions:
      pvt:
        enumerate: [tt_27, ss_27, ff_27, sf_27, fs_27, ss_125, ff_m40]
      vh:
        unit: V
        enumerate: [3.0, 3.3, 3.6]

  pedestal:
    display: Differential hold pedestal
    description: >
      Track then hold; pedestal = vdiff(out) at 100 ns (hold) minus vdiff(out)
      at 60 ns (end of track) at input diff -1, 0, +1 V. pedestal_mV = worst
      magnitude of the three.
    spec:
      pedestal_mV:
        display: Worst abs hold pedestal
        unit: mV
        maximum:
          value: any
    tool:
      ngspice:
        template: pedestal.sch
        format: ascii
        suffix: .data
        variables: [pedestal_mV, ped_m1, ped_0, ped_p1]
    conditions:
      pvt:
        enumerate: [tt_27, ss_27, ff_27, sf_27, fs_27, ss_125, ff_m40]
      vh:
        unit: V
        enumerate: [3.0, 3.3, 3.6]

  pedestal_mc:
    display: Hold pedestal, mismatch Monte Carlo
    description: >
      20 fixed-seed mismatch samples (tt_mm, seed = iteration number, setseed +
      mc_source) at +1 V differential input and VH = 3.3 V. pedestal_3sigma_mV
      is computed by cace/scripts/pedestal_mc.py as max(|mean + 3 sigma|,
      |mean - 3 sigma|) of the signed pedestal (sigma = sample standard deviation).
    spec:
      ped_mc:
        display: Pedestal per sample
        unit: mV
        typical:
          value: any
      pedestal_3sigma_mV:
        display: Pedestal abs(mean) + 3 sigma
        unit: mV
        maximum:
          value: any
      pedestal_mean_mV:
        display: Pedestal mean
        unit: mV
        typical:
          value: any
      pedestal_sigma_mV:
        display: Pedestal sigma
        unit: mV
        typical:
          value: any
    tool:
      ngspice:
        template: pedestal_mc.sch
        format: ascii
        suffix: .data
        collate: iterations
        variables: [ped_mc]
        script: pedestal_mc.py
        script_variables: [pedestal_3sigma_mV, pedestal_mean_mV, pedestal_sigma_mV]
    conditions:
      pvt:
        enumerate: [tt_mm_27]
      vh:
        unit: V
        enumerate: [3.3]
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]

  ktc:
    display: Sampled kT/C noise
    description: >
      (a) .noise of v(outp,outn), static track case (DC inputs at VCM, VH 3.3 V),
      integrated 1 Hz..100 GHz. (b) transient: one white Gaussian source per side (TRRANDOM type 2, held NT; TRNOISE is not seedable in ngspice 45) in
      series with the input, white amplitude NA = sqrt(S_side/(2 NT)), NT = 0.1 ns,
      S_side = S_diff(1 Hz)/2 from (a); fixed seed; rms of nsamp held differential
      samples (30 ns cycle, sampled mid-hold). gamma = S_side / (4 k T Ron), Ron
      from a 1 kHz AC current injected at outp. ktc_uV = sqrt(2 k T / Cs_design).
    spec:
      noise_ac_uV:
        display: Integrated output noise (.noise)
        unit: uV
        typical:
          value: any
      noise_tran_uV:
        display: Held-sample noise (transient)
        unit: uV
        typical:
          value: any
      ratio_tran_ac:
        display: noise_tran / noise_ac
        minimum:
          value: any
        maximum:
          value: any
      ratio_ac_ktc:
        display: noise_ac / sqrt(gamma 2kT/Cs)
        minimum:
          value: any
        maximum:
          value: any
      ratio_tran_ktc:
        display: noise_tran / sqrt(gamma 2kT/Cs)
        minimum:
          value: any
        maximum:
          value: any
      gamma:
        display: Switch noise factor S/(4kT Ron)
        typical:
          value: any
      ktc_uV:
        display: sqrt(2kT/Cs_design)
        unit: uV
        typical:
          value: any
      ron_ohm:
        display: Switch on-resistance
        unit: Ohm
        typical:
          value: any
    tool:
      ngspice:
        template: ktc.sch
        format: ascii
        suffix: .data
        variables: [noise_ac_uV, noise_tran_uV, ratio_tran_ac, ratio_ac_ktc, ratio_tran_ktc, gamma, ktc_uV, ron_ohm, sdiff]
    conditions:
      pvt:
        enumerate: [tt_27]
      vh:
        unit: V
        enumerate: [3.3]
      nsamp:
        typical: 2000
      seed:
        typical: 1

  cs_extracted:
    display: Hold capacitance
    description: >
      Switch off (phi = 0, phib = VH), inputs at VCM, 1 MHz AC voltage on outp
      (then outn); C = Im(I)/(2 pi f).
    spec:
      cs_p_fF:
        display: Cs positive side
        unit: fF
        minimum:
          value: any
        maximum:
          value: any
      cs_n_fF:
        display: Cs negative side
        unit: fF
        minimum:
          value: any
        maximum:
          value: any
      cs_ratio:
        display: cs_p / cs_n
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: cs_extracted.sch
        format: ascii
        suffix: .data
        variables: [cs_p_fF, cs_n_fF, cs_ratio]
    conditions:
      pvt:
        enumerate: [tt_27]
      vh:
        unit: V
        enumerate: [3.3]
