import csv
from collections import Counter
from dataclasses import dataclass

from . import tables

FIELDS = ["pin", "slew_ps", "edge", "load_ff", "measured_ps", "reached"]


class EdgeError(Exception):
    pass


@dataclass
class Row:
    pin: str                 # the receiving input, as CELL/PIN
    slew: float              # s, the index slew
    edge: str                # the driver's output edge, which is the next cell's input edge
    load: float              # F, lumped on the driver's output
    measured: float          # s, 20 to 80 % time of the chosen run before scaling
    reached: bool            # False where even no lumped load gives a slower edge than the slew


def write_rows(rows: list[Row], path):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(FIELDS)
        for row in rows:
            writer.writerow([row.pin, f"{row.slew * 1e12:.5g}", row.edge, f"{row.load * 1e15:.4g}",
                             f"{row.measured * 1e12:.5g}", int(row.reached)])


def row_key(row: dict) -> tuple:
    return row["pin"], tables.round_sig(float(row["slew_ps"]), 5), row["edge"]


def read_rows(path, drives: dict) -> list[dict]:
    """The edge rows written beside a library, one for each input, slew and edge of its driver waveforms,
    (cell, pin) -> Drive."""
    found = tables.read_csv(path, FIELDS, ["slew_ps", "load_ff", "measured_ps"], EdgeError)
    for row in found:
        if not (float(row["slew_ps"]) > 0 and float(row["load_ff"]) >= 0 and float(row["measured_ps"]) > 0):
            raise EdgeError(f"{path}: a slew, load or time out of range in {row}")
        if row["edge"] not in ("rise", "fall"):
            raise EdgeError(f"{path}: garbled edge {row['edge']!r}")
        if row["reached"] not in ("0", "1"):
            raise EdgeError(f"{path}: garbled reached {row['reached']!r}")
    counts = Counter(row_key(row) for row in found)
    twice = sorted(key for key, count in counts.items() if count > 1)
    if twice:
        raise EdgeError(f"{path} holds the row {_label(twice[0])} twice")
    wanted = {(f"{cell}/{pin}", tables.round_sig(slew * 1e12, 5), edge)
              for (cell, pin), drive in drives.items() for slew in drive.slews for edge in ("rise", "fall")}
    missing, extra = sorted(wanted - set(counts)), sorted(set(counts) - wanted)
    if missing:
        raise EdgeError(f"{path} holds {len(found)} rows for the library's {len(wanted)}, and lacks "
                        f"{_label(missing[0])}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    if extra:
        raise EdgeError(f"{path} holds {_label(extra[0])}, which the library's driver waveforms lack")
    return found


def _label(key: tuple) -> str:
    pin, slew, edge = key
    return f"{pin} {edge} at {slew:g} ps"
