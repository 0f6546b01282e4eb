# CACE characterisation of the blocks

Owner: analog verification. Entry points (mk/cace.mk, included by the top Makefile):

| target | what |
| --- | --- |
| `make netlist-schematic` | LVS netlist of every block (kit `lvs_format`, top as `.subckt`) -> `$(BUILD)/netlist/schematic/<block>.spice` |
| `make cace-<source> [MODE=ci]` | every block of `mk/blocks.mk` whose spec runs on `<source>`: `schematic`, `pex` (magic C-extracted; CACE extracts it), `rcx` (R+C, only the rows the spec's `rcx_params` names) |
| `make cace-<block>-<source> [MODE=ci]` | one block on one source |

Every run goes through `scripts/cace_datasheet.py`, which fills the committed datasheet from
`spec/<block>.yaml` (limits, operating point, clock timing, and each bench's corners for
`MODE=full` (default) or `MODE=ci`) and writes the PVT include of every corner used
(`scripts/corners.py`: device corner file x R/C corner x temperature, named like `fs_hh_125`).
`slowest`/`fastest` in the spec come from the measured corner report (`make corners`).
`CACE_JOBS` (default min(6, nproc)) bounds the parallel ngspice runs, `CACE_PARAMS='settling ktc'`
runs a subset (rows not run export as pass=false), `CACE_COND='ktc.noise_pscale=0.5'` overrides
a condition (planted faults).

The venv (`$(VENV)`, default `$(BUILD)/venv`, `cace==2.13.0`, `scipy`) is created on first use.
`scripts/cace_run.sh BLOCK SOURCE MODE` copies `xschem/` and the block's templates into
`$(BUILD)/cace/<block>/ws/<source>` (CACE writes netlists next to its inputs), links `ws/<source>/gds` to
`$(BUILD)/layout`, runs CACE with `--run-path $(BUILD)/cace/<block>/runs/<source>` and then
`scripts/cace_export.py`, which reads the run folders
(`conditions.yaml` + `.data` per simulation, `summary.md` for CACE's verdict) and writes
`$(BUILD)/results/<block>.<source>.json` (values in the datasheet unit). The target fails if CACE
fails or any row does not pass; export always happens first.

## Files
- `<block>.yaml` - a block's datasheet (conditions and results; no numbers of its own: `scripts/cace_datasheet.py`
  fills them from spec/). Values are SI inside CACE; `unit:` scales the limits.
- `templates/<block>/*.sch` - the xschem testbenches: the source, opened and edited in xschem (no script writes them).
  Every number a bench uses is a CACE condition that `scripts/cace_datasheet.py` fills from `spec/<block>.yaml`.
- PVT includes are not kept: `scripts/cace_datasheet.py` writes `templates/<block>/pvt/<DEV>_<RC>_<TEMP>.spice`
  into the workspace (parameter files of the device and R/C corners, the continuous models, `.temp`,
  `.csparam tbench`), absolute kit paths.
- `scripts/pedestal_mc.py` - CACE post-processing: `pedestal_3sigma_mV = max(|mean+3 sigma|, |mean-3 sigma|)`, sigma = sample std (n-1).

## Bench notes
- Clock (settling/pedestal, spec `timing`): phi rises at t_on = 5 ns, falls t_track = 55 ns later
  (0.5 ns edges); phib falls t_lead = 2 ns before phi rises and rises t_lag = 3 ns after phi falls.
- Settling: full-scale step. The hold capacitors start at the opposite full-scale value (output
  differential -1 V), the inputs stand at +1 V when phi rises; t_settle = last time the error is
  above 1 mV, from phi's rise. The run ends with the window and e55 is its last point.
- Pedestal: vdiff 40 ns after phi falls minus vdiff as it falls, input diff -1/0/+1 V in one deck
  (`alterparam` + `reset`). Mismatch MC: `tt_mm`, `setseed <iteration>` then `mc_source`.
- kT/C: `.noise` first, then Ron and C of each side from Y = 1/v at 1 MHz, then two transients
  with `trrandom(2 NT 0 NA 0)` sources (trnoise ignores the seed, docs/FINDINGS.md F2): sized from
  `.noise` (ratio_tran_ac) and from the physical 4kT Ron (ratio_phys against sqrt(kT/Cp+kT/Cn)).
  Clock edges sit 25 ps off the 0.1 ns noise grid (coinciding breakpoints stop ngspice with
  "timestep too small"). Scalars cross analyses as shell variables (FINDINGS F5).
- Cs: raw as extracted, and corrected for the MiM strip overcount (FINDINGS F3).
- adb (`templates/adb/`, clock plan in spec/adb.yaml `timing`): every clock pin is PULSE sources in
  series (one per period it runs in), complements `vdd - x` by E sources; phase-A clocks start high,
  the operating point taken in phase A of period 0 (the idle branch's plates by `.ic`, FINDINGS F11).
  `tran`: 12 periods of a Park-Miller input sequence (x0 = +vfs, x10 = -vfs), every phase-B output
  read t_bp before its hold switches open against the input of its sampling period; the last phase B
  held on for the settled value. `offset_mc`: one sample-hold cycle per mismatch sample, then the same
  sample with the autozero off (`alter eaz gain = 0`, bench switches on az's phases);
  `scripts/adb_offset_mc.py` takes the spreads, their ratio and the leak slope.
  `tests/bench_vs_spec.py` rebuilds every clock pin's waveform from the deck and holds it to the plan.
  `noise`: static configurations by DC shift sources under the clocks (altered to -vdd/+vdd in the
  control block); `.noise` of the sampled output p = q - (Cp/C) x and of the held output, a noisy R
  and a noiseless -1/R across each closed switch (the model's switch noise replaced by 4kT/R); then
  the kT/C cycle (spec `ktc_*`) with trrandom currents gated by each switch's conductance, KLU
  after `reset` (FINDINGS F12). bench_vs_spec holds its clocks to the plan with ktc_phase phases.
