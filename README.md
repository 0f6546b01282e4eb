# norgen

A Magic Tcl library of layout primitives for switched-capacitor front ends on
SKY130 (thick-oxide `nfet_g5v0d10v5` / `pfet_g5v0d10v5`, `cap_mim_m3_1`, 3.3 V),
and IP blocks built only from them. The target block is a fully differential
SC interpolating filter, L = 2, 4 MS/s in, 8 MS/s out, in the active-delayed-block
polyphase form. Today the sign-off path is carried end to end on its smallest
real piece, `sample_branch` (switches with dummies + common-centroid MiM hold
capacitors in a guard ring). The filter's OTA, `ota` (telescopic, wide-swing
bias, SC CMFB), is laid out from the primitives and characterised on its
schematic and on its C- and R+C-extracted layout (`docs/ota.md`,
`docs/ota_design.md`, `docs/primitives.md`). The autozeroed mismatch-free
delay block, `adb` (the OTA with two rotating hold branches per side, break
switches, nMOS switches with half-size dummies, the autozero switches'
neutralisers, a shielded clock bus), is signed off the same way: delay, gain,
settling, current, offset with and without autozero, linearity and noise on
the schematic, the C-extracted and (transient) the R+C-extracted layout
(`docs/adb.md`, `docs/adb_design.md`).

## Two commands

Needs the sky130A kit at `$PDK_ROOT/$PDK` (`PDK=sky130A`) and the tools of the
`chip` machine on PATH (magic, netgen, klayout, xschem, ngspice, tclsh with
tcllib, python3 >= 3.11). Make creates what else it needs on first use
(`build/venv` with the pinned `cace`).

```sh
make          # main job: hand analysis, build and sign off every block (full bench form), print the datasheets
make test     # tests (short bench form), as CI runs them: `CI=true bash .ci/run`
```

Without a kit every kit test reports `nokit` and the run is not green.

## Layout of the tree

| path | what |
|---|---|
| `analysis/` | the Milestone 1 hand analysis (`make hand-analysis` -> `docs/hand_analysis.md`, `spec/interp_l2_design.yaml`) |
| `magic/norgen/` | the primitive library (one Tcl namespace `norgen`, rule table in `rules.tcl`): `nswitch`, `guardring` (p+, n-well, double), `mimarray`, `mimratio`, `diffpair`, `mirror`, `mosgroup` (over the shared MOS group drawer `mosarray.tcl`), `clkbus`, and the block generators (`sample_branch`, `ota`, `adb`); `docs/primitives.md` |
| `magic/gen_cell.tcl` | batch driver: writes `.mag`, `.gds` and the generator's own netlist |
| `xschem/` | schematics and symbols of the blocks: `sample_branch`; `ota` (= `ota_core` + `ota_cmfb`); `adb` (around `ota`) |
| `cace/` | CACE datasheet `<block>.yaml` per block and its xschem bench templates `templates/<block>/` |
| `spec/` | the one source of limits and corners: filter binding/stretch rows (`filter.yaml`), each block's rows and bench plans (`<block>.yaml`), shared corners (`corners.yaml`), the design file (`interp_l2_design.yaml`), layout-check descriptions |
| `mk/blocks.mk` | the block list: adding a block is adding its files and its name there |
| `scripts/` | DRC (KLayout sky130A_mr deck), LVS (Magic extraction + Netgen), corners, spec check |
| `tests/` | test runner, test list, cases (`tests/cases/`: planted faults, gate cases, spec cases) |
| `docs/` | datasheets and short reports |

## Design plan

`make hand-analysis` runs `analysis/interp_l2.py`: the filter (11-tap minimax half-band, passband
1 MHz), the architecture (5 time-interleaved AZ mismatch-free delay blocks, one AZ accumulator, an
MF output multiplexer, 7 pMOS-input telescopic OTAs at a 1.0 V common mode so every switch stays
nMOS), the capacitors in units, the noise budget, the OTA requirements per use, offset, THD,
current, area and skew, each choice cited by book line. It writes `docs/hand_analysis.md` and the
design file `spec/interp_l2_design.yaml` that every later block reads; the binding limits stay in
`spec/filter.yaml`, each with its decision (all six confirmed at the brief's figures).

## Flow (one Makefile target per step)

`layout` (GDS by make) -> `drc` (KLayout, feol+beol+offgrid) -> `lvs` (each cell
against the netlist its generator wrote) -> `layout-check` (clock-bus shield and guard
rings, geometric) -> `match` (the MOS groups' matching proof and the MiM arrays' ratio
proof from their C-extracted netlists) -> `lvs-xschem` (block against the
xschem netlist) -> `corners` (the kit's corner files ranked by measurement,
`scripts/corners.py`) -> `mim-strip` (what extraction adds to one MiM unit,
docs/FINDINGS.md F3) -> `cace-schematic`, `cace-pex`, `cace-rcx` (benches on the
schematic, on the C-extracted netlist, and on the R+C-extracted netlist for the
rows whose step supports resistance) -> `check` (every figure against `spec/`,
the unmet list) -> `datasheet` (the measured table, worst corner and margin per
row).

`spec/<block>.yaml` is the one source of every number a block's benches use:
limits, operating point, clock timing, and each bench's corners (device corner
file x R/C corner x temperature x clock level, full and CI form; the corner
files, temperatures and levels themselves in `spec/corners.yaml`). `slowest` /
`fastest` there are resolved from the measured corner report, never from a
file's name; `scripts/cace_datasheet.py` fills the CACE datasheet and writes the
PVT includes. `tests/bench_vs_spec.py` reads back what every deck ran.

Bad generator parameters (tests/cases/bad_params.txt) must each fail with an
error naming the parameter: `make layout-badparam`.

Every gate is tested on both sides of its limit:
- spec rows: `tests/spec_gates.tcl` generates, for every limit of every row,
  a value one least step (1 ppm) past it, which must fail, and one inside, which
  must pass;
- planted faults (`tests/cases/faults/`), each must be caught: the clock shield
  erased under a line, the shield floating, a gap in a guard ring (layout check);
  an extra finger in a pair or a mirror branch, a MiM unit moved between taps
  (matching/ratio proof); metal1 spacing
  0.135 um and a metal1 line 0.135 um wide (DRC m1.2 / m1.1, rules 0.14 um); an
  opened and a shorted net, and a device W 1.17% off (LVS, netgen tolerates
  1%); a Cs and a switch cut by 4x and the kT/C noise sources at half power
  (spec check); in the delay block the autozero switches left out (offset
  row), a hold capacitor cut in half (noise row), its noise sources at half
  power (transient/.noise ratio) and the shield erased under az (layout check);
- gate cases just inside (`tests/cases/gates/`), each must pass: the same
  spacing and width at exactly 0.14 um, W 0.5% off.

Tool and model quirks, with workarounds and the test that shows each is still
there: `docs/FINDINGS.md`.

## Runs

Each bench runs in its own folder under `build/`; one thread per ngspice run,
fixed seeds, limits by sample counts.
