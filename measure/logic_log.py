"""Conversion records that the d_cosim wrapper prints into the ngspice log."""

import dataclasses
import re

FIELDS = ("col", "conv", "start_ns", "ready_ns", "n", "yf", "yc", "flags", "overrange", "reset_miss", "code", "code_f", "code_c")
LINE = re.compile(r"^larquant\s+(.*)$")
PAIR = re.compile(r"(\w+)=(\S+)")


class LogError(ValueError):
    """The log is missing, cut short or garbled."""


@dataclasses.dataclass(frozen=True)
class Conversion:
    col: int
    conv: str
    start_ns: float
    ready_ns: float
    n: int
    yf: int
    yc: int
    flags: int
    overrange: int
    reset_miss: int
    code: int
    code_f: int
    code_c: int

    # Signal records: bit 1 is F valid, bit 0 is C used. Reset records: bit 1 is Y_F found, bit 0 is Y_C found.
    @property
    def f_valid(self):
        return bool(self.flags & 2)

    @property
    def c_used(self):
        return bool(self.flags & 1)

    @property
    def c_found(self):
        return bool(self.flags & 1)

    @property
    def time_us(self):
        return (self.ready_ns - self.start_ns) / 1000.0


def _number(text, name, line):
    try:
        return float(text) if name.endswith("_ns") else int(text)
    except ValueError:
        raise LogError(f"field {name}={text!r} is not a number: {line!r}") from None


def parse_line(line):
    match = LINE.match(line.strip())
    if not match:
        return None
    pairs = dict(PAIR.findall(match[1]))
    missing = [name for name in FIELDS if name not in pairs]
    if missing:
        raise LogError(f"record lacks {', '.join(missing)}: {line.strip()!r}")
    if pairs["conv"] not in ("reset", "signal"):
        raise LogError(f"conv must be reset or signal: {line.strip()!r}")
    values = {name: pairs[name] if name == "conv" else _number(pairs[name], name, line) for name in FIELDS}
    if values["flags"] not in (0, 1, 2, 3):
        raise LogError(f"flags holds two bits: {line.strip()!r}")
    return Conversion(**values)


def read(text):
    """Every record in the log text, in order. Raises LogError when there is none or one is garbled."""
    records = [record for record in map(parse_line, text.splitlines()) if record]
    if not records:
        raise LogError("the log holds no larquant record")
    return records


def rows(records, columns):
    """Group records into rows: a list of {column: (reset, signal)}, in time order.

    A row is complete when every column has a reset and a signal record. A signal without its
    reset, or a row cut short, is an error: the log is then not a whole run."""
    done, pending = [], {}
    for record in records:
        if record.col not in columns:
            raise LogError(f"record of column {record.col}, which the bench does not have")
        slot = pending.setdefault(record.col, {})
        if record.conv == "reset":
            if "reset" in slot:
                raise LogError(f"column {record.col} has two reset records in one row")
            slot["reset"] = record
        else:
            if "reset" not in slot:
                raise LogError(f"column {record.col} has a signal record without its reset")
            slot["signal"] = record
        if all(len(pending.get(col, {})) == 2 for col in columns):
            done.append({col: (pending[col]["reset"], pending[col]["signal"]) for col in columns})
            pending = {}
    if any(pending.values()):
        raise LogError(f"the last row is cut short: columns {sorted(col for col, slot in pending.items() if slot)}")
    if not done:
        raise LogError("the log holds no whole row")
    return done
