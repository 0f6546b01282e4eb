# ota: design notes

The OTA of every delay block, the accumulator and the multiplexer of the L = 2
interpolator: a fully differential telescopic cascode with a pMOS input pair,
wide-swing cascode bias from one reference current, and single-sampling SC
common-mode feedback, on the 5 V thick-oxide devices at 3.0-3.6 V. The book's
version is Ch.6 §3.4 (`../shared/seeds/multirate_sc_book.txt` lines 2025-2059,
Fig. 6-8 and 6-9(a)); the numbers it must meet come from the hand analysis
(`spec/interp_l2_design.yaml`, section `ota`, `ota_gain`, `headroom`). Rows,
limits and corners: `spec/ota.yaml`; measured figures: `docs/ota.md`.

Schematic: `xschem/ota.sch` = `ota_core` (core and bias) + `ota_cmfb`. The
benches are `cace/templates/ota/*.sch` (xschem sources; they are the source,
no script writes them).

## Topology and why

| choice | reason |
|---|---|
| telescopic cascode, one stage | two current legs, four noise devices, non-dominant pole far out (book line 2027) |
| pMOS input pair | the design's common mode is 1.0 V in and out (autozero ties them); an nMOS pair needs >= 1.43 V (design `headroom.nmos_input_cm_min`) |
| input pair's n-well at vdd | body effect raises the pair's Vsg by ~0.2 V, which lifts the tail node and gives the p-cascodes their room at the top of the swing at 125 C |
| p-cascodes (and their bias diode) in a well at the tail node | without it their threshold rises ~0.3 V with the source at 1.8 V and the cascode bias collapses at 125 C |
| MN1/MN2: cross-coupled off pMOS, gate on one input, drain and source on the other side's cascode node | the book's capacitive neutralisation (line 2029): at low frequency the cascode node swings with a gain of ~35 (high output impedance) and multiplies Cgd of the pair; without them the feedback factor of the hold configuration falls from 0.75 to 0.43 and the loop gain loses 5 dB. 3/8 of the pair's size (not the book's 1/2): 1/2 over-neutralises this pair (negative input capacitance) |
| wide-swing bias by diode-connected devices of reduced W/L | the cascode gate sits one overdrive plus a margin above the device it protects; the diodes track that device's Vdsat over temperature better than the stacked triode device first tried (the margin grew 0.26 -> 0.43 V from -40 to 125 C, eating the 2 Vpp swing) |
| p-cascode bias referred to the source-coupled node (MB7 on the tail, MB8 sink) | the book's "internal biasing" (line 2049): the bias follows the input common mode instead of the rail |
| one reference current, 10 uA into iref | the book's master-bias scheme (line 2053): one current pin per OTA, mirrored to 5 uA branches (MB1, MB3, MB8, MB9) and to the tail (ratio 18) |
| SC CMFB, C1 = 3 and C2 = 6 units of 4x4 um MiM (103 / 207 fF) | book Fig. 6-9(a) (line 2057, 90 / 200 fF there); sizes from the design file `capacitors.cmfb` |

## Sizes (W/L in um, m = parallel devices)

| device | W/L x m | role |
|---|---|---|
| M1, M2 | 10/1 x 16 | input pair, pMOS, well at vdd (160 um of W each, drawn as 16 fingers of 10 um) |
| MN1, MN2 | 10/1 x 6 | neutralisation capacitors (channel off) |
| M3, M4 | 10/1 x 20 | p-cascodes, well at the tail |
| M5, M6 | 10/1 x 20 | n-cascodes |
| M7, M8 | 10/2 x 13 | loads, gate = CMFB output |
| M9 | 10/1 x 36 | tail, 180 uA by design (36 fingers of MB2's size) |
| MDP | 10/1 x 4 | the input pair's end dummies (gate and well at vdd, drain and source on the tail) |
| MB0 | 10/2 x 4 | iref diode (2.5 uA per unit) |
| MB1, MB8 | 10/2 x 2 | 5 uA sinks: tail diode branch, p-cascode bias branch |
| MB2 | 10/1 | tail diode (pMOS unit of M9: ratio 36 in W, 18 in current) |
| MB3, MB9 | 10/1 | 5 uA sources: n-cascode bias, CMFB reference |
| MB4 | 2.3/4 | n-cascode bias diode (overdrive ~ load Vdsat + cascode Vov + margin) |
| MB7 | 3.6/4 | p-cascode bias diode on the tail node |
| MB10 | 7.7/2 | CMFB reference vbn: a load replica at the loads' current density |
| S1-S8 | 1/0.5 | CMFB switches (nMOS; the CM levels are 0.9-1.5 V) |
| CD | 4x4 x 42 MiM | the dummy units ringing the CMFB capacitor arrays (both plates on vss) |

The layout (magic/norgen/ota.tcl) reads these sizes from the schematic: W is
the finger width, m the finger count. The first sizing had 20 um fingers for
M1-M4, MN and M9; they are drawn as twice as many 10 um fingers (the same W
per device, L unchanged), so that every pMOS row has the bias devices' unit
and the rows line up at about 60 um. C1P/C1N have their top plates on vcmfb
(the layout's shared-top-plate array).

## Current against the hand analysis

The hand analysis budgets 0.903 mA for seven OTAs and 0.135 mA of bias,
148 uA per OTA, sized for a half-scale step (0 to full scale) slewing at
Iss/C. The issue's settling row is a full-scale step from one full-scale state
to the opposite (2 V differential), and the telescopic stage slews each side at
Iss/2 into its load: with 140 uA of tail the worst corner took 113 ns of the
120.5 ns window, so the tail is 180 uA. The OTA draws up to 206.5 uA (fs,
125 C, 3.6 V; 190 uA before the layout gave M9 its diode's 10 um fingers, see
spec/ota.yaml op.tail_ratio); seven of them and the clocks (0.53 mA) come to
about 2.0 mA against the binding 3 mA. The design file's estimate of the supply current (1.57 mA) is therefore
0.3 mA low; the filter's supply-current row will measure it.

## Limits set here (first setting, with the reason)

- Vds - Vdsat >= 100 mV: the book's rule (line 2047) and the issue's.
- open-loop gain >= 66.15 dB = A_min of the design file; loop gain at 1 kHz in
  the hold configuration >= A_min x beta_hold (64.9 dB).
- gain at the swing edges >= 44 dB: a gain that falls toward the swing's
  edges adds a static third harmonic; docs/ota.md computes it per corner from
  the measured DC transfer (a full-scale sine through it, closed at beta). It
  falls about 1 dB per dB of edge gain: -68 dB at beta 0.39 (the accumulator)
  for a 47 dB edge gain in a design iteration at 125 C, -81 dB for the final
  design's worst 59.5 dB. 44 dB keeps it near -65 dB, 5 dB inside the binding
  -60 dB THD. The edges are the weak spot of a 2 Vpp swing at a 1.0 V common
  mode on 5 V devices at 3.0 V: hot corners lose 10-12 dB there.
- unity-loop-gain frequency >= 16 MHz: the design's 19.9 MHz is at nominal
  C; the settling rows are the real requirement.
- phase margin >= 60 deg (design), CMFB phase margin >= 45 deg, CMFB loop gain
  >= 20 dB, output CM error <= 30 mV (of the 100 mV saturation margin).
- settling <= 120.5 ns (the design's window; its allocation of 80.3 ns for a
  half-scale step is printed beside), error at the end of the window <= 1 mV,
  slew >= 20 V/us (a floor that catches a halved tail).
- supply current <= 250 uA per OTA (7 OTAs and the clocks stay under 2.3 mA
  of the binding 3 mA); tail current / iref 18, -20% / +10% (the unit-length
  tail sees 0.6-1.4 V against its diode's 1.1 V).

## Start-up

The bias has no zero-current state to escape: every branch is a mirror of the
current forced into iref (MB0), and the one self-referred branch, the
p-cascode bias diode MB7 on the tail node, is fed by the MB8 mirror of iref
and by the tail source M9, both forced. The book needs its start-up device
M_sta (line 2051) for its internally biased nMOS cascodes; here that role is
taken by the forced sink MB8, so no extra device is drawn. The `startup`
bench is the proof: supply, iref and vcm ramp up from 0 with every capacitor
empty while the delay block's phases run (autozero and hold), and the output
common mode must end every phase within 30 mV of vcm within 5 us, with the
tail current at its operating ratio.

## Benches: what stands in for what

AC and DC benches need the charge that the SC circuit holds in steady state.
The benches (never the OTA) add: 1 GH inductors from the inputs to vcm (the
autozero phase's DC level; open above ~10 Hz) and, for vcmfb, a servo through
a 1 GH inductor that finds the value giving an output CM of vcm (step 1) and is
then held fixed (step 2), so the AC runs see only the real capacitive CMFB. The
loop gains use the Tian probe (voltage and current injection; the combination
formula is checked in `tests/tian_probe.py` against a circuit with a known loop
gain). The CMFB loop is probed between the OTA's two halves, which the bench
instantiates from the DUT netlist's own subcircuits.

## Noise, supply and common-mode rejection, offset

- **Noise** (`noise` bench). The input-referred density of the open-loop OTA
  at 10 kHz and 1 MHz, and the output noise of the delay block's hold
  configuration integrated from 100 kHz (autozero, a correlated double
  sampling at the clock rate, removes what lies below) to 10 GHz: the part
  of the filter's noise that the switches and the OTA put into each held
  sample. Its limit, 154 uVrms, is the delay blocks' 45% of the 250 uVrms
  budget (in power, weighted 0.88 as the filter weighs them) less their kT/C.
  The measured figure is about 1.7 x the hand analysis' 68 uVrms: gamma is
  1.85-1.96 here (the wide loads that buy the swing at 125 C carry more gm)
  against the hand's 1.6, the flicker corner of the thick-oxide pair lies
  near 1 MHz, and the kit's thermal-noise model sits above 2/3 per device
  (the 1 MHz density is 1.3 x 8kT gamma/(3 gm)). docs/ota.md prints the
  share of the budget it takes.
- **PSRR and CMRR** (in the `offset_mc` bench). A symmetric OTA passes
  nothing from the supply, the ground or the input common mode to its
  differential output; each mismatch sample's asymmetry sets what it lets
  through, so the rows are the worst over the samples. 60 dB: 100 mV of
  supply ripple refers to 100 uV at the input, under the noise budget.
- **Offset** (`offset_mc`): fixed-seed mismatch samples (30 in the full form,
  8 in CI) at the typical point and at the input pair's slowest corner hot,
  in the autozero state (each input tied to the opposite output through
  1 GH), where the input-referred offset stands between the inputs. The same
  samples give the open-loop gain and unity-gain frequency (smallest over
  the samples). Limit 8.7 mV (3 sigma) = 3 x the hand analysis' sigma of an
  OTA core; autozero removes it in the delay blocks and the accumulator.

## Cross-checks (tests/ota_checks.py)

Each figure against an estimate made another way at the same corner, in a
window that a factor of 2 either way leaves: open-loop gain vs gm1/(gout)
from the operating point (ratio ~1.3: the estimate leaves out the cascodes'
body effect), unity-gain frequency vs gm1/(2 pi C), settling vs slewing plus
one pole from the measured slew and loop bandwidth (~0.9), 1 MHz noise vs
sqrt(2 x 8kT gamma/(3 gm1)) (~1.3), PSRR and CMRR positive and not rising
with frequency, offset sigma vs Pelgrom from the kit's sw_mm_vth0 of both
devices (pair, and loads referred by gm7/gm1; ~1.1). The test then plants a
factor of 2, a factor of 1/2, a best-for-worst swap and a sign flip and must
see each caught. The loop-gain probe itself is checked in tests/tian_probe.py.
