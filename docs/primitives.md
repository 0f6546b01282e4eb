# norgen primitives

Every primitive is a `_defaults` / `_check` / `_draw` family in `magic/norgen/`, parameters as a Tcl
dict, dimensions only from `rules.tcl`, and each cell writes the netlist LVS holds it against. The
sizes signed off in CI are the entries of the cell list in `mk/layout.mk` (one entry per size):
KLayout's `sky130A_mr.drc` (feol, beol, offgrid) 0 errors and netgen LVS "Circuits match uniquely"
for every one. Bad parameters fail naming the parameter (`tests/cases/bad_params.txt`).

| primitive | what | sizes in CI |
|---|---|---|
| `nswitch` | nMOS sampling switch with two half-size dummies, li body ring | W 2 L 0.5; W 5 L 1 |
| `guardring` | contacted ring: `kind p` (p+ substrate tap), `n` (n+ tap in its own n-well, tied to a supply), `double` (p+ inside, n-well ring outside, 0.76 um apart) | p 10x6; p 30x20; n 10x6; double 20x12 |
| `mimarray` | common-centroid MiM unit array with a dummy ring | 2x4 of 11x11; 3x3 of 8x8 |
| `diffpair` | pair A/B of `nfet_g5v0d10v5` or `pfet_g5v0d10v5`, shared source, dummies at the row ends, own body ring (pMOS: n+ ring in n-well), optional neutralisation rows | nMOS ABBA nf 4 W 4 L 1; pMOS common-centroid (2 rows) nf 2 W 3 L 1; nMOS ABAB nf 2 W 2 L 0.5; pMOS common-centroid nf 4 W 2 L 1 with nn 4 |
| `mirror` | cascode mirror: mirror row (gate g, shared source s) under a cascode row (gate gc), branches with integer ratios, palindromic common-centroid order; or the mirror row alone (`cascode 0`); explicit orders per row | nMOS 1:1 W 2 L 2; pMOS 1:1 W 4 L 1; nMOS 2:2:1 W 3 L 1, cascodes L 0.5; pMOS 1:4:1 without cascode; nMOS 1:1 with 5 mirror and 6 cascode fingers |
| `mimratio` | ratioed common-centroid MiM array: integer unit counts, one common top plate (the summing node), bottom plates of their own, dummy ring; or (`tops`) every capacitor with a top plate of its own on metal5 tracks to metal4 buses (hold capacitors, both plates switched) | the filter's tap set from `spec/interp_l2_design.yaml` (2, 10, 47, 47, 10, 2 and C_F 78 units of 4x4 um); 1:32; a delay-block branch's P/N hold pair, 4 + 4 units of 11x11 um on a 2x4 grid (matching proof `mimtops`: plate-to-plate C against the counts, the two top plates' parasitics within 0.05 fF of each other once the track slots turn round from column to column and the top buses sit one above and one below) |
| `clkbus` | clock lines over a metal1 shield sheet tied to `dvdd`, shield lines beside (and between) on the bus layer tied down every 10 um, end taps | 4 lines on m2, 60 um; 8 lines on m3 with shields between, 120 um |
| `mosgroup` | rows of explicitly placed fingers `{gate left right name}` in one body ring | default; a switch chain over a diode row |
| `sample_branch` | block: two switches and the hold-capacitor array in a p+ ring | default |
| `ota` | block: the telescopic OTA from the groups below | default (sizes from `xschem/ota_core.sch`, `ota_cmfb.sch`) |

## The MOS group drawer (`mosarray.tcl`)

`diffpair` and `mirror` are thin families over one drawer. Rows of fingers share their diffusion;
a finger is `{gate left right}` and neighbours share a column when their facing nets agree (else
the diffusion breaks). Gate contacts sit above or below the diffusion on li strips that run the
row's full width; S/D columns are metal1 up and down to one metal2 track per net per side; a net
with several tracks is joined by a metal3 strap that spans all tracks. Tracks cross the ring on
both sides, so a block reaches every net on metal2 from the left or the right. Everything that
could tell A from B is drawn alike: rows begin and end on the source, every S/D column reaches
both sides, every strip and strap has the same length, and in the two-row common-centroid form
the second row swaps which gate contacts above.

The wide-swing cascode of book Ch.6 §3.4 (book L2049) is drawable with `mirror`: `g` (mirror gate)
and `gc` (cascode gate) are separate pins, so the block ties `g` to `d0` and biases `gc` from its
own branch.

## Matching proof (C-extracted, ngspice, tt 27 C; `make match`, `scripts/match_check.py`)

Differential pair: capacitance of each drain and each gate to everything else (1 MHz AC, every
other pin AC-grounded, devices off), A against B within 1% or 0.2 fF:

| cell | C(da) | C(db) | diff | C(ga) | C(gb) | diff |
|---|---|---|---|---|---|---|
| diffpair (nMOS ABBA nf 4, W 4 L 1) | 24.289 fF | 24.317 fF | -0.11% | 36.689 fF | 36.597 fF | +0.25% |
| diffpair_p_cc (pMOS cc nf 2, W 3 L 1) | 37.329 fF | 37.355 fF | -0.07% | 22.773 fF | 22.868 fF | -0.41% |
| diffpair_abab (nMOS ABAB nf 2, W 2 L 0.5) | 12.654 fF | 12.680 fF | -0.21% | 8.821 fF | 8.830 fF | -0.10% |

Mirror: output/reference current at 20 uA reference, g tied to d0, gc 0.5 V beyond g (wide-swing
bias, a bench VCVS), output drains at V(d0): ratio error 0.000% for every branch of `mirror`,
`mirror_p` and `mirror_221` (the fingers are identical devices and C extraction adds no
resistance: what the proof shows is that every branch has its fingers, no more and no fewer). With
the output drain 1 V away from d0 (printed, the cascode's job): +0.27% (`mirror`), +0.36%
(`mirror_p`), +0.49% (`mirror_221`, cascode L 0.5).

Planted faults, each caught in CI: one extra finger of A in the pair (drain A +34%, gate A +17%);
an extra finger on branch 1 of the 1:1 mirror (ratio 1.5); W of every finger of one device 1.25% off
in the LVS reference (property error), while 0.75% off matches (the tolerance, printed).

## Ratioed MiM arrays (`mimratio`, `make match`)

Units sit in point-symmetric pairs about the array centre, dealt to the capacitors from the centre
outward and interleaved; an odd count puts its extra unit in or next to the centre, and a capacitor
whose centroid would sit more than half a pitch off is refused with the reason. The common top plate
runs on a metal4 bar down each column and a metal5 bar over the top row; each unit's bottom plate has
a metal3 tab into the channel on its left, down to its capacitor's metal1 track and the metal2 bus
below. A track runs only as far up as its capacitor's units in that column: a full-height track per
capacitor per channel coupled about 2.5 fF more to the top plate for a 2-unit capacitor than for a
78-unit one (a 4% ratio error), now 0.13%. The dummy net's track sits next to the top plates.

Extracted ratio proof (C-extracted, tt 27 C): AC on the common top, every bottom AC-grounded; each
capacitor's current over the average unit's, against its count, with the hand analysis' tolerance
(the relative error of one capacitor that costs 1 dB of image attenuation; 0.5% where it names none):

| capacitor | units | C | ratio | error | tolerance | centroid offset |
|---|---|---|---|---|---|---|
| t0 | 2 | 70.91 fF | 2.0026 | +0.131% | 6.14% | 0 |
| t1 | 10 | 354.16 fF | 10.0023 | +0.023% | 0.75% | 0 |
| t2 | 47 | 1664.08 fF | 46.9981 | -0.004% | 0.099% | 0.015 pitch |
| t3 | 47 | 1663.93 fF | 46.9939 | -0.013% | 0.099% | 0.015 pitch |
| t4 | 10 | 353.95 fF | 9.9966 | -0.034% | 0.75% | 0 |
| t5 | 2 | 70.86 fF | 2.0011 | +0.056% | 6.14% | 0 |
| cf | 78 | 2761.97 fF | 78.0054 | +0.007% | 0.057% | 0 |
| a (1:32 set) | 1 | 35.40 fF | 0.9993 | -0.067% | 0.5% | 0 |
| b (1:32 set) | 32 | 1133.51 fF | 32.0007 | +0.002% | 0.5% | 0 |

The parasitic of each bottom net to its neighbours (other bottoms, dummy, substrate) is printed with
it (45 to 263 fF for the tap set). Planted fault: one unit moved from t1 to t2 gives t1 -9.9% and t2
+2.1%: caught.

## Clock bus and the layout check (`clkbus`, `make layout-check`)

`scripts/layout_check.py` (KLayout, connectivity by LayoutToNetlist over the sky130 stack; what to
check per cell in `spec/layout_checks.yaml`, values from the rule table) holds every clock line
inside the shield net's metal1 with 0.5 um lateral overhang (except the 1 um where it leaves the bus,
plus the overhang), prints coverage and overhang per line, proves the metal1 under the bus is the
shield net (a sheet whose via chain is cut floats and fails, though LVS still matches), and holds
every listed guard ring closed in tap, li and metal1, contacted (a licon within 0.5 um of every point)
and around every device. Measured: `clkbus` 100% coverage, overhang 0.50 um (the sheet edge); 
`clkbus_m3` 100%, 0.67 um; the rings of `sample_branch`, `diffpair`, `mirror_p` closed and contacted,
every device inside. Planted faults caught: shield erased under clk1 for 5 um (coverage 91.5%, 5 um
uncovered), shield vias removed (the sheet floats), a 0.5 um gap cut in sample_branch's ring (open,
gap 0.500 um).

## The OTA block (`ota`, issue 11)

`magic/norgen/ota.tcl` draws the OTA of `xschem/ota.sch` flat from the primitives, its device
sizes read from the schematic (W = finger width, m = finger count; the generator refuses a
schematic whose devices sharing a row disagree, and checks the dummy MiM count CD against the
arrays it draws). Groups stacked on the vertical centre line, each in its own ring:

| group | primitive | devices |
|---|---|---|
| tail | `mirror` (pMOS, `cascode 0`, explicit order) | MB3, M9/2, MB2 (centre), M9/2, MB9 |
| pair | `diffpair` (pMOS, common centroid on two rows, `nd 1`, `nn 6`) | M1/M2 with end dummies MDP; MN1/MN2 on two rows above |
| pcas | `mosgroup` (pMOS, ring on the tail) | M3/M4 in ABBA pairs of fingers; MB7 |
| nload | `mirror` (nMOS, `order`/`orderc`) | M7/M8 (13 fingers each, centroids 1/13 pitch apart) under M5/M6 |
| bias | `mosgroup` (nMOS) | MB0/MB1/MB8 common centroid; MB4; MB10 |
| sw | `mosgroup` (nMOS) | the CMFB switches as two chains, P half left, N half right |
| caps | `mimratio` x 3 | C1 (top plate vcmfb, bottoms outp/outn); C2N; C2P |

Each group's nets leave on its metal2 tracks; a net used by two groups, or a pin, gets a metal3
column in the left or right channel (inputs and bias left, outputs right, clocks and vcm out at
the bottom edge, vdd the outer left column, vss the outer right one and a left one for the
capacitor arrays). The differential nets sit between quiet neighbours (`docs/ota_design.md`).
Sign-off: DRC, LVS against the generator netlist and against the xschem netlist (sizes, pins),
`make check-ota` (every ring closed and contacted, every nMOS gate in a p+ ring and every pMOS
gate in an n+ ring in an n-well, the pair's common centroid within 0.2 um, the floorplan's area,
aspect ratio and pin sides). Planted faults: a routing column cut (LVS), a metal3 bar 0.295 um
from the vss column (DRC m3.2; at 0.30 um it passes), the pair drawn with one A finger at the
row's edge and with two adjacent swaps (the centroid check; one adjacent swap passes).

Primitive additions for it: `mosgroup` (rows of explicitly placed fingers: bias diodes, cascode
pairs with their own sources, switch chains); `mirror` with `cascode 0` (the mirror row alone),
`orderc` (the cascode row's own order and finger count) and the source allowed on the body net;
`diffpair` with `nn` (cross-coupled neutralisation rows) and its straps in the order
dnet ga da db gb s (each gate and drain strap between two others, mirrored: other orders left up
to 5% between the two gates' or drains' C); the MOS group drawer keeps its tracks in its own
coordinates and returns them placed (a group drawn under a translation drew its ring and tracks
translated twice before); `mimratio` buses at a pitch that takes a via2 on any of them and
returns where its buses and top-plate bar are.

Not yet: end dummies on the mirrors (the netlist would have to carry them; the mirrors' end
fingers are the bias legs MB3/MB9 in the tail, nothing in the loads), metal2 tracks sized for
current (one via pad wide; the largest branch current is 90 uA).
