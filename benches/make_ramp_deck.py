"""Writes benches/ramp.sp, the ramp generator's bench: one reset conversion into 256 columns, then each level held.

    python3 benches/make_ramp_deck.py                      rewrite benches/ramp.sp
    python3 benches/make_ramp_deck.py FILE [--start NS] [--stop NS] [--save NODE ...]
                                                           a shorter or wider copy for debugging
"""

import argparse
from pathlib import Path

# Conversion start (count 0); the staircase sits at the tap for 80 cycles before it while
# the ramp generator starts. At 300 ns the C.V.f loop had not settled (RAMP_F's span 4 % long);
# at 845 ns the RAMP_C and VREF figures at tt matched those of a 1545 ns start within 0.1 uV
# and the fine ramp's within 5e-3 LSB.
CONVERSION_NS = 845
TAP_LEVEL = 31
TOP_LEVEL = 17
CYCLE = 10
EDGE = 0.1
HELD_CYCLES = 4

CELLS = ["bias", "staircase_dac", "miller_follower", "cvf_reference", "fine_integrator", "ramp_generator"]


def staircase(start):
    """Level changes as (time, level, after a conversion), on falling clock edges."""
    events = [(0, TAP_LEVEL, False), (start - 40, 0, False)]
    events += [(start + CYCLE * level, level, False) for level in range(1, TOP_LEVEL + 1)]
    events += [(start + 800, 0, True), (start + 820, TAP_LEVEL, False)]
    events += [(start + 860 + 4 * CYCLE * level, level, False) for level in range(TOP_LEVEL + 1)]
    return events


def buses(level, after_conversion):
    """The sequencer's bus codes: the idle bus already holds the next level of its parity."""
    if level % 2 == 0:
        return level >> 1, 15 if after_conversion else (level + 1) >> 1
    return 0 if level in (TOP_LEVEL, TAP_LEVEL) else (level + 1) >> 1, level >> 1


def pwl(name, states, resistance):
    """A logic source from (time, bit) pairs, with 0.1 ns edges."""
    value = lambda bit: "{vdd}" if bit else "0"
    points = [f"0 {value(states[0][1])}"]
    for (_, before), (time, bit) in zip(states, states[1:]):
        if bit != before:
            points.append(f"{time:g}n {value(before)} {time + EDGE:g}n {value(bit)}")
    return [f"v{name} {name}_s 0 pwl({' '.join(points)})", f"r{name} {name}_s {name} {resistance}"]


def sources(start):
    events = staircase(start)
    lines = []
    for index in range(5):
        lines += pwl(f"level{index}", [(time, (level >> index) & 1) for time, level, _ in events], 200)
    for bus, side in (("even", 0), ("odd", 1)):
        for index in range(1, 5):
            states = [(time, (buses(level, after)[side] >> (index - 1)) & 1) for time, level, after in events]
            lines += pwl(f"{bus}{index}", states, 200)
    lines += pwl("az", [(0, 1), (start - 60, 0)], 50)
    lines += pwl("sample", [(0, 1), (start - 40, 0), (start + 820, 1)], 50)
    lines += pwl("run", [(0, 0), (start, 1), (start + 780, 0)], 200)
    return lines


def changes(start):
    """Measured level changes: name, time, the level before and after, and the settled level."""
    events = staircase(start)
    rows = [("level0", start - 40, TAP_LEVEL, 0)]
    rows += [(f"level{level}", start + CYCLE * level, level - 1, level) for level in range(1, TOP_LEVEL + 1)]
    rows += [("return", start + 800, TOP_LEVEL, 0), ("tap", start + 820, 0, TAP_LEVEL)]
    held = {level: time + 4 * CYCLE - EDGE for time, level, _ in events[-TOP_LEVEL - 2:]}
    return rows, held


def height(level):
    """Position on the string in coarse steps; the tap sits three quarters of a step above level 0."""
    return 0.75 if level == TAP_LEVEL else level


def level_measures(index, name, time, before, after):
    extreme, dip = ("max", "c_extreme - c_before") if height(after) < height(before) else ("min", "c_before - c_extreme")
    settled = f"{after}"
    lines = [f"* {name}, level {before} to {after} at {time:g} ns",
             f"meas tran c_before find v(ramp_c) at={time:g}n",
             f"meas tran c_hold find v(ramp_c) at={time + 8:g}n",
             f"meas tran r_hold find v(vref) at={time + 8:g}n",
             f"meas tran r_decision find v(vref) at={time + 6:g}n",
             f"meas tran c_extreme {extreme} v(ramp_c) from={time:g}n to={time + CYCLE:g}n",
             f"let dip[{index}] = {dip}",
             f"let hold_error[{index}] = c_hold - c_settled{settled}",
             f"let vref_hold[{index}] = r_hold - r_settled{settled}",
             f"let vref_decision[{index}] = r_decision - r_settled{settled}",
             "let moved = abs(v(ramp_c) - c_before) - 78e-6",
             "let t_start = -1",
             f"meas tran t_start when moved=0 rise=1 from={time:g}n to={time + CYCLE:g}n",
             f"let start[{index}] = t_start - {time:g}e-9",
             f"let away = abs(v(ramp_c) - c_settled{settled}) - 2e-3",
             "let t_arrival = 1",
             f"meas tran t_arrival when away=0 cross=last from={time:g}n to={time + CYCLE - EDGE:g}n",
             f"let arrival[{index}] = t_arrival - {time:g}e-9"]
    figures = [("e_uv", "hold_error", "1e6"), ("d_uv", "dip", "1e6"), ("s_ns", "start", "1e9"),
               ("a_ns", "arrival", "1e9"), ("rh_uv", "vref_hold", "1e6"), ("rd_uv", "vref_decision", "1e6")]
    lines += [f"let {short} = {vector}[{index}] * {scale}" for short, vector, scale in figures]
    labels = ["ramp_c_hold_error", "ramp_c_dip", "ramp_c_start", "ramp_c_arrival", "vref_hold_error", "vref_decision_error"]
    for label, (short, _, _) in zip(labels, figures):
        unit = "ns" if short.endswith("ns") else "uv"
        lines.append(f'echo "{label}_{name}_{unit} = $&{short}"')
    return lines


def control(start):
    rows, held = changes(start)
    lines = [".control", "run", "rusage totiter tranpoints time", "", "* settled levels, from the held levels at the end"]
    for level in list(range(TOP_LEVEL + 1)) + [TAP_LEVEL]:
        for node, prefix in (("ramp_c", "c"), ("vref", "r")):
            lines.append(f"meas tran {prefix}_settled{level} find v({node}) at={held[level]:g}n")

    lines += ["", "* each level change: hold error, excursion against the step, start, arrival, VREF"]
    lines += [f"let {vector} = vector({len(rows)})" for vector in ("hold_error", "dip", "start", "arrival", "vref_hold", "vref_decision")]
    for index, row in enumerate(rows):
        lines += level_measures(index, *row)

    ret, tap = len(rows) - 2, len(rows) - 1
    lines += ["", "* The return to level 0 comes with the release, which moves RAMP_C at once, and no column",
              "* decides on it: it counts for the excursion and the arrival only. VREF counts at the levels",
              "* that columns decide on.",
              f"let start[{ret}] = start[0]", f"let hold_error[{ret}] = 0", f"let vref_hold[{ret}] = 0",
              f"let vref_decision[{ret}] = 0", f"let vref_hold[{tap}] = 0", f"let vref_decision[{tap}] = 0"]
    summary = [("ramp_c_hold_error_max_uv", "vecmax(abs(hold_error)) * 1e6"), ("ramp_c_dip_max_uv", "vecmax(dip) * 1e6"),
               ("ramp_c_start_min_ns", "vecmin(start) * 1e9"), ("ramp_c_arrival_max_ns", "vecmax(arrival) * 1e9"),
               ("vref_hold_error_max_uv", "vecmax(abs(vref_hold)) * 1e6"),
               ("vref_decision_error_max_uv", "vecmax(abs(vref_decision)) * 1e6")]
    lines += [f"let {name} = {value}" for name, value in summary]
    lines += [f'echo "{name} = $&{name}"' for name, _ in summary]

    # fine ramp, read at the rising edges 6 ns after each falling edge
    first = start + 6
    counts = 77
    plate = start + 208.5 + 2 * CYCLE
    lines += ["", "* RAMP_F at the rising edges of counts 0 to 76, against its straight line",
              "* Counts 21 and 22 fall within 2 cycles of the plate switch and are read by the plate figure.",
              f"let fine = vector({counts})"]
    for count in range(counts):
        lines += [f"meas tran f_count find v(ramp_f) at={first + CYCLE * count:g}n", f"let fine[{count}] = f_count"]
    lines += [f"let used = vector({counts}) * 0 + 1", "let used[21] = 0", "let used[22] = 0",
              f"let count = vector({counts})",
              "let points = mean(used)", "let sx = mean(used * count)", "let sy = mean(used * fine)",
              "let sxx = mean(used * count * count)", "let sxy = mean(used * count * fine)",
              "let slope = (points * sxy - sx * sy) / (points * sxx - sx * sx)",
              "let offset = (sy - slope * sx) / points", "let lsb = abs(slope)",
              "let residual = used * (fine - offset - slope * count) / lsb",
              "let ramp_f_linearity_max_lsb = vecmax(abs(residual))",
              f"meas tran f_plate find v(ramp_f) at={plate:g}n",
              f"let plate_count = ({plate:g}e-9 - {first:g}e-9) / 10e-9",
              "let ramp_f_plate_error_lsb = abs(f_plate - offset - slope * plate_count) / lsb",
              "let ramp_f_lsb_uv = lsb * 1e6", "let ramp_f_span_mv = -slope * 64 * 1000",
              f"meas tran r_start find v(vref) at={first:g}n",
              "let ramp_f_start_error_mv = (offset - r_start) * 1000"]
    lines += [f'echo "{name} = $&{name}"' for name in
              ("ramp_f_lsb_uv", "ramp_f_span_mv", "ramp_f_start_error_mv", "ramp_f_linearity_max_lsb", "ramp_f_plate_error_lsb")]

    lines += ["", "* VDDR power over the conversion",
              f"meas tran iddr avg i(vddr) from={start:g}n to={start + 780:g}n",
              f"meas tran vddr_value find v(vddr_s) at={start:g}n",
              "let ramp_power_mw = -iddr * vddr_value * 1000", 'echo "ramp_power_mw = $&ramp_power_mw"',
              ".endc", ".end"]
    return lines


def deck(start=CONVERSION_NS, stop=None, save=()):
    stop = stop or start + 1600
    lines = ["Larquant ramp generator: one reset conversion into 256 columns, then each level held", "",
             "* Written by benches/make_ramp_deck.py; edit the generator, not this deck.", "",
             ".param range_b = 0"]
    lines += [f'.include "cells/{cell}.spice"' for cell in CELLS]
    lines += ['.include "benches/lib/bank.spice"', "",
              "* supplies", "vdda vdda_s 0 {vdd}", "rdda vdda_s vdda 0.1", "vddr vddr_s 0 {vddr}",
              "rddr vddr_s vddr 0.05", "iref vdda iref 10u", "",
              "* 100 MHz clock, low 6 ns from each falling edge at 5 ns + k * 10 ns",
              "vclk clk_s 0 pulse({vdd} 0 5n 0.1n 0.1n 5.9n 10n)", "rclk clk_s clk 50", "",
              "* sequencer outputs: the tap for 80 cycles, level 0 for 4, the conversion from cycle 84,",
              "* then 17 to 0 and 0 to the tap as after a conversion, then each level held for 4 cycles",
              "* The bus codes follow rtl/sequencer.sv: each bus moves to the next level of its parity",
              "* once the other bus has taken over."]
    lines += sources(start)
    lines += ["vrange range_s 0 {range_b*vdd}", "rrange range_s range 50", "",
              "* every plate moves to RAMP_F 2.5 ns after the rising edge of count 20",
              "* The columns are released as the staircase returns to level 0, as in the channel."]
    lines += pwl("hold", [(0, 0), (start + 208.5, 1), (start + 800, 0)], 50)
    lines += ["", "xramp level0 level1 level2 level3 level4 range az sample run clk iref ramp_c ramp_f vref vrefc vx vbn vddr vdda 0",
              "+ even1 even2 even3 even4 odd1 odd2 odd3 odd4 ramp_generator", "",
              "* 256 columns, tracking until the hold",
              "xbank hold az ramp_c ramp_f vref vrefc vx vdda 0 bank columns=256",
              "xvbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=4864",
              "* estimated wire loads of the lines along the row",
              "cw1 ramp_c 0 2p", "cw2 vref 0 2p", "cw3 ramp_f 0 2p", "",
              "* Integration is limited to 0.05 ns because the settling errors read are 78 uV on a 50 mV step.",
              f".tran 0.05n {stop:g}n",
              " ".join([".save v(ramp_c) v(vref) v(ramp_f) v(vddr_s) i(vddr)"] + [f"v({node})" for node in save]), ""]
    lines += control(start)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("target", nargs="?", default=str(Path(__file__).with_name("ramp.sp")))
    parser.add_argument("--start", type=float, default=CONVERSION_NS, help="conversion start, ns")
    parser.add_argument("--stop", type=float, help="end of the run, ns")
    parser.add_argument("--save", nargs="*", default=[], help="more nodes to save")
    options = parser.parse_args()
    Path(options.target).write_text(deck(options.start, options.stop, options.save))
