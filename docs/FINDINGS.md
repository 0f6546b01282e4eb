# Findings: tool and model quirks

One place for what the tools and the kit do that a designer would not expect:
what was seen, the workaround the project uses, and the test that would show
the quirk is gone. `tests/findings.py` (test `findings`) reproduces F1-F5 on
small decks of its own and fails when one of them is gone, so that the
workaround and its entry here leave together.

## F1. The kit's thick-oxide nMOS gives about a third of kT/C in `.noise`

- **Seen.** A `nfet_g5v0d10v5` switch (W=3, L=0.5, gate 3.3 V) sampling on 1 pF
  integrates to 0.32 kT/C in `.noise` at tt, 27 C, where a resistor gives kT/C
  exactly. Per unit of 4kT/Ron the model's channel noise at Vds = 0 is
  gamma = 0.33 (tt, 27 C) to 0.62 (fs, low C, 125 C). In the sampling branch
  the raw `.noise` rms is 0.41 (sf, low C, 27 C) to 0.79 (fs, low C, 125 C)
  of the physical sqrt(kT/Cp + kT/Cn), 0.57 at tt 27 C.
- **Cause.** The kit's thick-oxide cards say `version=4.5`, so ngspice runs its
  BSIM4v5 noise code, whose tnoimod=1 channel noise drops the theta^2 share. A
  copy of the card with version 4.8 gives 0.99 of kT/C; tnoimod=0 gives 1.09.
- **Workaround.** Physics gives kT/C: budgets and noise rows use the physical
  value. The kT/C bench (`cace/templates/ktc.sch`) sizes its transient sources
  twice: from the model's `.noise` (row `ktc.ratio_tran_ac`, which tests the
  sizing and the sampling) and from the physical 4kT Re(Z) of each side's
  switch, Ron measured in the same deck (row `ktc.ratio_phys`, held noise over
  sqrt(kT/Cp + kT/Cn) with Cp, Cn measured in the deck). The model's shortfall
  is printed as `ktc.model_deficit` and gates nothing.
- **Gone when.** `tests/findings.py` F1: `.noise / (kT/C)` of the switch on 1 pF
  reaches 0.9.

## F2. `trnoise` ignores the seed in ngspice 45

- **Seen.** `setseed`, `rndseed` and `option seed` leave `trnoise` sources
  unseeded: each run draws a new sequence.
- **Workaround.** The transient noise sources are `trrandom(2 NT 0 NA 0)`
  (Gaussian, held NT): the same one-sided low-frequency density 2 NA^2 NT as
  trnoise, and reproducible with `setseed` before `reset`. Text that says
  `trnoise` in the project means this source (none is left).
- **Gone when.** F2: two trnoise runs with one seed give the same value.

## F3. Magic counts a MiM unit's own top-plate strip as metal4-to-metal3 capacitance

- **Seen.** One 11 x 11 um `cap_mim_m3_1` unit as `mimarray` draws it (metal4
  strip 1.6 um wide with mimcc and the via4 window, over its own capm top plate)
  extracts with a 3.12 fF capacitor between the top and bottom plates beside the
  device. The capm top plate (the strip's own net) lies between the strip and
  metal3, so that capacitance is not there; the kit tech treats the strip as
  metal4 over metal3.
- **Workaround.** `magic/mim_strip_cap.tcl` (`make mim-strip`) measures the
  overcount on one unit of the block's size; the Cs bench reports Cs raw and
  corrected (raw minus units on the net x the one-unit overcount, 4 x 3.12 =
  12.5 fF per side). The Cs rows gate on the corrected value.
- **Gone when.** F3: the one-unit overcount falls below 0.1 fF.

## F4. Corner names mislead for the thick-oxide devices

- **Seen.** The header of `sky130.lib.spice` says `fs` is fast nMOS / slow pMOS,
  but for `nfet_g5v0d10v5` `continuous/parameters_fet_fs.spice` holds the
  slowest nMOS (vth0 +45 mV, u0 -5%, vsat -15%) and `sf` the fastest; `ss` and
  `ff` move the nMOS vth0 only 20 mV. Ranked by switch on-resistance at the top
  of the swing: sf < ff < tt < ss < fs. By saturation current ff and sf swap.
- **Workaround.** `scripts/corners.py report` ranks every corner file by
  measurement for each device the project uses (`make corners`, printed in CI),
  and the benches' corner lists name `slowest`/`fastest`, resolved from it.
  Full forms run every corner file anyway.
- **Gone when.** F4: the slowest nMOS file is `ss` and the fastest `ff`.

## F5. ngspice numbers plots across analysis types

- **Seen.** After two `ac` runs the `noise` analysis makes plots `noise2`
  (spectrum) and `noise3` (integrated), not `noise1`/`noise2`: the number counts
  plots of every type.
- **Workaround.** Control scripts carry scalars between analyses as shell
  variables (`set x = $&x`) and name only the first analysis' plots.
- **Gone when.** F5: the integrated noise plot after two ac runs is `noise2`.

## F6. `meas ... at=` the last time point fails

- **Seen.** `meas tran e find er at=60n` after `tran ... 60n` reports "failed"
  (the last point is not bracketed).
- **Workaround.** The settling and pedestal benches end the run at the time to
  read and take the last point of the vector (`er[length(er) - 1]`).
- **Gone when.** Not tested: the workaround is correct either way.

## F7. netgen: exit code always 0, 1% size tolerance on merged devices

- **Seen.** netgen exits 0 whatever it finds, and the kit setup
  (`sky130A_setup.tcl`) lets w and l of the g5v0d10v5 devices differ by 1%.
  It first merges parallel fingers of a device (same four nets) and compares
  the summed W: in the 4-finger diffpair one finger at W 4.05 for 4 (1.25%)
  still matches (the device is 0.3% off); it takes 4.1 (2.5%) to fail.
- **Workaround.** `scripts/lvs_netgen.sh` reads the verdict from the report
  ("Circuits match uniquely." and no "Property errors"). The tolerance is shown,
  not hidden: the gate cases `lvs_w_in_tolerance`, `lvs_diffpair_w_in_tolerance`,
  `lvs_mirror_w_in_tolerance` (0.5-0.75% off) must match, and the planted faults
  `lvs_w_past_tolerance`, `lvs_diffpair_w_past_tolerance`,
  `lvs_mirror_w_past_tolerance` (1.17-1.25% off on every finger of one device)
  must not. A single-finger error needs more than nf x 1% to be seen: the
  matching proofs and unit counts catch what LVS absorbs.
- **Gone when.** Not a defect; the gate cases fail if the tolerance changes.

## F8. Magic's extracted netlist leaves the substrate node VSUBS floating

- **Seen.** In a pMOS cell (body = the n-well) the extracted netlist's
  substrate node `VSUBS` is reached only by capacitors. ngspice's operating
  point with it floating came out wrong: a 1:1 pMOS mirror showed a 1.8%
  ratio error (3.4% with the area/perimeter terms stripped), exactly 1:1 once
  the capacitors were removed.
- **Workaround.** `scripts/match_check.py` ties `VSUBS` to ground (the
  substrate is ground) in the extracted netlist before simulating.
- **Gone when.** Not tested: tying the substrate is right either way.

## F9. ngspice: a vector made before an analysis is not seen after it

- **Seen.** In a `.control` block, `let t_from = ...` followed by `tran ...`
  and then `meas tran x avg v from=$&t_from` fails ("from=vexprint1"): the
  `let` went into the plot current before the analysis; the new plot of the
  analysis does not hold it.
- **Workaround.** The OTA benches compute every value a `meas` reads after
  the analysis it reads (`cace/templates/ota/cm.sch`, `startup.sch`).
- **Gone when.** Not tested: the order is right either way.

## F10. Capacitively floating nodes: a 1 TOhm DC path is not one

- **Seen.** An OTA input reached only through switches and capacitors, given a
  1 TOhm resistor to vcm for the operating point, sat at 0.33 V instead of
  1.0 V: the switches' junction leakage (pA) through 1 TOhm is volts.
- **Workaround.** The OTA's AC and DC benches define such nodes through 1 GH
  inductors (a DC short, open above ~10 Hz for the pF there) and hold the SC
  CMFB's steady-state charge by a two-step servo (docs/ota_design.md).
- **Gone when.** Not tested: the inductors are right either way.

## F11. A 1 GH inductor on a node that a switch later isolates stops the transient

- **Seen.** In the delay block's benches, F10's 1 GH inductors from the idle
  branch's floating hold-capacitor plates to vcm gave "timestep too small"
  near the first clock edges (at 6 fs with the CMFB servo on, at the first
  sampling switch's edge, 117 ns, with it held), where the same deck without
  them runs.
- **Workaround.** The adb benches define those plates for the operating point
  with `.ic` (held there during the operating point, released at t = 0); the
  inductors stay where no switch acts on the node (the CMFB servo of vcmfb).
- **Gone when.** Not tested: `.ic` is right either way.

## F12. ngspice 45: `.noise` refuses KLU, and Sparse 1.3 is slow and jumpy on the adb transient

- **Seen.** With `.option klu` a `noise` analysis stops ("Noise simulation
  is not (yet) supported with 'option KLU'"). With the default Sparse 1.3
  the adb's kT/C transient (`cace/templates/adb/noise.sch`) took ~4 ms a
  time step, 15x KLU's, and its held outputs jumped by ~50 uV at some
  breakpoints (repeated time points with different values), where KLU's
  stayed on the settled value.
- **Workaround.** The deck keeps Sparse for its `.noise`/`.ac` runs and says
  `option klu` after `reset` (which restores the deck's options), just
  before the transient.
- **Gone when.** Not tested: the split is right either way.

## F13. ngspice names per-device noise vectors two ways

- **Seen.** With a points-per-summary argument, `noise` keeps each noise
  source's contribution; a device inside a subcircuit is
  `onoise_total.m.x1.xsipa.msky130_fd_pr__nfet_g5v0d10v5`, a top-level
  resistor `onoise_total_rnsip` (underscore), and a name that does not
  exist makes `let` fail without stopping the script.
- **Workaround.** The adb noise bench names each vector it sums and writes
  its data file only when every value it reports was made (`$?var`), so a
  missing vector leaves the result empty (a failure), never shifted.
- **Seen, too.** At ff and sf 27 C, 3.6 V (the full form) every switch's
  `onoise_total.m...` comes back NaN in the sampling and the hold
  configurations while the total is finite: the switch's integrated
  BSIM4v5 channel noise (tnoimod=1, F1) went below zero; the NaN made the
  physical figure NaN and the data file lost two values.
- **Workaround, too.** The bench adds the switches' terms one by one: a NaN
  term counts as none (the model gives that switch no noise), a missing
  vector (t left at -1) leaves the physical figure unset, so the result is
  empty, never shifted.
- **Gone when.** Not tested.


## F14. Sparse 1.3 stops the C-extracted delay block's transient at some corners

- **Seen.** On the adb's pex netlist (`make cace-adb-pex`), the transient
  benches stopped with "timestep too small ... trouble with node x1.tail"
  (the OTA's pair source) at ff -40 C 3.6 V within 3 ps of the start, at ss
  125 C 3.6 V at 1 ps, at ss 125 C 3.0 V at 1 us; on the schematic never.
  Without the floating branch's `.ic`, without the CMFB servo, with a gmin
  stepped operating point, or with `cshunt=1e-17` the same decks ran;
  `method=gear`, `trtol=1`, `xmu`, `itl4` and tighter steps did not help at
  every corner; looser `abstol`/`vntol` ran but moved the gain error by 30%.
- **Workaround.** The adb benches solve with KLU (`.option klu`): all four
  decks ran, ~30% faster than Sparse, the gain error within the solvers'
  scatter of each other (+-50 ppm of its -500 .. -650 ppm). With KLU, an
  ideal switch (S, roff 1e15) or a switched B-source on a floating plate
  made the transient ~100x slower (Sparse did not): the benches set the idle
  branch's plates through its own clock instead.
- **Gone when.** Not tested: KLU is right either way.
