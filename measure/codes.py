"""Output codes from the raw counts of a reset and a signal conversion (per-path CDS)."""

FULL_SCALE = 1023


class CodeError(ValueError):
    """The logic's code disagrees with the one assembled from its own counts."""


def path_code(n, y, path):
    """Code of one conversion on one path: F is 64 N - Y_F, C is 64 N - Y_C + 32."""
    return 64 * n - y + (32 if path == "C" else 0)


def assemble(reset, signal):
    """The CDS code and its flags, from the two records' counts.

    Returns (code, flags, overrange, reset_miss), flags holding f_valid in bit 1 and c_used in bit 0."""
    if signal.overrange:
        return FULL_SCALE, 0, 1, 0
    path = "F" if signal.f_valid else "C" if signal.c_used else None
    if path is None:
        # neither comparator tripped in the window: the logic gives code 0 and no flag
        return 0, 0, 0, 0
    reset_found = reset.f_valid if path == "F" else reset.c_found
    if not reset_found:
        return 0, signal.flags, 0, 1
    y_signal = signal.yf if path == "F" else signal.yc
    y_reset = reset.yf if path == "F" else reset.yc
    code = path_code(signal.n, y_signal, path) - path_code(reset.n, y_reset, path)
    return min(max(code, 0), FULL_SCALE), signal.flags, 0, 0


def checked_code(reset, signal):
    """The logic's code, after checking it and the reset's path codes against the assembled ones."""
    for path, found, told in (("F", reset.f_valid, reset.code_f), ("C", reset.c_found, reset.code_c)):
        if found and told != path_code(reset.n, reset.yf if path == "F" else reset.yc, path):
            raise CodeError(f"column {reset.col}: the reset's {path} code {told} disagrees with its counts")
    code, flags, overrange, reset_miss = assemble(reset, signal)
    told = (signal.code, signal.flags, signal.overrange, signal.reset_miss)
    if told != (code, flags, overrange, reset_miss):
        raise CodeError(f"column {signal.col}: logic gave code {told[0]} flags {told[1]} overrange {told[2]} reset_miss {told[3]}, "
                        f"its counts give {code} {flags} {overrange} {reset_miss}")
    return code
