#!/usr/bin/env python3
"""One-shot generator of xschem/sample_branch.sch (kept for reference; the .sch is the source)."""

hdr = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
out = [hdr]
out.append("T {sample_branch: fully differential sampling branch (nMOS 5V switch + half-size dummies, MiM hold cap)} 0 -420 0 0 0.4 0.4 {}\n")
def lab(x, y, name, rot=0, flip=0):
    out.append(f"C {{lab_pin.sym}} {x} {y} {rot} {flip} {{name=p{lab.n} sig_type=std_logic lab={name}}}\n"); lab.n += 1
lab.n = 1
def wire(x1,y1,x2,y2,name):
    out.append(f"N {x1} {y1} {x2} {y2} {{lab={name}}}\n")
def nfet(name, x, y, d, g, s, b, W):
    props = (f"name={name}\nW={W}\nL=0.5\nnf=1\nmult=1\n"
             "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=nfet_g5v0d10v5\nspiceprefix=X")
    out.append(f"C {{sky130_fd_pr/nfet_g5v0d10v5.sym}} {x} {y} 0 0 {{{props}}}\n")
    for (dx,dy,ox,oy,n) in [(20,-30,20,-60,d),(-20,0,-60,0,g),(20,30,20,60,s),(20,0,60,0,b)]:
        wire(x+dx,y+dy,x+ox,y+oy,n); lab(x+ox,y+oy,n, 0, 1 if ox>dx else 0)
def cap(name, x, y, top, bot, mf):
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W=11 L=11 MF={mf} spiceprefix=X}}\n")
    wire(x,y-30,x,y-60,top); lab(x,y-60,top)
    wire(x,y+30,x,y+60,bot); lab(x,y+60,bot)
# pins
pins = [("ipin","inp"),("ipin","inn"),("opin","outp"),("opin","outn"),("ipin","phi"),("ipin","phib"),("iopin","vss")]
for i,(t,n) in enumerate(pins):
    out.append(f"C {{{t}.sym}} -400 {-300+40*i} 0 0 {{name=p{100+i} lab={n}}}\n")
nfet("M1", 0, -200, "inp", "phi", "outp", "vss", 2)
nfet("M2", 200, -200, "inp", "phib", "inp", "vss", 1)
nfet("M3", 400, -200, "outp", "phib", "outp", "vss", 1)
nfet("M4", 0, 100, "inn", "phi", "outn", "vss", 2)
nfet("M5", 200, 100, "inn", "phib", "inn", "vss", 1)
nfet("M6", 400, 100, "outn", "phib", "outn", "vss", 1)
for i in range(4):
    cap(f"C{1+i}", 600+120*i, -200, "outp", "vss", 1)
    cap(f"C{5+i}", 600+120*i, 100, "outn", "vss", 1)
cap("C9", 1100, -50, "vss", "vss", 16)
out.append("T {Cs per side = 4 MiM units 11x11 um (994.6 fF design), one instance per unit as in the layout (independent mismatch draws); C9 = 16 dummy MiM units tied to vss (m=16)} 0 300 0 0 0.3 0.3 {}\n")
open(__import__("os").path.join(__import__("os").path.dirname(__import__("os").path.abspath(__file__)), "..", "xschem", "sample_branch.sch"),"w").write("".join(out))
