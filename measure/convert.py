"""Figures of a channel bench from its ngspice log: codes, fit, order, conversion time, power, ripple.

Run after a convert deck, in the run's folder (signoff sets SIGNOFF_DIR):

    python3 -m measure.convert --rows quiet,quiet [--columns 8] [--overrange 4]
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from measure import codes, linearity, logic_log, power, ripple, timing

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ROW_KINDS = ("quiet", "dark0", "full0", "1mhz", "1mhz_90", "10mhz", "10mhz_90")


def printed_values(text):
    """name -> last number that the deck printed as 'name = number'. A name printed as failed is absent."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found.pop(match[1].lower(), None)
    return found


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise logic_log.LogError(f"the deck printed no {name}")
    return values[name]


def reset_found(record):
    return record.f_valid and record.c_found


def lost_code(reset, signal):
    """A signal that held a level but has no code: neither path tripped in the window, or the
    reset lost the trip of the path that the signal took."""
    if signal.overrange:
        return False
    return not (signal.f_valid or signal.c_used) or bool(signal.reset_miss)


def figures(text, kinds, columns, overrange=()):
    """Every figure of the bench, from the log's text and the kind of each row in order.

    overrange names the columns whose input lies beyond full scale: they must read 1023 with the
    overrange flag (overrange_ok), and every other figure leaves them out."""
    values = printed_values(text)
    records = logic_log.read(text)
    rows = logic_log.rows(records, columns)
    if len(rows) < len(kinds):
        raise logic_log.LogError(f"the log has {len(rows)} whole rows, the bench asked for {len(kinds)}")
    if unknown := [col for col in overrange if col not in columns]:
        raise logic_log.LogError(f"over-range column {unknown} is not one of the bench's")
    in_range = [col for col in columns if col not in overrange]
    result, by_kind, in_order = {}, {}, []
    for index, kind in enumerate(kinds):
        row = rows[index]
        all_codes = {col: codes.checked_code(*row[col]) for col in columns}
        row_codes = [all_codes[col] for col in in_range]
        inputs = [need(values, f"reset_r{index}_c{col}") - need(values, f"signal_r{index}_c{col}") for col in in_range]
        by_kind.setdefault(kind, []).append((inputs, row_codes, row))
        in_order.append([all_codes[col] for col in columns])
    result["conversion_max_us"] = timing.conversion_max_us([record for row in rows[:len(kinds)] for pair in row.values() for record in pair])

    # over-range columns: full scale and the flag in every row
    if overrange:
        signals = [rows[index][col][1] for index in range(len(kinds)) for col in overrange]
        result["overrange_ok"] = int(all(signal.code == codes.FULL_SCALE and signal.overrange for signal in signals))

    # linearity over the quiet rows together
    # A column whose reset lost a trip has no CDS code at all, so the fit is left unprinted and
    # the row fails for want of a figure; fitted codes that are all 0 would otherwise read 0 LSB.
    quiet = by_kind.get("quiet", [])
    lost_reset = any(not reset_found(row[col][0]) for _, _, row in quiet for col in in_range)
    if quiet:
        result["lost_codes"] = sum(lost_code(*row[col]) for _, _, row in quiet for col in in_range)
    if quiet and not lost_reset:
        inputs = [x for row_inputs, _, _ in quiet for x in row_inputs]
        all_codes = [c for _, row_codes, _ in quiet for c in row_codes]
        result["error_max_lsb"] = linearity.error_max_lsb(inputs, all_codes)
        result["order_errors"] = linearity.order_errors(inputs, all_codes)

    # reset counts, which must stay clear of the guard and the window's end; a reset that lost
    # a trip is counted apart, so that it can't hide behind the others' extremes
    resets = [pair[0] for row in rows[:len(kinds)] for pair in row.values()]
    found = [record for record in resets if reset_found(record)]
    result["reset_misses"] = len(resets) - len(found)
    if found:
        result["reset_yf_min"] = min(record.yf for record in found)
        result["reset_yc_max"] = max(record.yc for record in found)

    # ripple: each frequency against the first quiet row, same inputs
    if any(kind not in ("quiet", "dark0", "full0") for kind in kinds) and not quiet:
        raise logic_log.LogError("ripple rows need a quiet row to compare with")
    for frequency in ("1mhz", "10mhz"):
        shifts = [ripple.shift_max_lsb(quiet[0][1], by_kind[kind][0][1]) for kind in (frequency, f"{frequency}_90") if kind in by_kind]
        if len(shifts) == 2:
            result[f"shift_{frequency}_lsb"] = max(max(shifts), ripple.worst_phase_shift(*shifts))
        elif shifts:
            result[f"shift_{frequency}_lsb"] = shifts[0]

    # crosstalk: the other columns' codes with column 0 dark and at full scale
    if "dark0" in by_kind and "full0" in by_kind:
        others = [position for position, col in enumerate(in_range) if col != 0]
        dark, full = ([by_kind[kind][0][1][position] for position in others] for kind in ("dark0", "full0"))
        result["crosstalk_lsb"] = ripple.shift_max_lsb(dark, full)

    # power over the first row
    if "ivdda0_avg" in values:
        result["column_power_uw"] = power.column_power_uw(need(values, "vdda_avg"), need(values, "ivdda0_avg"),
                                                          need(values, "vpix_avg"), need(values, "iload0_avg"))
    if "ivddr_avg" in values:
        result["ramp_power_mw"] = power.ramp_power_mw(need(values, "vddr_avg"), need(values, "ivddr_avg"))
    if not quiet and "crosstalk_lsb" not in result:
        raise logic_log.LogError("the bench has neither a quiet row nor a dark and a full row")
    result["codes"] = in_order
    return result


def column_list(text):
    return [int(word) for word in text.split(",") if word.strip()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", required=True, help="kind of each row in order: " + ", ".join(ROW_KINDS))
    parser.add_argument("--rows-range-b", help="the rows on range B, where they differ (signoff sets SIGNOFF_RANGE_B)")
    parser.add_argument("--columns", type=int, default=8)
    parser.add_argument("--overrange", type=column_list, default=[], help="columns beyond full scale, with commas")
    parser.add_argument("--overrange-range-b", type=column_list, help="the same on range B, where they differ")
    parser.add_argument("--log", help="the ngspice log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    range_b = float(os.environ.get("SIGNOFF_RANGE_B", "0") or 0)
    kinds = (args.rows_range_b if args.rows_range_b and range_b else args.rows).split(",")
    overrange = args.overrange_range_b if args.overrange_range_b is not None and range_b else args.overrange
    if unknown := [kind for kind in kinds if kind not in ROW_KINDS]:
        parser.error(f"unknown row kind {unknown}")
    if not args.log and not os.environ.get("SIGNOFF_DIR"):
        parser.error("give --log, or run under signoff, which sets SIGNOFF_DIR")
    log = Path(args.log) if args.log else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        result = figures(log.read_text(errors="replace"), kinds, list(range(args.columns)), overrange)
    except (OSError, ValueError) as error:
        # LogError, CodeError and FitError are ValueErrors: the run gave no trustworthy figure
        print(f"measure.convert: {log}: {error}", file=sys.stderr)
        return 1
    for kind, row_codes in zip(kinds, result.pop("codes")):
        print(f"codes ({kind}): " + " ".join(map(str, row_codes)))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
