"""Writes cells/staircase_dac.spice: the string, its two tap buses and their decoders are regular enough to generate."""

import sys
from pathlib import Path

# 12.5 ohm unit, 25 mV at 2 mA
# The taps supply the charge of the buses and the follower input at every step, and a
# 50 ohm string at 500 uA sagged by 1 to 2 mV over a conversion.
W_UNIT, L_UNIT = 80, 1.815
# The reference string is ten times the resistance at 200 uA, so its taps sit at the
# same fractions of the top. Five such strings run in parallel at 1 mA, because VREFC's
# switch kicks the string at the auto-zero release and the kick then dies in about 15 ns
# instead of 70.
W_REFERENCE, REFERENCE_COPIES = 8, 5
# top follower and its replica diode, 2 mA and 1 mA at the same current density
W_FOLLOWER, W_DIODE = 800, 400
# Half and quarter units are wider pieces; their lengths match the unit's head and body
# resistance at nominal, so the split units add no level error.
L_HALF, L_QUARTER = 1.811, 1.809
# bus select delay, about 1 ns from level0 to the select switches
L_DELAY, W_DELAY = 1.5, 4
# bus code delay, about 2.5 ns, so the idle bus moves only once the select is done
L_LATE, W_LATE = 10, 7
# Three times wider select switches settled no faster, because their own diffusion loads
# the buses, and they kicked RAMP_C by up to 1 mV against a step.
W_SELECT = 8
# 8 um tap and 16 um row switches: at 4 and 8 um they were 1.7 of the 2.3 kohm between the
# top tap and the follower input, whose input pair returns charge through them.
W_TAPSW = 8
def mos(name, d, g, s, b, typ, w, l, nf=1):
    a = 0.29 * w; p = 2 * (w + 0.29)
    t = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5", "native": "sky130_fd_pr__nfet_05v0_nvt"}[typ]
    nfs = f" nf={nf}" if nf > 1 else ""
    return f"x{name} {d} {g} {s} {b} {t} w={w:g} l={l:g}{nfs} ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"

def inverter(first, y, a):
    for name, typ, rail, width in ((first, "n", "vssr", 1), (first + 1, "p", "vddr", 2)):
        w(mos(f"m{name}", y, a, rail, rail, typ, width, 0.5))

def pass_gate(name, y, gate, tap):
    w(mos(name, y, gate, tap, "vssr", "n", 4, 0.5))

out = []
def node(i, prefix="u", top="top"):
    return {0: "vssr", 54: top}.get(i, f"{prefix}{i}")
w = out.append
w("* Staircase DAC: res_high_po string and tap multiplexer (written by cells/staircase_dac.py)")
w("")
w("* input level shifter, 0/vdda to 0/vddr")
w(".subckt staircase_dac_shift in q qb vb vddr vssr")
w("* The second input device is common-gate from vb, so the shifter needs no vdda")
w("* and draws no static current.")
w(mos("m1", "a", "in", "vssr", "vssr", "n", 4, 0.5))
w(mos("m2", "b", "vb", "in", "vssr", "n", 4, 0.5))
w("* pull-ups of 1/0.5 for a fast rising edge, still well below the 4 um pull-downs")
w(mos("m3", "a", "b", "vddr", "vddr", "p", 1, 0.5))
w(mos("m4", "b", "a", "vddr", "vddr", "p", 1, 0.5))
inverter(5, "q", "a")
inverter(7, "qb", "b")
w(".ends staircase_dac_shift")
w("")
w(".subckt staircase_dac_delay in q qb vddr vssr length=1 side=1")
w("* Both outputs come from the one RC node, so the delay is the same for either edge. The")
w("* cross-coupled NOR pair lets an output rise only once the other has fallen, so two tap")
w("* switches of a row never short the string.")
inverter(1, "x", "in")
w("xr1 x xd vssr sky130_fd_pr__res_high_po_0p35 l={length}")
w("xc1 xd vssr sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
inverter(3, "y", "xd")
inverter(5, "yb", "y")
for pin, a, b in (("q", "yb", "qb"), ("qb", "y", "q")):
    w(mos(f"m{pin}1", f"{pin}_m", a, "vddr", "vddr", "p", 12, 0.5))
    w(mos(f"m{pin}2", pin, b, f"{pin}_m", "vddr", "p", 12, 0.5))
    w(mos(f"m{pin}3", pin, a, "vssr", "vssr", "n", 3, 0.5))
    w(mos(f"m{pin}4", pin, b, "vssr", "vssr", "n", 3, 0.5))
w(".ends staircase_dac_delay")
w("")
def nor(inputs, width):
    name = f"staircase_dac_nor{len(inputs)}"
    w(f".subckt {name} {' '.join(inputs)} y vddr vssr")
    stack = ["m"] if len(inputs) == 2 else [f"m{i}" for i in range(1, len(inputs))]
    stack = ["vddr"] + stack + ["y"]
    for i, g in enumerate(inputs):
        w(mos(f"m{i + 1}", stack[i + 1], g, stack[i], "vddr", "p", width, 0.5))
    for i, g in enumerate(inputs):
        w(mos(f"m{len(inputs) + i + 1}", "y", g, "vssr", "vssr", "n", 1, 0.5))
    w(f".ends {name}")

nor("ab", 4)
w("")
nor("abcd", 6)
w("")
w(".subckt staircase_dac level0 even1 even2 even3 even4 odd1 odd2 odd3 odd4 range az out vref vrefc va feed rtop top vddr vssr")
w("")
w("* shifter gate bias, about 1.8 V")
w(mos("mb1", "vb", "vssr", "vddr", "vddr", "p", 0.42, 20))
w(mos("mb2", "vb", "vb", "nb", "vssr", "n", 1, 1))
w(mos("mb3", "nb", "nb", "vssr", "vssr", "n", 1, 1))
w("")
w("* control inputs")
names = ["level0"] + [f"{p}{i}" for p in ("even", "odd") for i in range(1, 5)] + ["range", "az"]
short = ["s0"] + [f"{p}{i}" for p in "eo" for i in range(1, 5)] + ["rb", "az"]
for n, s in zip(names, short):
    if s[0] in "eo":
        w(f"xs{s} {n} {s}_s {s}_s_n vb vddr vssr staircase_dac_shift")
        w(f"xd{s} {s}_s {s} {s}_n vddr vssr staircase_dac_delay length={L_LATE:g} side={W_LATE:g}")
    else:
        w(f"xs{s} {n} {s} {s}_n vb vddr vssr staircase_dac_shift")
w("")
w("* Two buses, even and odd levels. The sequencer moves a bus's code only while the other")
w("* bus drives the follower, so the tap multiplexer never switches the bus in use.")
rows = {"e": [0, 1, 2, 3, 4], "o": [0, 1, 2, 3, 4, 7]}
def tap(r, n):
    if n == 31:
        return "u21h" if r == "a" else "u20t"
    return node(20 + (2 if r == "a" else 1) * n)
for p in "eo":
    w("")
    w(f"* {'even' if p == 'e' else 'odd'} bus row lines, code bits 4 to 2 and range")
    for r in "ab":
        rl = "rb" if r == "a" else "rb_n"
        for a in rows[p]:
            lits = [f"{p}4_n" if (a >> 2) & 1 else f"{p}4", f"{p}3_n" if (a >> 1) & 1 else f"{p}3",
                    f"{p}2_n" if a & 1 else f"{p}2", rl]
            w(f"xr{p}{r}{a} {' '.join(lits)} row_{p}{r}{a} vddr vssr staircase_dac_nor4")
    w("")
    w(f"* {'even' if p == 'e' else 'odd'} bus tap switches, each on its own row and column decode")
    w("* Only the chosen tap switch of a bus is on, so the other row nodes float and draw no")
    w("* charge from the string when a code bit moves.")
    parity = 0 if p == "e" else 1
    for r in "ab":
        for a in rows[p]:
            w(f"xi{p}{r}{a} row_{p}{r}{a} row_{p}{r}{a} row_{p}{r}{a}_n vddr vssr staircase_dac_nor2")
            for c in range(2):
                n = 4 * a + 2 * c + parity
                if n > 17 and n != 31:
                    continue
                col_n = f"{p}1_n" if c else f"{p}1"
                w(f"xg{p}{r}{n} row_{p}{r}{a}_n {col_n} tap_{p}{r}{n} vddr vssr staircase_dac_nor2")
                w(mos(f"mt{p}{r}{n}", f"bus_{p}{r}{a}", f"tap_{p}{r}{n}", tap(r, n), "vssr", "n", W_TAPSW, 0.5, 4))
            w(mos(f"mr{p}{r}{a}", f"bus_{p}", f"row_{p}{r}{a}", f"bus_{p}{r}{a}", "vssr", "n", 2 * W_TAPSW, 0.5, 8))
w("")
w("* bus select delay")
w("* The select waits for a fixed RC so that RAMP_C holds still for 1 ns after the level")
w("* change, while the deciding column's S_h opens.")
w(f"xds0 s0 r_n r vddr vssr staircase_dac_delay length={L_DELAY:g} side={W_DELAY:g}")
w("")
w("* select drivers, make before break on the way up")
w("* Each switch turns on through a strong device and off through a weak one, so both buses")
w("* drive the follower input for a moment and it only ever moves towards the new level.")
w("* The gated devices sit next to the select lines and the r and r_n devices next to the")
w("* rails, so the edges of r and r_n don't reach the switch gates early.")
w(mos("mno1", "sel_o", "r", "vssr", "vssr", "n", 0.5, 1))
w(mos("mno2", "sel_o", "r", "vddr", "vddr", "p", 1.5, 0.5))
w(mos("mne1", "sel_e", "r_n", "vssr", "vssr", "n", 0.5, 1))
w(mos("mne2", "sel_e", "down", "sel_e_m", "vddr", "p", 4, 0.5))
w(mos("mne3", "sel_e_m", "r_n", "vddr", "vddr", "p", 4, 0.5))
w("")
w("* break before make on the way down")
w("* Every step down lands on level 0 of the even bus, where a switch that turns on kicks the")
w("* follower input up by 5 to 10 mV before it conducts. For these steps the odd switch is cut")
w("* off first, and the even one turns on once sel_o is below about 1 V.")
w("xdown e1 e2 e3 e4 down vddr vssr staircase_dac_nor4")
w(mos("mno3", "sel_o", "down", "sel_o_m", "vssr", "n", 1, 0.5))
w(mos("mno4", "sel_o_m", "r", "vssr", "vssr", "n", 1, 0.5))
w("* low threshold: long, narrow pull-down")
w(mos("mk1", "odd_off", "sel_o", "vssr", "vssr", "n", 0.42, 2))
w(mos("mk2", "odd_off", "sel_o", "vddr", "vddr", "p", 1, 0.5))
w(mos("mk3", "odd_off_n", "odd_off", "vssr", "vssr", "n", 2, 0.5))
w(mos("mk4", "odd_off_n", "odd_off", "vddr", "vddr", "p", 4, 0.5))
w(mos("mne4", "sel_e", "odd_off_n", "sel_e_wait", "vddr", "p", 3, 0.5))
w(mos("mne5", "sel_e_wait", "r_n", "vddr", "vddr", "p", 3, 0.5))
w("")
w("* bus select switches")
w("* NMOS only: a PMOS half has tens of kohm at the top level, and its gate edge kicked the")
w("* follower input against the step by up to 6 mV above 1 V.")
for p in "eo":
    w(mos(f"ms{p}1", "out", f"sel_{p}", f"bus_{p}", "vssr", "n", W_SELECT, 0.5, 2))
w("")
w("* estimated wire loads")
for i, wire in enumerate(("out", "bus_e", "bus_o"), 1):
    w(f"cw{i} {wire} vssr 20f")
w("")
w("* VREFC: the VREF tap during auto-zero, half a coarse step below it otherwise")
w("xq0 az rb vc_a vddr vssr staircase_dac_nor2")
w("xq1 az rb_n vc_b vddr vssr staircase_dac_nor2")
for i, (gate, tap) in enumerate((("az", "r24"), ("vc_a", "r23"), ("vc_b", "r23h"))):
    pass_gate(f"mq{i}", "vrefc", gate, tap)
w("")
w("* C.V.f voltage, twelve coarse steps")
pass_gate("mv0", "va", "rb_n", "u24")
pass_gate("mv1", "va", "rb", "u12")
w("")
w("* VREF tap filter, 110 ns, against the reference string's thermal noise")
w("xrf r24 vref vssr sky130_fd_pr__res_high_po_0p35 l=9")
w("xcf vref vssr sky130_fd_pr__cap_mim_m3_1 w=71 l=71")
w("")
w("* top follower")
w("* A current-fed top sagged by 0.3 to 2.2 mV over a conversion, because the buses and the")
w("* follower input store the charge that every step takes from the taps. The native follower")
w("* holds the top at about 50 ohm, and without tap capacitors nothing on the string keeps a")
w("* disturbance beyond a nanosecond. The replica diode carries the reference string's current,")
w("* so the top follows the reference top and the full scale still follows res_high_po.")
w(mos("nd", "feed", "feed", "rtop", "vssr", "native", W_DIODE, 1, W_DIODE // 10))
w(mos("nf", "vddr", "feed", "top", "vssr", "native", W_FOLLOWER, 1, W_FOLLOWER // 10))
w("* The pass device's gate capacitance carries every kick on the top into the replica,")
w("* whose own string takes about 15 ns to recover, so its gate is held by a capacitor.")
w("* 10 pF, because it charges through the reference string at power-up.")
w("xcg feed vssr sky130_fd_pr__cap_mim_m3_1 w=71 l=71")
w("* top decoupling, for the edges faster than the follower")
w("xct top vssr sky130_fd_pr__cap_mim_m3_1 w=100 l=100")
w("")

def string(prefix, top, width, quarters=(), halves=(), copies=1):
    for i in range(54):
        a, b = node(i, prefix, top), node(i + 1, prefix, top)
        if i in quarters:
            q = [a, f"{prefix}{i}q", f"{prefix}{i}h", f"{prefix}{i}t", b]
            pieces = [(f"{i}{'abcd'[k]}", q[k], q[k + 1], 4 * width, L_QUARTER) for k in range(4)]
        elif i in halves:
            h = f"{prefix}{i}h"
            pieces = [(f"{i}a", a, h, 2 * width, L_HALF), (f"{i}b", h, b, 2 * width, L_HALF)]
        else:
            pieces = [(f"{i}", a, b, width, L_UNIT)]
        for name, c, d, wide, long in pieces:
            for copy in range(copies):
                suffix = f"_{copy}" if copies > 1 else ""
                w(f"xr{prefix}{name}{suffix} {c} {d} vssr sky130_fd_pr__res_high_po w={wide} l={long}")

w("* string, 12.5 ohm units at 2 mA")
w("* Auto-zero taps: three quarters of unit 20 for range B, half of unit 21 for range A.")
string("u", "top", W_UNIT, quarters=(20,), halves=(21,))
w("")
w("* reference string for VREF and VREFC, five parallel 125 ohm units at 1 mA")
w("* Nothing switches on it during a conversion. VREFC of range B: half of unit 23.")
string("r", "rtop", W_REFERENCE, halves=(23,), copies=REFERENCE_COPIES)
w(".ends staircase_dac")
text = "\n".join(out) + "\n"
if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
    target.write_text(text)
