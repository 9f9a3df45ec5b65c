"""Writes cells/staircase_dac.spice: the string, its 36 tap switches and their decoder are regular enough to generate."""

import sys
from pathlib import Path

# 50 ohm unit, 25 mV at 500 uA
W_UNIT, L_UNIT = 20, 1.815
# Half and quarter units are wider pieces; their lengths match the unit's head and body
# resistance at nominal, so the split units add no level error.
L_HALF, L_QUARTER = 1.811, 1.809
def mos(name, d, g, s, b, typ, w, l, nf=1):
    a = 0.29 * w; p = 2 * (w + 0.29)
    t = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}[typ]
    nfs = f" nf={nf}" if nf > 1 else ""
    return f"x{name} {d} {g} {s} {b} {t} w={w:g} l={l:g}{nfs} ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"

out = []
nodes = {0: "vssr", 54: "top"}
def node(i):
    return nodes.get(i, f"u{i}")
w = out.append
w("* Staircase DAC: res_high_po string and tap multiplexer (written by cells/staircase_dac.py)")
w("")
w("* input level shifter, 0/vdda to 0/vddr")
w(".subckt staircase_dac_shift in q qb vb vddr vssr")
w("* The second input device is common-gate from vb, so the shifter needs no vdda")
w("* and draws no static current.")
w(mos("m1", "a", "in", "vssr", "vssr", "n", 4, 0.5))
w(mos("m2", "b", "vb", "in", "vssr", "n", 4, 0.5))
w(mos("m3", "a", "b", "vddr", "vddr", "p", 0.42, 1))
w(mos("m4", "b", "a", "vddr", "vddr", "p", 0.42, 1))
w(mos("m5", "q", "a", "vssr", "vssr", "n", 1, 0.5))
w(mos("m6", "q", "a", "vddr", "vddr", "p", 2, 0.5))
w(mos("m7", "qb", "b", "vssr", "vssr", "n", 1, 0.5))
w(mos("m8", "qb", "b", "vddr", "vddr", "p", 2, 0.5))
w(".ends staircase_dac_shift")
w("")
w(".subckt staircase_dac_nor2 a b y vddr vssr")
w(mos("m1", "m", "a", "vddr", "vddr", "p", 4, 0.5))
w(mos("m2", "y", "b", "m", "vddr", "p", 4, 0.5))
w(mos("m3", "y", "a", "vssr", "vssr", "n", 1, 0.5))
w(mos("m4", "y", "b", "vssr", "vssr", "n", 1, 0.5))
w(".ends staircase_dac_nor2")
w("")
w(".subckt staircase_dac_nor4 a b c d y vddr vssr")
w(mos("m1", "m1", "a", "vddr", "vddr", "p", 6, 0.5))
w(mos("m2", "m2", "b", "m1", "vddr", "p", 6, 0.5))
w(mos("m3", "m3", "c", "m2", "vddr", "p", 6, 0.5))
w(mos("m4", "y", "d", "m3", "vddr", "p", 6, 0.5))
for i, g in enumerate("abcd"):
    w(mos(f"m{5+i}", "y", g, "vssr", "vssr", "n", 1, 0.5))
w(".ends staircase_dac_nor4")
w("")
w(".subckt staircase_dac level0 level1 level2 level3 level4 range az out vref vrefc va top vddr vssr")
w("")
w("* shifter gate bias, about 1.8 V")
w(mos("mb1", "vb", "vssr", "vddr", "vddr", "p", 0.42, 20))
w(mos("mb2", "vb", "vb", "nb", "vssr", "n", 1, 1))
w(mos("mb3", "nb", "nb", "vssr", "vssr", "n", 1, 1))
w("")
w("* control inputs")
names = ["level0", "level1", "level2", "level3", "level4", "range", "az"]
short = ["b0", "b1", "b2", "b3", "b4", "rb", "az"]
for n, s in zip(names, short):
    w(f"xs{s} {n} {s} {s}_n vb vddr vssr staircase_dac_shift")
w("")
w("* column lines, level bits 1 and 0")
for b in range(4):
    l1 = "b1_n" if (b >> 1) & 1 else "b1"
    l0 = "b0_n" if b & 1 else "b0"
    w(f"xc{b} {l1} {l0} col{b} vddr vssr staircase_dac_nor2")
w("")
w("* row lines, level bits 4 to 2 and range")
rows = [0, 1, 2, 3, 4, 7]
for r in "ab":
    rl = "rb" if r == "a" else "rb_n"
    for a in rows:
        lits = ["b4_n" if (a >> 2) & 1 else "b4", "b3_n" if (a >> 1) & 1 else "b3",
                "b2_n" if a & 1 else "b2", rl]
        w(f"xr{r}{a} {' '.join(lits)} row_{r}{a} vddr vssr staircase_dac_nor4")
w("")
w("* tap switches, two in series")
def tap(r, n):
    if n == 31:
        return "u21h" if r == "a" else "u20t"
    return node(20 + (2 if r == "a" else 1) * n)
for r in "ab":
    for a in rows:
        for b in range(4):
            n = 4 * a + b
            if n > 17 and n != 31:
                continue
            w(mos(f"mt{r}{n}", f"bus_{r}{a}", f"col{b}", tap(r, n), "vssr", "n", 4, 0.5))
        w(mos(f"mr{r}{a}", "out", f"row_{r}{a}", f"bus_{r}{a}", "vssr", "n", 8, 0.5))
w("")
w("* VREFC: the VREF tap during auto-zero, half a coarse step below it otherwise")
w("xq0 az rb vc_a vddr vssr staircase_dac_nor2")
w("xq1 az rb_n vc_b vddr vssr staircase_dac_nor2")
w(mos("mq0", "vrefc", "az", "u24", "vssr", "n", 4, 0.5))
w(mos("mq1", "vrefc", "vc_a", "u23", "vssr", "n", 4, 0.5))
w(mos("mq2", "vrefc", "vc_b", "u23h", "vssr", "n", 4, 0.5))
w("")
w("* C.V.f voltage, twelve coarse steps")
w(mos("mv0", "va", "rb_n", "u24", "vssr", "n", 4, 0.5))
w(mos("mv1", "va", "rb", "u12", "vssr", "n", 4, 0.5))
w("")
w("* VREF tap filter, 110 ns")
w("* The multiplexer kicks every tap at each level change, and VREF must stay quiet.")
w("xrf u24 vref vssr sky130_fd_pr__res_high_po_0p35 l=9")
w("xcf vref vssr sky130_fd_pr__cap_mim_m3_1 w=71 l=71")
w("")
w("* top decoupling, so the taps see about half the string at high frequency")
w("xct top vssr sky130_fd_pr__cap_mim_m3_1 w=100 l=100")
w("")
w("* string, 50 ohm units at 500 uA")
w("* Auto-zero taps: three quarters of unit 20 for range B, half of unit 21 for range A.")
w("* VREFC of range B: half of unit 23.")
def unit(name, a, b):
    w(f"xru{name} {a} {b} vssr sky130_fd_pr__res_high_po w={W_UNIT} l={L_UNIT}")
for i in range(54):
    if i == 20:
        q = ["u20", "u20q", "u20h", "u20t", "u21"]
        for k in range(4):
            w(f"xru20{'abcd'[k]} {q[k]} {q[k+1]} vssr sky130_fd_pr__res_high_po w={4*W_UNIT} l={L_QUARTER}")
        continue
    if i in (21, 23):
        for k, (a, b) in enumerate(((node(i), f"u{i}h"), (f"u{i}h", node(i + 1)))):
            w(f"xru{i}{'ab'[k]} {a} {b} vssr sky130_fd_pr__res_high_po w={2*W_UNIT} l={L_HALF}")
        continue
    unit(i, node(i), node(i + 1))
w(".ends staircase_dac")
text = "\n".join(out) + "\n"
if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
    target.write_text(text)
