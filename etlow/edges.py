import csv
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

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


def library_drives(library) -> dict:
    """(cell, pin) -> Drive of every input whose edge was measured for a library of our cells, those of a
    cell left out of it too. The inputs come from the edge rows written beside the library. A written input
    takes the waveforms that it names, and one of a left-out cell those named after it (CELL_PIN_rise and
    CELL_PIN_fall), which the library holds whether the cell is written or not."""
    from . import liberty
    library = Path(library)
    written = liberty.driver_waveforms(library)
    if not written:
        raise EdgeError(f"{library} names no measured input edge, while every library of our cells drives its "
                        "inputs with one")
    rows_path = library.with_suffix(".edges.csv")
    pins = {row["pin"] for row in tables.read_csv(rows_path, FIELDS, ["slew_ps", "load_ff", "measured_ps"], EdgeError)}
    named = liberty.named_waveforms(library)
    found = {}
    for pin in sorted(pins):
        cell, _, name = pin.partition("/")
        if (cell, name) in written:
            found[(cell, name)] = written[(cell, name)]
            continue
        try:
            found[(cell, name)] = liberty.waveform_drive(named, [f"{cell}_{name}_rise", f"{cell}_{name}_fall"],
                                                         f"{rows_path}: {pin}")
        except liberty.LibertyError as error:
            raise EdgeError(str(error)) from None
    absent = sorted(set(written) - set(found))
    if absent:
        raise EdgeError(f"{rows_path} holds no row of {'/'.join(absent[0])}, which {library.name} writes")
    read_rows(rows_path, found)
    return found
