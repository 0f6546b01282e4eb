# norgen

A Magic Tcl library of layout primitives for switched-capacitor front ends on
SKY130 (thick-oxide `nfet_g5v0d10v5` / `pfet_g5v0d10v5`, `cap_mim_m3_1`, 3.3 V),
and IP blocks built only from them. The target block is a fully differential
SC interpolating filter, L = 2, 4 MS/s in, 8 MS/s out, in the active-delayed-block
polyphase form. Today the sign-off path is carried end to end on its smallest
real piece, `sample_branch` (switches with dummies + common-centroid MiM hold
capacitors in a guard ring).

## Two commands

Needs the sky130A kit at `$PDK_ROOT/$PDK` (`PDK=sky130A`) and the tools of the
`chip` machine on PATH (magic, netgen, klayout, xschem, ngspice, tclsh with
tcllib, python3 >= 3.11). Make creates what else it needs on first use
(`build/venv` with the pinned `cace`).

```sh
make          # main job: build and sign off sample_branch (full bench form), print its datasheet
make test     # tests (short bench form), as CI runs them: `CI=true bash .ci/run`
```

Without a kit every kit test reports `nokit` and the run is not green.

## Layout of the tree

| path | what |
|---|---|
| `magic/norgen/` | the primitive library (one Tcl namespace `norgen`, rule table in `rules.tcl`) and the block generators |
| `magic/gen_cell.tcl` | batch driver: writes `.mag`, `.gds` and the generator's own netlist |
| `xschem/` | schematic and symbol of `sample_branch` |
| `cace/` | CACE datasheet `sample_branch.yaml` and its xschem bench templates |
| `spec/` | the one source of limits: filter binding/stretch rows, `sample_branch` rows |
| `scripts/` | DRC (KLayout sky130A_mr deck), LVS (Magic extraction + Netgen), spec check |
| `tests/` | test runner, test list, cases (`tests/cases/`, incl. planted faults) |
| `docs/` | datasheets and short reports |

## Flow (one Makefile target per step)

`layout` (GDS by make) -> `drc` (KLayout, feol+beol+offgrid) -> `lvs` (each cell
against the netlist its generator wrote) -> `lvs-xschem` (block against the
xschem netlist) -> `cace-schematic`, `cace-pex`, `cace-rcx` (benches on the schematic, on the
C-extracted netlist, and on the R+C-extracted netlist for the rows whose step
supports resistance) -> `check` (every figure against `spec/`, the unmet list)
-> `datasheet` (the measured table, worst corner and margin per row).

Bad generator parameters (tests/cases/bad_params.txt) must each fail with an
error naming the parameter: `make layout-badparam`.

Planted faults (`tests/cases/faults/`) check that each sign-off step can fail:
a metal spacing cut (DRC), an opened and a shorted net (LVS), a switch and a Cs
cut by 4x (spec check).

## Runs

Each bench runs in its own folder under `build/`; one thread per ngspice run,
fixed seeds, limits by sample counts.
