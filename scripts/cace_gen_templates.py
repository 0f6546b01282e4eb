#!/usr/bin/env python3
"""Generate the xschem testbench templates cace/templates/*.sch.

The .sch files are committed; this script is the single place where their
stimulus and ngspice control scripts are written, so edit here and re-run:

    python3 scripts/cace_gen_templates.py

CACE placeholders are written as CACE{name} (escaped in the .sch file).
Every bench writes one line of SI numbers to
CACE{simpath}/CACE{filename}_CACE{N}.data (column order = datasheet
`variables`).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(os.path.dirname(HERE), "cace", "templates")

DATA = "CACE{simpath}/CACE{filename}_CACE{N}.data"

# ---------------------------------------------------------------------------
# common header of every control block
HEAD = """\
.include CACE{DUT_path}
.include CACE{templates}/pvt/CACE{pvt}.spice
.param vcm=CACE{vcm} vh=CACE{vh}
* hold capacitors start at the common mode (held VCM from the previous cycle)
.ic v(outp)={vcm} v(outn)={vcm}
"""

# Clock for a single track/hold cycle (settling, pedestal):
#  phi  rises 5..5.5 ns, falls 60..60.5 ns  -> track window 55 ns
#  phib falls 3..3.5 ns, rises 63..63.5 ns  -> dummies on only while phi is off
CLK1 = {
    "Vphi": "PULSE(0 {vh} 5n 0.5n 0.5n 54.5n 1u)",
    "Vphib": "PULSE({vh} 0 3n 0.5n 0.5n 59.5n 1u)",
}

BENCHES = {}

# ---------------------------------------------------------------------------
BENCHES["settling"] = dict(
    sources={
        "Vinp": ("inp", "PWL(0 {vcm} 5n {vcm} 5.01n {vcm+vd/2})"),
        "Vinn": ("inn", "PWL(0 {vcm} 5n {vcm} 5.01n {vcm-vd/2})"),
        "Vphi": ("phi", CLK1["Vphi"]),
        "Vphib": ("phib", CLK1["Vphib"]),
    },
    code=HEAD + """\
.param vd=CACE{vdiff}
.control
set num_threads=1
tran 5p 60n 0 5p
let vdo = v(outp) - v(outn)
let vdi = v(inp) - v(inn)
let er = abs(vdo - vdi)
meas tran e55 find er at=60n
* last time the error is above 0.1 % of the 1 V step, measured from the step
* (5 ns); a branch still outside the band at 60 ns reports 1 us, never a
* number the limit could pass
let t_settle = 1u
if e55 < CACE{tol}
  meas tran tcross when er=CACE{tol} cross=last
  let t_settle = tcross - 5n
end
echo $&t_settle $&e55 > """ + DATA + """
.endc
""",
)

# ---------------------------------------------------------------------------
# differential DC input vd around vcm, one track/hold cycle (pedestal benches)
DIFF_IN_ONE_CYCLE = {
    "Vinp": ("inp", "{vcm+vd/2}"),
    "Vinn": ("inn", "{vcm-vd/2}"),
    "Vphi": ("phi", CLK1["Vphi"]),
    "Vphib": ("phib", CLK1["Vphib"]),
}

BENCHES["pedestal"] = dict(
    sources=DIFF_IN_ONE_CYCLE,
    code=HEAD + """\
.param vd=0
.control
set num_threads=1
* differential hold pedestal = vdiff(out) at 100 ns (hold) - vdiff(out) at 60 ns (end of track)
let ped = vector(3)
let k = 0
foreach vdv -1 0 1
  alterparam vd=$vdv
  reset
  tran 10p 100n 0 20p
  let vdo = v(outp) - v(outn)
  meas tran vtr find vdo at=60n
  meas tran vho find vdo at=100n
  let ped[k] = vho - vtr
  let k = k + 1
end
let pm1 = ped[0]
let p0 = ped[1]
let pp1 = ped[2]
let pw = vecmax(abs(ped))
echo $&pw $&pm1 $&p0 $&pp1 > """ + DATA + """
.endc
""",
)

# ---------------------------------------------------------------------------
BENCHES["pedestal_mc"] = dict(
    sources=DIFF_IN_ONE_CYCLE,
    code=HEAD + """\
.param vd=CACE{vdiff}
.control
set num_threads=1
* mismatch sample: fixed seed = iteration number, mc_source re-draws AGAUSS
setseed CACE{iterations}
mc_source
tran 10p 100n 0 20p
let vdo = v(outp) - v(outn)
meas tran vtr find vdo at=60n
meas tran vho find vdo at=100n
let ped = vho - vtr
echo $&ped > """ + DATA + """
.endc
""",
)

# ---------------------------------------------------------------------------
# kT/C: .noise on the static track case, then a transient with one white-noise
# source per side in series with the input, sized from the .noise density.
# The noise source is TRRANDOM type 2 (Gaussian, held for NT), not TRNOISE:
# in ngspice 45 TRNOISE ignores setseed / rndseed / option seed (a new sequence
# every run), TRRANDOM follows setseed. Both have the low-frequency one-sided
# density 2*NA^2*NT, so NA = sqrt(S_side/(2*NT)) holds for either.
#  noise mode : plo=vh (phi constant high), phh=0 (phib constant low), na=0
#  tran mode  : 30 ns cycle, phi high 5.5..24.5 ns, hold 25..35 ns (edges shifted
#               by 25 ps off the 0.1 ns noise-source grid: coinciding breakpoints stall ngspice),
#               phib high 27.5..33.5 ns; held value sampled at k*30 ns
BENCHES["ktc"] = dict(
    sources={
        "Vinp": ("inp_s", "{vcm}"),
        "Vinn": ("inn_s", "{vcm}"),
        "Vnp": (("inp_s", "inp"), "dc 0 trrandom(2 0.1n 0 {na} 0)"),
        "Vnn": (("inn_s", "inn"), "dc 0 trrandom(2 0.1n 0 {na} 0)"),
        "Vphi": ("phi", "PULSE({plo} {vh} 5.025n 0.5n 0.5n 19n 30n)"),
        "Vphib": ("phib", "PULSE({phh} 0 3.525n 0.5n 0.5n 23n 30n)"),
        "Iinj": (("0", "outp"), "dc 0 ac 1"),
    },
    code=HEAD + """\
.param plo=CACE{vh} phh=0 na=0
.control
set num_threads=1
let kb = 1.380649e-23
let tk = tbench + 273.15
let csd = CACE{cs_design}
let nt = 0.1e-9
let nsamp = CACE{nsamp}
* (1) switch on-resistance: 1 A AC injected at outp, inputs held by sources
ac lin 1 1k 1k
let ron = mean(mag(v(outp)))
* (2) .noise of v(outp,outn), static track case
noise v(outp,outn) iinj dec 20 1 100G
setplot noise1
let s0 = onoise_spectrum[0]
setplot noise2
let nac = onoise_total
setplot ac1
let sdiff = noise1.s0 * noise1.s0
let sside = sdiff / 2
let gam = sside / (4 * kb * tk * ron)
let ktc = sqrt(2 * kb * tk / csd)
let noise_ac = noise2.nac
let na = sqrt(sside / (2 * nt))
* (3) transient noise: white Gaussian (trrandom) per side, fixed seed, nsamp held samples
* seed before reset: the random source is set up again by reset
setseed CACE{seed}
alterparam na = $&na
alterparam plo = 0
alterparam phh = CACE{vh}
reset
setseed CACE{seed}
let tstop = (nsamp + 1) * 30e-9
tran 30n $&tstop 0 0.1n
let vdo = v(outp) - v(outn)
linearize vdo
let x = vdo[1,$&nsamp]
let mu = mean(x)
let noise_tran = sqrt(mean((x - mu) * (x - mu)))
let r_tr_ac = noise_tran / ac1.noise_ac
let kref = sqrt(ac1.gam * 2 * ac1.kb * ac1.tk / ac1.csd)
let r_ac_ktc = ac1.noise_ac / kref
let r_tr_ktc = noise_tran / kref
let nac = ac1.noise_ac
let ktc = ac1.ktc
let gam = ac1.gam
let ron = ac1.ron
let sd = ac1.sdiff
echo $&nac $&noise_tran $&r_tr_ac $&r_ac_ktc $&r_tr_ktc $&gam $&ktc $&ron $&sd > """ + DATA + """
.endc
""",
)

# ---------------------------------------------------------------------------
BENCHES["cs_extracted"] = dict(
    sources={
        "Vinp": ("inp", "{vcm}"),
        "Vinn": ("inn", "{vcm}"),
        "Vphi": ("phi", "0"),
        "Vphib": ("phib", "{vh}"),
        "Vtp": ("outp", "dc {vcm} ac 1"),
        "Vtn": ("outn", "dc {vcm} ac 0"),
    },
    code=HEAD + """\
.control
set num_threads=1
* switch off; 1 MHz AC on outp (then outn); C = Im(I)/(2 pi f)
ac lin 1 1meg 1meg
let cp = imag(-i(vtp)) / (2 * pi * 1e6)
alter @vtp[acmag]=0
alter @vtn[acmag]=1
ac lin 1 1meg 1meg
let cn = imag(-i(vtn)) / (2 * pi * 1e6)
let cp = ac1.cp
let cr = cp / cn
echo $&cp $&cn $&cr > """ + DATA + """
.endc
""",
)


# ---------------------------------------------------------------------------
def esc(s):
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


def sch(bench):
    out = ["v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"]
    n = [0]

    def lab(x, y, name, flip=0):
        n[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{n[0]} sig_type=std_logic lab={name}}}\n")

    def wire(x1, y1, x2, y2, name):
        out.append(f"N {x1} {y1} {x2} {y2} {{lab={name}}}\n")

    out.append(f"T {{CACE testbench: {bench} (generated by scripts/cace_gen_templates.py)}} -400 -500 0 0 0.4 0.4 {{}}\n")
    # DUT
    out.append("C {sample_branch.sym} 0 0 0 0 {name=x1}\n")
    for (px, py, ox, oy, nm, fl) in [(-150, -40, -190, -40, "inp", 0), (-150, 40, -190, 40, "inn", 0),
                                     (150, -40, 190, -40, "outp", 1), (150, 40, 190, 40, "outn", 1),
                                     (-40, -100, -40, -140, "phi", 0), (40, -100, 40, -140, "phib", 0),
                                     (0, 100, 0, 140, "0", 0)]:
        wire(px, py, ox, oy, nm)
        lab(ox, oy, nm, fl)
    # sources
    x = -600
    for name, (nodes, value) in BENCHES[bench]["sources"].items():
        if isinstance(nodes, tuple):
            p, m = nodes
        else:
            p, m = nodes, "0"
        sym = "isource.sym" if name.startswith("I") else "vsource.sym"
        out.append(f"C {{{sym}}} {x} 300 0 0 {{name={name} value=\"{esc(value)}\"}}\n")
        wire(x, 270, x, 240, p)
        lab(x, 240, p)
        wire(x, 330, x, 360, m)
        lab(x, 360, m)
        x += 140
    out.append(f"C {{code_shown.sym}} 300 -300 0 0 {{name=sim only_toplevel=false value=\"{esc(BENCHES[bench]['code'])}\"}}\n")
    return "".join(out)


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    for b in BENCHES:
        with open(os.path.join(OUT, b + ".sch"), "w") as f:
            f.write(sch(b))
        print("wrote", os.path.join(OUT, b + ".sch"))
