"""Writes the channel decks (convert16, convert8, crosstalk, late_band, linearity16): the same channel with other inputs and rows.

    python3 benches/make_decks.py          rewrite the decks in benches/
    python3 benches/make_decks.py DIR      write them into DIR
"""

import sys
from pathlib import Path

# The logic is held in reset this long while the ramp generator starts; a whole number of
# 10 ns clock periods, paid by every channel run.
WARM_UP_NS = 100

# Inputs in LSB of the range (range A: 0.8 V / 1024). Coarse boundary of level n: (n - 0.75) * 64.
BOUNDARY = {4: 208, 9: 528, 16: 976}
MV = {0: 1 / 0.78125, 1: 1 / 0.390625}  # LSB per mV on each range

CONVERT16 = [
    [BOUNDARY[4] - 0.5, BOUNDARY[9] - 0.5, BOUNDARY[16] - 0.5, 6, 444.4, 712, 902, 1015],
    [BOUNDARY[4] + 0.5, BOUNDARY[9] + 0.5, BOUNDARY[16] + 0.5, 100.3, 333.3, 640.7, 800.2, BOUNDARY[16] + 6 * MV[0]],
]

# Inputs a few counts below a coarse level, where a decision taken one level late puts the
# fine trip past the window. The bank follows column 0 in every row. Row 0 is the set that lost
# codes at 958.5 and 960.0 LSB before the hold pedestal was flattened and the gain set by Cx,
# with the bank tracking to level 17. Row 1 holds the bank at level 1 with inputs just below
# level 12, and row 2 tracks it to level 17 with inputs just below level 16.
LATE_BAND = [
    [957.0, 958.5, 960.0, 961.5, 963.0, 964.5, 966.0, 967.5],
    [15.4, 700.6, 707.0, 710.0, 712.5, 714.5, 716.5, 718.5],
    [985.0, 964.0, 966.5, 969.0, 971.5, 974.0, 976.5, 979.0],
]

# Sixteen inputs on range A: boundary pairs at levels 1, 4, 9 and 16, inputs in the takeover
# zones of intervals 10, 11, 12 and 16 (576.4, 585.2, 700.7, 960.3 LSB) and both ends. Their fine
# counts spread over the whole window at levels 1 to 17, so the codes show whether the hold's
# k or pedestal depends on the level that H holds; the reset always holds level 1.
LINEARITY16 = [
    [3.0, 207.5, 527.5, 576.4, 800.2, 960.3, 975.5, 1010.6],
    [15.5, 16.5, 208.5, 528.5, 585.2, 700.7, 900.4, 976.5],
]

# No coarse decision comes above the top level's boundary. Range B's over-range input is
# 60 LSB (23 mV) past it, so its code must read 1023 with the overrange flag.
TOP_BOUNDARY = (17 - 0.75) * 64
OVER_RANGE_B = 1100
OVER_RANGE_COLUMN = 4

# Holds at N = 2 with its F trip at count 18.5, so the trip is decided about 1.6 cycles after
# a column at N = 17 and the bank that follows it have moved their plates onto RAMP_F.
TRIP_AFTER_TOP_HOLD = 2 * 64 - 48 - 18.5


def convert8_inputs(range_b):
    above = lambda level, mv: BOUNDARY[level] + mv * MV[range_b]
    inputs = [BOUNDARY[16] - 0.5, BOUNDARY[16] + 0.5, 902, above(9, 3), above(9, 6), above(9, 10), above(16, 3), above(16, 10)]
    if range_b:
        inputs[OVER_RANGE_COLUMN] = OVER_RANGE_B
    return inputs


CELLS = ["column_load", "sampling_network", "hold_stage", "comparator", "hold_control", "column",
         "bias", "staircase_dac", "miller_follower", "cvf_reference", "fine_integrator", "ramp_generator"]

# Ripple rows: name -> (frequency, starting phase in degrees at the row's start)
RIPPLE = {"1mhz": (1e6, 0), "1mhz_90": (1e6, 90), "10mhz": (10e6, 0), "10mhz_90": (10e6, 90)}


def header(title, note):
    assert WARM_UP_NS % 10 == 0, "the warm-up must end on a clock period"
    lines = [title, "", "* Written by benches/make_decks.py; edit the generator, not this deck.", "",
             f".param t_warm={WARM_UP_NS}n", ""]
    lines += [f".include cells/{cell}.spice" for cell in CELLS]
    lines += [".include benches/lib/pixel.spice", ".include benches/lib/bank.spice", ".include benches/lib/channel.spice", ""]
    lines += [".param range_b=0", ".param lsb='range_b ? 0.4/1024 : 0.8/1024'", "", note]
    return lines


def brightest(rows, range_b):
    """The column with the largest input that still converts, over every row on that range."""
    def value(row, col):
        entry = row[col]
        return entry[range_b] if isinstance(entry, tuple) else entry
    top = lambda col: max(value(row, col) for row in rows)
    return max((col for col in range(8) if top(col) < TOP_BOUNDARY), key=top)


def bank(column, dark=None):
    """The lumped bank switches with column; with dark, follow_dark = 1 moves it onto that column."""
    if dark is None:
        return ["", f"* lumped bank of the other 248 columns, switching with column {column}",
                f"xbank hold{column} az ramp_c ramp_f vref vrefc vx vdda 0 bank"]
    return ["", f"* lumped bank of the other 248 columns, switching with column {column}, or with column {dark}",
            "* when follow_dark is 1", ".param follow_dark=0",
            f"bfollow bank_hold 0 V='follow_dark*v(hold{dark}) + (1 - follow_dark)*v(hold{column})'",
            "xbank bank_hold az ramp_c ramp_f vref vrefc vx vdda 0 bank"]


def pixel_sources(rows):
    """rows: per row, per column, the input as a .param name. Gates move at each row's transfer."""
    lines = ["", "* pixel gates: reset level, the signal after each transfer, reset again at the next row"]
    for col in range(8):
        points = ["0 {vgate(col_reset)}"]
        for row, names in enumerate(rows):
            start, back, name = f"t_transfer+{row}*t_row", f"t_pixel_reset+{row}*t_row", names[col]
            points.append(f"{{{start}}} {{vgate(col_reset)}} {{{start}+2n}} {{vgate(col_reset-{name})}}")
            points.append(f"{{{back}}} {{vgate(col_reset-{name})}} {{{back}+2n}} {{vgate(col_reset)}}")
        lines.append(f"vgate{col} gate_src{col} 0 PWL(" + "\n+ ".join(points) + ")")
        lines.append(f"rgate{col} gate_src{col} gate{col} 1k")
    return lines


def ripple_source(kinds):
    """10 mVpp on VDDA during the rows that ask for it, zero elsewhere; the row's own start sets the phase."""
    if not any(kind in RIPPLE for kind in kinds):
        return ["", "vripple vdda_ripple vdda 0"]
    terms = []
    for row, kind in enumerate(kinds):
        if kind in RIPPLE:
            frequency, phase = RIPPLE[kind]
            start, stop = f"(t_run0-260n+{row}*t_row)", f"(t_run0-260n+{row + 1}*t_row)"
            terms.append(f"(time>={start} && time<{stop} ? 5m*sin(2*pi*{frequency:g}*(time-{start})+{phase}*pi/180) : 0)")
    return ["", "* supply ripple, 10 mVpp on VDDA, in the rows named in the post's --rows",
            "bripple vdda_ripple vdda V=" + "\n+ + ".join(terms)]


def measures(rows, shorter, power):
    lines = ["", "* sampled inputs: the column line when S_col opens for the reset and for the signal"]
    if shorter:
        lines.append("* A row past the end of the shorter range B run leaves its measures failed, and no figure uses them.")
    for row in range(rows):
        for col in range(8):
            lines.append(f".meas tran reset_r{row}_c{col} find v(col{col}) when v(sample)={{vdd/2}} fall={2 * row + 1}")
            lines.append(f".meas tran signal_r{row}_c{col} find v(col{col}) when v(sample)={{vdd/2}} fall={2 * row + 2}")
    if power:
        window = "from={t_run0-260n} to={t_run0-260n+t_row}"
        lines += ["", "* supplies over the first row",
                  f".meas tran ivdda0_avg avg i(vmeas_vdda0) {window}",
                  f".meas tran iload0_avg avg i(vmeas_vpix0) {window}",
                  f".meas tran ivddr_neg avg i(vsupply_r) {window}",
                  ".meas tran ivddr_avg param='-ivddr_neg'",
                  f".meas tran vdda_avg avg v(vdda0) {window}",
                  f".meas tran vpix_avg avg v(vpix0) {window}",
                  f".meas tran vddr_avg avg v(vddr) {window}"]
    return lines


def deck(title, note, inputs, kinds, rows_b=None, follow=None, power=False, dark=None):
    """inputs: per row, eight inputs in LSB (or (range A list, range B list) pairs per row).

    The bank follows column follow, or else the brightest column that converts on range A."""
    lines = header(title, note)
    names = []
    for row, values in enumerate(inputs):
        if isinstance(values, tuple):
            lines.append(".param " + " ".join(f"in_r{row}_c{col}='range_b ? {b:.4f}*lsb : {a:.4f}*lsb'"
                                              for col, (a, b) in enumerate(zip(*values))))
        else:
            lines.append(".param " + " ".join(f"in_r{row}_c{col}={value:.4f}*lsb" for col, value in enumerate(values)))
        names.append([f"in_r{row}_c{col}" for col in range(8)])
    entries = [list(zip(*values)) if isinstance(values, tuple) else values for values in inputs]
    column = follow if follow is not None else brightest(entries, 0)
    if rows_b is not None and brightest(entries, 1) != column:
        raise ValueError("the bank must follow the brightest column on both ranges")
    lines += bank(column, dark)
    lines += pixel_sources(names)
    lines += ripple_source(kinds)
    stop = len(kinds) if rows_b is None else f"(range_b ? {rows_b} : {len(kinds)})"
    saved = " ".join(f"v(col{col})" for col in range(8)) + " v(sample)"
    lines += ["", ".save " + saved]
    if power:
        lines.append("+ v(vdda0) v(vddr) v(vpix0) i(vmeas_vdda0) i(vmeas_vpix0) i(vsupply_r)")
    lines += ["* KLU for the 1,900-device circuit; the tolerances are ngspice's analog defaults, with trtol",
              "* restored by the configuration's xtrtol. At trtol 7 a reltol of 3e-3 let the fine trips chatter.",
              ".options klu",
              f".tran 1n {{t_run0-260n+{stop}*t_row}}"]
    lines += measures(len(kinds), rows_b is not None, power)
    return "\n".join(lines + [".end", ""])


def decks():
    convert16 = deck("Larquant convert16: sixteen inputs on range A, two rows of eight columns",
                     "* inputs 0.5 LSB either side of the level 4, 9 and 16 boundaries, 6 mV above level 16,\n"
                     "* the takeover zone of intervals 11 and 14, and near both ends",
                     [[x * 1.0 for x in row] for row in CONVERT16], ["quiet", "quiet"], power=True)
    kinds8 = ["quiet", "1mhz", "10mhz"]
    convert8 = deck("Larquant convert8: eight inputs, a quiet row and rows with 10 mVpp ripple on VDDA",
                    "* the level-16 pair, a takeover input, and 3, 6 and 10 mV above levels 9 and 16\n"
                    "* (6 mV above level 16 is in convert16); on range B column 4 is over range",
                    [(convert8_inputs(0), convert8_inputs(1))] * len(kinds8), kinds8, rows_b=1)
    others = convert8_inputs(0)[1:]
    others[OVER_RANGE_COLUMN - 1] = TRIP_AFTER_TOP_HOLD
    crosstalk = deck("Larquant crosstalk: convert8's inputs with column 0 and the bank dark, then at full scale",
                     "* columns 1 to 7 keep convert8's inputs, except column 4, whose F trip comes just after\n"
                     "* the level-17 hold of column 0 and the bank; column 0 moves",
                     [[0.0] + others, [1015.0] + others], ["dark0", "full0"], follow=0)
    late_band = deck("Larquant late_band: inputs a few counts below levels 16 and 12, three rows of eight columns",
                     "* the bank follows column 0: it tracks to the top in rows 0 and 2 and holds at level 1 in row 1",
                     LATE_BAND, ["quiet"] * len(LATE_BAND), follow=0)
    linearity16 = deck("Larquant linearity16: sixteen inputs on range A at levels 1 to 17, two rows of eight columns",
                       "* boundary pairs at levels 1, 4, 9 and 16, takeover inputs at levels 10 to 16, both ends",
                       LINEARITY16, ["quiet", "quiet"], dark=0)
    return {"linearity16.sp": linearity16, "convert16.sp": convert16, "convert8.sp": convert8, "crosstalk.sp": crosstalk, "late_band.sp": late_band}


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, text in decks().items():
        (folder / name).write_text(text)
