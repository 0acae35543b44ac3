import csv
import subprocess
from pathlib import Path

import numpy as np

from . import cells, liberty, tables
from .characterise import CORNER_TEMPS, CORNERS, Condition, corner_conditions, supplies
from .corners import SKEWED_SUPPLIES

COMMAND = "etlow report"


class ReportError(Exception):
    pass


def _commit(root: Path) -> str:
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if run.returncode != 0:
        raise ReportError(f"cannot read the commit of {root}: {run.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "lib", "etlow", "netlists"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return run.stdout.strip() + (", with uncommitted changes" if dirty else "")


def read_summary(path: Path) -> list[dict]:
    if not path.is_file():
        raise ReportError(f"{path} is missing; run etlow lib first")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise ReportError(f"{path} holds no row")
    for row in rows:
        try:
            float(row["error_pct"]), float(row["ratio"])
        except (KeyError, ValueError):
            raise ReportError(f"{path}: garbled row {row}") from None
    return rows


def twin_distance(own_path: Path, twin_path: Path) -> dict:
    """Median relative distance of each cell's tables from its twin's, at our grid points inside both ranges."""
    own, twins = liberty.default_tables(own_path), liberty.default_tables(twin_path)
    distances = {}
    for (cell, pin, sense, table_name), (xs, ys, values) in own.items():
        twin = cells.CELLS[cell].twin
        key = (twin, pin, sense, table_name)
        if key not in twins:
            raise ReportError(f"{twin_path} has no {table_name} of {twin} from {pin} ({sense})")
        twin_xs, twin_ys, twin_values = twins[key]
        for i, x in enumerate(xs):
            for j, y in enumerate(ys):
                if twin_xs[0] <= x <= twin_xs[-1] and twin_ys[0] <= y <= twin_ys[-1]:
                    reference = tables.bilinear(twin_xs, twin_ys, twin_values, x, y)
                    distances.setdefault(cell, []).append(abs(values[i, j] - reference) / abs(reference))
    return {cell: 100 * float(np.median(found)) for cell, found in distances.items()}


def left_out(library: Path) -> set:
    """Cells that the summary beside a library lists as left out of it."""
    return {row["cell"] for row in read_summary(library.with_suffix(".csv")) if row["written"] != "1"}


def temperature_split(cold_path: Path, hot_path: Path, corner: str, skipped: dict | None = None) -> dict:
    """Per default delay table, how many points of the shared index range are worse at the cold end.

    Worse is slower in the slow libraries and faster in the fast ones. The points are the cold library's
    own grid points that lie inside the hot library's range. skipped ({library path: cells left out}) names
    cells that one library of the pair leaves out: their tables are given as None, not compared. Any other
    table that one library lacks fails.
    """
    worse = np.greater if corner == "slow" else np.less
    skipped = skipped or {}
    cold, hot = liberty.default_tables(cold_path), liberty.default_tables(hot_path)
    found = {}
    for key in hot:
        if key[3] in ("cell_rise", "cell_fall") and key not in cold:
            if key[0] not in skipped.get(cold_path, ()):
                raise ReportError(f"{cold_path} has no {key[3]} of {key[0]} from {key[1]} ({key[2]})")
            found[key] = None
    for key, (xs, ys, values) in cold.items():
        if key[3] not in ("cell_rise", "cell_fall"):
            continue
        if key not in hot:
            if key[0] not in skipped.get(hot_path, ()):
                raise ReportError(f"{hot_path} has no {key[3]} of {key[0]} from {key[1]} ({key[2]})")
            found[key] = None
            continue
        hot_xs, hot_ys, hot_values = hot[key]
        count = total = 0
        for i, x in enumerate(xs):
            for j, y in enumerate(ys):
                if hot_xs[0] <= x <= hot_xs[-1] and hot_ys[0] <= y <= hot_ys[-1]:
                    total += 1
                    count += bool(worse(values[i, j], tables.bilinear(hot_xs, hot_ys, hot_values, x, y)))
        if total == 0:
            raise ReportError(f"{key[3]} of {key[0]} from {key[1]}: the index ranges of {cold_path.name} "
                              f"and {hot_path.name} do not overlap")
        found[key] = (count, total)
    return found


def split_label(count: int, total: int) -> str:
    cold, hot = (f"{temp:g} C" for temp in CORNER_TEMPS)
    if count == total:
        return cold
    if count == 0:
        return hot
    return f"{cold} at {count} of {total} points, else {hot}"


def temperature_lines(root: Path, points: dict) -> list[str]:
    lines = ["## Temperature of the slow, fast and skewed libraries", "",
             "No single temperature is slowest for every arc, so each slow, fast and skewed library is written at "
             "both ends of the range. The table gives, per default delay table, the temperature at which the arc is "
             "slower (slow libraries, and sf and fs at the slow voltage) or faster (fast libraries, and sf and fs "
             "at the fast voltage), over the grid points of the -40 C library that "
             "lie inside the index of the 125 C one, with the 125 C table interpolated bilinearly. Arcs whose "
             "worst temperature differs from that of most arcs of the same library pair are named below it.", ""]
    for name, vdd in points.items():
        pairs = [(corner, corner_conditions(corner, vdd), corner) for corner in CORNERS]
        if name in SKEWED_SUPPLIES:
            # sf and fs at the slow voltage stand in the slow set, and at the fast voltage in the fast set
            skewed = corner_conditions("skewed", vdd)
            pairs += [("slow" if skewed[k].vdd < vdd else "fast", skewed[k:k + 2], "skewed") for k in range(0, len(skewed), 2)]
        for corner, (cold_condition, hot_condition), option in pairs:
            cold, hot = (root / "lib" / f"etlow_{condition.name}.lib" for condition in (cold_condition, hot_condition))
            if not cold.is_file() or not hot.is_file():
                raise ReportError(f"{cold} or {hot} is missing; run etlow lib --supply {name} --corner {option}")
            skipped = {path: left_out(path) for path in (cold, hot)}
            split = temperature_split(cold, hot, corner, skipped)
            labels = {key: split_label(*counts) for key, counts in split.items() if counts is not None}
            absent = sorted({(key[0], path.stem) for key, counts in split.items() if counts is None
                             for path in (cold, hot) if key[0] in skipped[path]})
            common = max(set(labels.values()), key=list(labels.values()).count)
            lines += [f"### `{name}`, {corner}: {cold.stem} against {hot.stem}", "",
                      "| Cell | Input | Sense | Table | " + ("Slower" if corner == "slow" else "Faster") + " at |",
                      "|---|---|---|---|---|"]
            for (cell, pin, sense, table_name), label in labels.items():
                lines.append(f"| `{cell}` | {pin} | {sense} | {table_name} | {label} |")
            senses = {}
            for cell, pin, sense, _ in labels:
                senses.setdefault((cell, pin), set()).add(sense)
            others = [f"`{cell}` {pin}" + (f" {sense}" if len(senses[(cell, pin)]) > 1 else "") + f" {table_name} ({label})"
                      for (cell, pin, sense, table_name), label in labels.items() if label != common]
            lines += ["", f"Most tables: {common}. Others: " + ("; ".join(others) if others else "none") + "."]
            if absent:
                lines += ["", "Not compared, because the cell is left out of one library of the pair (each stands on "
                          "the pending list): " + "; ".join(f"`{cell}` ({stem})" for cell, stem in absent) + "."]
            lines.append("")
    return lines


def write(root=".") -> Path:
    root = Path(root)
    points = supplies()
    libraries = {name: root / "lib" / f"etlow_{Condition('tt', 25, vdd).name}" for name, vdd in points.items()}
    lines = [f"<!-- {COMMAND} wrote this report from lib/ (commit {_commit(root)}) -->",
             "# Cell accuracy",
             "",
             "Every table of every arc is compared with fresh ngspice runs at one and two thirds of every interval "
             "of its index in both axes, after refinement. The bound is 5 % or 2 ps, whichever is larger. "
             "The figure below is the worst of the four tables (delay and slew, rise and fall) of each input, "
             "over all its side states.",
             ""]
    if "nom" not in libraries:
        raise ReportError("etlow/supplies.toml has no supply point 'nom'")
    summaries = sorted((path for path in (root / "lib").glob("etlow_*.csv") if not path.name.endswith(".edges.csv")),
                       key=lambda path: (path.stem[6:8] != "tt", path.stem))
    if not summaries:
        raise ReportError(f"{root / 'lib'} holds no etlow_*.csv summary")
    for summary in summaries:
        rows = read_summary(summary)
        lines += [f"## {summary.stem}", "",
                  "| Cell | Input | States | Grid | Worst table | Error | Of its bound | Written |",
                  "|---|---|---|---|---|---|---|---|"]
        worst = {}
        for row in rows:
            key = (row["cell"], row["pin"])
            if key not in worst or float(row["ratio"]) > float(worst[key]["ratio"]):
                worst[key] = row
        for (cell, pin), row in worst.items():
            lines.append(f"| `{cell}` | {pin} | {row['states']} | {row['slews']} x {row['loads']} | {row['figure']} | "
                         f"{float(row['error_pct']):+.2f} % ({float(row['error_ps']):.3g} ps) | "
                         f"{float(row['ratio']):.2f} | {'yes' if row['written'] == '1' else 'no'} |")
        lines.append("")
    twin_library = root / "lib" / f"twins_{Condition('tt', 25, 1.8).name}.lib"
    distance = twin_distance(libraries["nom"].with_suffix(".lib"), twin_library)
    lines += ["## Distance from the twins at 1.8 V", "",
              "Our cells use other devices and sizes than their sky130_fd_sc_hd twins, so this distance is reported "
              "and not gated. It is the median of |ours - twin| / twin over the delay and slew entries of the "
              "groups without `when`, at our grid points inside the twin's range, with the twin's table "
              f"(`{twin_library.name}`, characterised by our own decks) interpolated bilinearly.", "",
              "| Cell | Twin | Median distance |", "|---|---|---|"]
    for cell, value in distance.items():
        lines.append(f"| `{cell}` | `{cells.CELLS[cell].twin}` | {value:.1f} % |")
    lines += [""] + temperature_lines(root, points)
    path = root / "reports" / "cells.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def command(args) -> int:
    print(f"{COMMAND}: wrote {write(args.root)}")
    return 0
