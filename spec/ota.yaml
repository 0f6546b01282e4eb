# ota: fully differential pMOS-input telescopic OTA with wide-swing bias
# from one reference current and SC common-mode feedback (book Ch.6 3.4,
# Fig. 6-8/6-9(a); multirate_sc_book.txt lines 2025-2047). The benches put
# it where the filter uses it most: the hold phase of the autozeroed delay
# block (ADB), its hold capacitor flipped around it through two switches,
# the next stage's load at its outputs. Limits here are the ones in force
# (the CACE datasheet is filled from this file); `brief` is the figure as
# the issue or the design file gives it. The design file is
# spec/interp_l2_design.yaml (tests/ota_vs_design.py holds this file to it).
block: ota
# every row on the schematic and on the C-extracted layout (pex); the loop
# gain, phase margin and settling rows also on the R+C extraction (rcx)
sources: [schematic, pex]
rcx_params: [loopgain, settling]
# the pex netlist names each device after its schematic device, fingers
# merged (scripts/pex_named.*): the benches probe devices by name and the
# CMFB loop bench opens the loop between ota_core and ota_cmfb
pex_named: true
# rcx: the resistance of these nets is left out (their capacitance stays):
# the supply rings' and rails' resistor meshes, 14,300 of the extraction's
# 14,900 resistors, carry DC only here (scripts/rcx_lumped.sh)
rcx_lumped: [vdd, vss]
# the benches sweep the supply (the clocks swing rail to rail with it)
level: vdd

operating:
  vcm: 1.0        # V, input and output common mode (design common_mode.vcm)
  vfs: 1.0        # V, differential full-scale amplitude, +/- vfs (design vfs_diff)
  tol: 0.001      # V, settling band: 0.1% of the full-scale amplitude
  iref: 1.0e-5    # A, reference current into the iref pin
  cs_units: 4     # hold capacitor: units of an 11 x 11 um MiM (design adb_hold)
  cs_w: 11.0      # um
  cl_w: 43.6      # um, square MiM load per side: 3.81 pF (design ota.uses.adb_hold.c_l)
  sw_w: 3.0       # um, hold switches (design headroom.switch)
  sw_l: 0.5       # um
  cm_cycles: 40   # clock cycles the CM and start-up benches run before they read the output CM

# Clock plan of the filter (design timing): phases of t_phase, non-overlap
# t_nonoverlap, edges t_edge. The settling bench: branch A (holding -vfs)
# opens at t_step - t_nonoverlap, branch B (holding +vfs) closes at t_step;
# the output must settle within t_window (the design's settling window).
timing:
  unit: ns
  t_phase: 125.0
  t_nonoverlap: 2.5
  t_edge: 0.5
  t_window: 120.5
  t_step: 130.0
  t_ramp: 1000.0  # start-up: supply, iref and vcm ramp from 0 over this

# What each bench runs (see spec/sample_branch.yaml for the keys). The OTA's
# corners are ranked by its input device (pfet); `points` lists [device,
# temperature] pairs: CI runs the typical point and the two measured
# extremes (slowest hot, fastest cold) at both supplies; make runs all five
# device files at -40/27/125 C. rc: the R/C corner(s) worst for the rows.
benches:
  op:
    device: pfet_g5v0d10v5
    rc: nn            # the operating point has no capacitor in it
    full: {devices: [all], temps: [-40, 27, 125], vdd: [3.0, 3.6]}
    ci: {points: [[tt, 27], [slowest, 125], [fastest, -40]], vdd: [3.0, 3.6]}
  openloop:
    device: pfet_g5v0d10v5
    rc: nn
    full: {devices: [all], temps: [-40, 27, 125], vdd: [3.0, 3.6]}
    ci: {points: [[tt, 27], [slowest, 125], [fastest, -40]], vdd: [3.0, 3.6]}
  loopgain:
    device: pfet_g5v0d10v5
    rc: [hh, ll]      # high C: lowest unity-gain frequency; low C: least phase margin
    full: {devices: [all], temps: [-40, 27, 125], vdd: [3.0, 3.6]}
    ci: {points: [[tt, 27], [slowest, 125], [fastest, -40]], vdd: [3.0, 3.6]}
  cmfb_loop:
    device: pfet_g5v0d10v5
    rc: [hh, ll]
    full: {devices: [all], temps: [-40, 27, 125], vdd: [3.0, 3.6]}
    ci: {points: [[tt, 27], [slowest, 125], [fastest, -40]], vdd: [3.0, 3.6]}
  settling:
    device: pfet_g5v0d10v5
    rc: hh            # high C: slowest slew and settling
    full: {devices: [all], temps: [-40, 27, 125], vdd: [3.0, 3.6]}
    ci: {points: [[tt, 27], [slowest, 125], [fastest, -40]], vdd: [3.0, 3.6]}
  cm:
    device: pfet_g5v0d10v5
    rc: nn
    full: {devices: [all], temps: [-40, 27, 125], vdd: [3.0, 3.6]}
    ci: {points: [[tt, 27], [slowest, 125], [fastest, -40]], vdd: [3.0, 3.6]}
  noise:
    device: pfet_g5v0d10v5
    rc: ll            # low C: the most kT/C-like noise in the hold configuration
    full: {devices: [all], temps: [-40, 27, 125], vdd: [3.0, 3.6]}
    ci: {points: [[tt, 27], [slowest, 125], [fastest, -40]], vdd: [3.0, 3.6]}
  offset_mc:
    device: pfet_g5v0d10v5
    rc: nn
    # mismatch on at the typical point and at the slowest input-pair corner hot
    full: {points: [[tt_mm, 27], [slowest_mm, 125]], vdd: [3.0], samples: 30}
    ci: {points: [[tt_mm, 27], [slowest_mm, 125]], vdd: [3.0], samples: 8}
  startup:
    device: pfet_g5v0d10v5
    rc: hh            # the largest capacitors to charge
    full: {devices: [all], temps: [-40, 27, 125], vdd: [3.0, 3.6]}
    ci: {points: [[tt, 27], [slowest, 125], [fastest, -40]], vdd: [3.0, 3.6]}

rows:
  - id: op.margin_min
    text: Smallest Vds - Vdsat of the saturated devices (the two bias diodes' sinks included; switches excluded)
    unit: V
    min: 0.1
    brief: "every device Vds - Vdsat >= 100 mV (book Ch.6 3.4)"
  - id: op.idd
    text: Supply current (vdd pin; iref supplied from outside)
    unit: uA
    max: 250
    brief: "hand-analysis budget 148 uA per OTA; 250 uA keeps 7 OTAs and the clocks under 2.3 mA of the binding 3 mA"
  - id: op.tail_ratio
    text: Tail current over iref (mirror ratio 18 by design; the unit-length tail sees 0.75-1.35 V against its diode's 1.1 V)
    min: 14.4
    # top raised once (issue 11), 19.8 -> 20.7 (+15%): the layout draws M9
    # in its diode MB2's 10 um fingers (they were 20 um), so the narrow-width
    # offset that held the ratio some 5% low is gone, and MB1's channel-length
    # modulation at 3.6 V (Vds 2.5 V against MB0's 0.9 V) takes the ratio to
    # 19.8 at fs 125 C; the supply current row (206.5 uA there, limit 250 uA)
    # still holds the top
    max: 20.7
    brief: "18, -20% / +10% (19.8; +15% since issue 11: equal fingers): the supply current row holds the top"
  - id: openloop.a0_dB
    text: Open-loop differential DC gain at zero output (slope of the DC transfer)
    unit: dB
    min: 66.15
    brief: "A_min 2030 (66.15 dB, design ota_gain.a_min)"
  - id: openloop.a_edge_dB
    text: Open-loop gain at the edges of the 2 Vpp differential swing (worse of -1 V and +1 V)
    unit: dB
    min: 44
    brief: "static HD3 at beta 0.39 falls ~1 dB per dB of edge gain: -68 dB at 47 dB (design iteration), -81 dB at 59.5 dB (docs/ota.md table); 44 dB keeps it near -65 dB, 5 dB inside the binding -60 dB THD"
  - id: loopgain.t0_dB
    also: [rcx]
    text: Differential loop gain at 1 kHz (flat below the OTA's pole), hold configuration, Tian probe
    unit: dB
    min: 64.9
    brief: "A_min x beta_hold = 2030 x 0.871 (64.9 dB)"
  - id: loopgain.fu_MHz
    also: [rcx]
    text: Differential unity-loop-gain frequency
    unit: MHz
    min: 16
    brief: "design ugb 19.9 MHz at nominal C; the same gm over the high-C load (+11.5%) gives 17.8; 16 MHz floor (the settling rows bind)"
  - id: loopgain.pm_deg
    also: [rcx]
    text: Differential phase margin
    unit: deg
    min: 60
    brief: ">= 60 deg (design stretch_estimates)"
  - id: cmfb_loop.t0_dB
    text: CMFB loop gain at 1 kHz, C1-only phase (the weaker one), Tian probe between core and CMFB
    unit: dB
    min: 20
    brief: "20 dB: the CMFB cuts a CM disturbance of the core tenfold"
  - id: cmfb_loop.pm_deg
    text: CMFB loop phase margin
    unit: deg
    min: 45
    brief: ">= 45 deg"
  - id: cm.cm_error_mV
    text: Output common-mode error the SC CMFB settles to (|CM - vcm| after cm_cycles clock cycles)
    unit: mV
    max: 30
    brief: "30 mV of the 100 mV saturation margin"
  - id: settling.t_settle_ns
    also: [rcx]
    text: Settling of a full-scale step (-1 V to +1 V differential) to 1 mV, hold configuration
    unit: ns
    max: 120.5
    brief: "0.1% within the 120.5 ns phase window (design allocation 80.3 ns)"
  - id: settling.e_window_mV
    also: [rcx]
    text: Error at the end of the phase window
    unit: mV
    max: 1
    brief: "0.1% of 1 V"
  - id: settling.slew_Vus
    also: [rcx]
    text: Differential slew rate (30% to 70% of the step)
    unit: V/us
    min: 20
    brief: "design sr 31.1 V/us is for a half-scale step; for the full-scale step the settling rows bind, 20 V/us catches a halved tail"
  - id: startup.t_start_us
    text: Power-up from empty capacitors, the delay block's phases running - time from the end of the supply ramp until the output CM ends every phase within 30 mV of its final value (the CM error row holds that value to vcm)
    unit: us
    max: 5
    brief: "start-up without a stable zero-current state; 5 us = 20 clock cycles"
  - id: startup.cm_error_mV
    text: Output CM error cm_cycles cycles after the ramp
    unit: mV
    max: 30
    brief: "the CM row's limit"
  - id: startup.tail_ratio
    text: Tail current over iref after the start-up (the bias found its operating point)
    min: 14.4
    max: 20.7
    brief: "the operating-point row's range (top 19.8 until issue 11, see op.tail_ratio)"
  - id: offset_mc.vos_3sigma_mV
    text: Input-referred offset, |mean| + 3 sigma over fixed-seed mismatch samples
    unit: mV
    max: 8.7
    brief: "3 x the hand analysis' sigma of an OTA core, 2.9 mV (estimates.offset.sigma_core_ota_v; autozero removes it in the delay blocks)"
  - id: offset_mc.a0_min_dB
    text: Smallest open-loop gain over the mismatch samples
    unit: dB
    min: 66.15
    brief: "A_min 2030 (66.15 dB)"
  - id: offset_mc.fu_min_MHz
    text: Smallest open-loop unity-gain frequency (load c_l only) over the mismatch samples
    unit: MHz
    min: 22.8
    brief: "design loop ugb 19.9 MHz / beta_hold 0.871"
  - id: noise.en_10k_nV
    text: Input-referred noise density at 10 kHz (flicker; differential, V/sqrt(Hz))
    unit: nV
    max: 100
    brief: "~10 x the white density: autozero at 4 MHz cuts 10 kHz by ~36 dB, so this flicker adds < 1% of the white power"
  - id: noise.en_1m_nV
    text: Input-referred noise density at 1 MHz (white; differential, V/sqrt(Hz))
    unit: nV
    max: 12
    brief: "hand analysis 8.5 nV (27 C), 9.8 (125 C) with gamma 1.6, gm 492 uS; the hold output noise scales with it (116 uV at 10.5 nV), so its 154 uV allocation allows ~13.9 nV: 12 nV keeps 15%"
  - id: noise.vout_uVrms
    text: Output noise of the hold configuration, differential, integrated 100 kHz - 10 GHz (switches and OTA)
    unit: uV
    max: 154
    brief: "the delay blocks' 45% of the 250 uVrms budget (in power, weight 0.88) less their kT/C: 154 uV per block; hand estimate 68 uV"
  - id: offset_mc.psrr_vdd_10k_dB
    text: PSRR from vdd to the differential output at 10 kHz, worst mismatch sample
    unit: dB
    min: 60
    brief: "60 dB: 100 mV of supply ripple refers to 100 uV at the input, under the 250 uVrms noise budget (filter stretch row: 40-60 dB expected)"
  - id: offset_mc.psrr_vdd_1m_dB
    text: PSRR from vdd at 1 MHz, worst mismatch sample
    unit: dB
    min: 60
    brief: "60 dB, as at 10 kHz"
  - id: offset_mc.psrr_gnd_10k_dB
    text: PSRR from ground at 10 kHz, worst mismatch sample
    unit: dB
    min: 60
    brief: "60 dB, as from vdd"
  - id: offset_mc.psrr_gnd_1m_dB
    text: PSRR from ground at 1 MHz, worst mismatch sample
    unit: dB
    min: 60
    brief: "60 dB, as from vdd"
  - id: offset_mc.cmrr_dB
    text: CMRR at 10 kHz, worst mismatch sample
    unit: dB
    min: 60
    brief: "60 dB: a 30 mV input CM shift (the CM row's limit) stays under 30 uV differential"
