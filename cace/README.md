# CACE characterisation of `sample_branch`

Owner: analog verification. Entry points (mk/cace.mk, included by the top Makefile):

| target | what |
| --- | --- |
| `make netlist-schematic` | LVS netlist (kit `lvs_format`, top as `.subckt`) -> `$(BUILD)/netlist/schematic/sample_branch.spice` |
| `make cace-schematic [MODE=ci]` | all rows on the xschem netlist |
| `make cace-pex [MODE=ci]` | all rows on the magic C-extracted netlist of `$(BUILD)/layout/sample_branch.gds` (CACE extracts it itself) |
| `make cace-rcx [MODE=ci]` | R+C extraction; works but ~10x slower, not used in CI |

`MODE=full` (default) uses `cace/sample_branch.yaml`; `MODE=ci` uses the datasheet derived from it by
`scripts/cace_datasheet.py` (which also fills every limit from spec/sample_branch.yaml) (PVT tt_27/ss_125/ff_m40, settling at VH 3.0 V, pedestal at 3.6 V, 20
mismatch samples, 1000 held noise samples). `CACE_JOBS` (default min(3, nproc)) bounds the parallel
ngspice runs, `CACE_PARAMS='settling ktc'` runs a subset (rows not run export as pass=false).

The venv (`$(VENV)`, default `$(BUILD)/venv`, `cace==2.13.0`) is created on first use.
`scripts/cace_run.sh` copies `xschem/` and `cace/` into `$(BUILD)/cace/ws/<source>` (CACE writes
netlists next to its inputs), links `ws/<source>/gds` to `$(BUILD)/layout`, runs CACE with
`--run-path $(BUILD)/cace/runs/<source>` and then `scripts/cace_export.py`, which reads the run folders
(`conditions.yaml` + `.data` per simulation, `summary.md` for CACE's verdict) and writes
`$(BUILD)/results/sample_branch.<source>.json` (values in the datasheet unit). The target fails if CACE
fails or any row does not pass; export always happens first.

## Files
- `sample_branch.yaml` - the datasheet (operating conditions, limits). Values are SI inside CACE; `unit:` scales the limits.
- `templates/*.sch` - xschem testbenches, **generated** by `scripts/cace_gen_templates.py` (edit there, re-run `make cace-templates`).
- `templates/pvt/<corner>_<temp>.spice` - `.lib` + `.temp` + `.csparam tbench` per PVT point (the `pvt` condition).
  The `.lib` line must stay first (ngspice 45 does not expand `$PDK_ROOT` in an included file that starts with a comment).
- `scripts/pedestal_mc.py` - CACE post-processing: `pedestal_3sigma_mV = max(|mean+3 sigma|, |mean-3 sigma|)`, sigma = sample std (n-1).

## Bench notes
- Clocks (settling/pedestal): phi 0->VH at 5 ns, VH->0 at 60 ns (0.5 ns edges, 55 ns track window);
  phib falls at 3 ns and rises at 63 ns (dummies only on while the switch is off). Hold caps start at VCM (`.ic`).
- Pedestal: vdiff(100 ns) - vdiff(60 ns), input diff -1/0/+1 V in one deck (`alterparam` + `reset`).
- Mismatch MC: `tt_mm`, `setseed <iteration>` then `mc_source`; same seed reproduces, different seeds differ (checked).
- kT/C: the transient white-noise source is `trrandom(2 NT 0 NA 0)`, not `trnoise`: ngspice 45's trnoise
  ignores setseed/rndseed/option seed (a new sequence every run); trrandom follows setseed and has the same
  low-frequency density 2*NA^2*NT. Clock edges sit 25 ps off the 0.1 ns noise grid (coinciding breakpoints
  stop ngspice with "timestep too small").
