import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import chain, characterise, edges, liberty, pending, tables
from .characterise import Condition
from .drive import RAMP

GOAL_PCT = 5.0
GOAL_ABS = 2e-12
MATCH_PCT = 0.5             # a rerun against the committed figures
MATCH_ABS = 0.5e-12
LOAD_MATCH_ABS = 1e-18      # the edge's lumped load, a thousandth of the smallest input's capacitance
DRIVER = "etlow_inv_1"
# driver input slew and extra load: log place in the driver's slew index, share of its max_capacitance
DRIVES = ((0.2, 0.0), (0.5, 0.4), (0.85, 0.9))
LOADS = (0.3, 0.8)          # receiver load: log place in its load index
FIELDS = ["library", "driven", "cell", "pin", "when", "edge", "driver_slew_ps", "extra_ff", "load_ff", "in_slew_ps",
          "delay_ps", "slew_ps", "table_delay_ps", "table_slew_ps", "delay_error_pct", "slew_error_pct",
          "delay_ratio", "slew_ratio"]
COMPARED = ["in_slew_ps", "delay_ps", "slew_ps", "table_delay_ps", "table_slew_ps"]


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    arc: characterise.Arc          # the receiver's arc
    edge: str                      # the receiver's output edge
    driver_slew: float             # s, ramp into the driver
    extra: float                   # F, lumped on the driver's output besides the receiver
    load: float                    # F, on the receiver's output


@dataclass
class Result:
    case: Case
    in_slew: float
    delay: float
    slew: float
    table_delay: float
    table_slew: float

    @property
    def delay_ratio(self) -> float:
        return tables.miss_ratio(self.table_delay, self.delay, GOAL_PCT, GOAL_ABS)

    @property
    def slew_ratio(self) -> float:
        return tables.miss_ratio(self.table_slew, self.slew, GOAL_PCT, GOAL_ABS)


def log_place(index, place: float) -> float:
    low, high = float(index[0]), float(index[-1])
    return tables.round_sig(low * (high / low) ** place, tables.INDEX_DIGITS)


def timing_of(found: dict, arc: characterise.Arc) -> dict:
    """The tables of the receiver's side state, or of its only group."""
    key = (arc.subject.name, arc.pin, arc.when if len(_states(arc)) > 1 else "", arc.sense)
    if key not in found:
        raise StageError(f"the library has no timing group of {arc.key}")
    return found[key]


def _states(arc: characterise.Arc) -> list:
    return [other for other in characterise.arcs_of(arc.subject) if other.pin == arc.pin]


def cases(found: dict, cells: list) -> list[Case]:
    driver = driver_arc()
    driver_slews = timing_of(found, driver)["cell_rise"][0]
    made = []
    for subject in characterise.own_subjects(cells):
        for arc in characterise.arcs_of(subject):
            loads = timing_of(found, arc)["cell_rise"][1]
            for edge in ("rise", "fall"):
                for place, share in DRIVES:
                    for load_place in LOADS:
                        made.append(Case(arc, edge, log_place(driver_slews, place),
                                         tables.round_sig(share * driver.subject.max_capacitance, 3),
                                         log_place(loads, load_place)))
    return made


def lookup(table, slew: float, load: float, what: str) -> float:
    slews, loads, values = table
    if not (slews[0] <= slew <= slews[-1]):
        raise StageError(f"{what}: input slew {slew * 1e12:.4g} ps lies outside the index "
                         f"{slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps")
    if not (loads[0] <= load <= loads[-1]):
        raise StageError(f"{what}: load {load * 1e15:.4g} fF lies outside the index "
                         f"{loads[0] * 1e15:.4g} to {loads[-1] * 1e15:.4g} fF")
    return tables.bilinear(slews, loads, values, slew, load)


def driver_arc() -> characterise.Arc:
    return characterise.arcs_of(characterise.own_subjects([DRIVER])[0])[0]


def chain_point(case: Case, found: dict, driver_arc: characterise.Arc) -> chain.ChainPoint:
    in_edge = case.arc.input_edge(case.edge)
    source = in_edge if driver_arc.sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
    first, second = timing_of(found, driver_arc), timing_of(found, case.arc)

    def longest(table_set, edge, load):
        slews, loads, _ = table_set[f"cell_{edge}"]
        slew, load = slews[-1], min(max(load, loads[0]), loads[-1])
        return (tables.bilinear(*table_set[f"cell_{edge}"], slew, load)
                + tables.bilinear(*table_set[f"{edge}_transition"], slew, load))

    def fastest(table_set, edge, load):
        slews, loads, _ = table_set[f"{edge}_transition"]
        return tables.bilinear(*table_set[f"{edge}_transition"], slews[0], min(max(load, loads[0]), loads[-1]))

    _, end = characterise.ramp(case.driver_slew)
    reach = longest(first, in_edge, case.extra) + longest(second, case.edge, case.load)
    resolve = min(fastest(first, in_edge, case.extra), fastest(second, case.edge, case.load))
    return chain.ChainPoint((driver_arc, case.arc), (), case.driver_slew, (case.extra, case.load), source,
                            end + 4 * reach, resolve, "stage")


def driven(library: Path) -> str:
    return "measured" if liberty.driver_waveforms(library) else "ramp"


def run(library: Path, condition: Condition, cells: list = characterise.LIBRARY_CELLS) -> list[Result]:
    found = liberty.timing_tables(library)
    made = cases(found, cells)
    driver = driver_arc()
    figures = chain.run([chain_point(case, found, driver) for case in made], condition)
    results = []
    for case, values in zip(made, figures):
        timing = timing_of(found, case.arc)
        what = f"{case.arc.key} {case.edge}"
        results.append(Result(case, values["in"], values["delay"], values["out"],
                              lookup(timing[f"cell_{case.edge}"], values["in"], case.load, what),
                              lookup(timing[f"{case.edge}_transition"], values["in"], case.load, what)))
    return results


def direct(results: list[Result], condition: Condition, drives: dict) -> list[tuple]:
    """Delay and output slew of each receiver driven alone by its drive, (cell, pin) -> Drive, at the
    input slew and load of the chain: what a library characterised with those drives would hold at that
    point, less its interpolation."""
    points = []
    for result in results:
        case = result.case
        drive = drives.get((case.arc.subject.name, case.arc.pin), RAMP)
        points.append(characterise.Point(case.arc, tables.round_sig(result.in_slew, 6), case.load, case.edge,
                                         8 * (result.in_slew + result.delay + result.slew), resolve=result.slew,
                                         drive=drive))
    values = characterise.run_points(points, condition)
    return [(found["delay"], found["slew"]) for found in values]


# SUMMARY

def error_pct(table: float, simulated: float) -> float:
    return 100 * (table - simulated) / simulated


def rows(results: list[Result], library: str, driven: str) -> list[dict]:
    made = []
    for result in results:
        case = result.case
        made.append({
            "library": library, "driven": driven, "cell": case.arc.subject.name, "pin": case.arc.pin,
            "when": case.arc.when if len(_states(case.arc)) > 1 else "", "edge": case.edge,
            "driver_slew_ps": f"{case.driver_slew * 1e12:.5g}", "extra_ff": f"{case.extra * 1e15:.4g}",
            "load_ff": f"{case.load * 1e15:.5g}", "in_slew_ps": f"{result.in_slew * 1e12:.6g}",
            "delay_ps": f"{result.delay * 1e12:.6g}", "slew_ps": f"{result.slew * 1e12:.6g}",
            "table_delay_ps": f"{result.table_delay * 1e12:.6g}", "table_slew_ps": f"{result.table_slew * 1e12:.6g}",
            "delay_error_pct": f"{error_pct(result.table_delay, result.delay):.3f}",
            "slew_error_pct": f"{error_pct(result.table_slew, result.slew):.3f}",
            "delay_ratio": f"{result.delay_ratio:.4f}", "slew_ratio": f"{result.slew_ratio:.4f}",
        })
    return made


def write_rows(made: list[dict], path: Path):
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(made)


def read_rows(path: Path) -> list[dict]:
    return tables.read_csv(path, FIELDS, FIELDS[6:], StageError)


def row_key(row: dict) -> tuple:
    return tuple(row[name] for name in FIELDS[:9])


def compare_rows(found: list[dict], committed: list[dict]) -> list[str]:
    """Rerun figures against the committed rows of the same libraries, within MATCH_PCT or MATCH_ABS."""
    libraries = {(row["library"], row["driven"]) for row in found}
    mine = {row_key(row): row for row in found}
    theirs = {row_key(row): row for row in committed if (row["library"], row["driven"]) in libraries}
    misses = [f"{' '.join(key)}: no committed row" for key in mine if key not in theirs]
    misses += [f"{' '.join(key)}: the committed row was not rerun" for key in theirs if key not in mine]
    for key in mine.keys() & theirs.keys():
        for name in COMPARED:
            new, old = float(mine[key][name]), float(theirs[key][name])
            if abs(new - old) > max(MATCH_PCT / 100 * abs(old), MATCH_ABS * 1e12):
                misses.append(f"{' '.join(key)}: {name} {new:.6g} against {old:.6g} committed")
    return sorted(misses)


def compare_edge_rows(found: list[dict], committed: list[dict]) -> list[str]:
    """Edge rows of a rebuilt library against the committed ones: the same rows and labels, loads within
    MATCH_PCT or LOAD_MATCH_ABS, and 20 to 80 % times within MATCH_PCT or MATCH_ABS."""
    def label(key):
        return f"edge {key[0]} {key[2]} at {key[1]:g} ps"

    mine = {edges.row_key(row): row for row in found}
    theirs = {edges.row_key(row): row for row in committed}
    misses = [f"{label(key)}: no committed row" for key in mine if key not in theirs]
    misses += [f"{label(key)}: the committed row was not rebuilt" for key in theirs if key not in mine]
    for key in mine.keys() & theirs.keys():
        if mine[key]["reached"] != theirs[key]["reached"]:
            misses.append(f"{label(key)}: reached {mine[key]['reached']} against {theirs[key]['reached']} committed")
        for name, absolute in (("load_ff", LOAD_MATCH_ABS * 1e15), ("measured_ps", MATCH_ABS * 1e12)):
            new, old = float(mine[key][name]), float(theirs[key][name])
            if abs(new - old) > max(MATCH_PCT / 100 * abs(old), absolute):
                misses.append(f"{label(key)}: {name} {new:.6g} against {old:.6g} committed")
    return sorted(misses)


@dataclass
class Summary:
    figure: str
    count: int
    mean_pct: float
    worst_pct: float
    worst: dict
    over: int                       # cases past the goal


def summarise(made: list[dict]) -> list[Summary]:
    found = []
    for figure in ("delay", "slew"):
        errors = [abs(float(row[f"{figure}_error_pct"])) for row in made]
        ratios = [float(row[f"{figure}_ratio"]) for row in made]
        worst = max(range(len(made)), key=lambda k: (errors[k], -k))
        found.append(Summary(figure, len(made), float(np.mean(errors)), errors[worst], made[worst],
                             sum(ratio > 1 for ratio in ratios)))
    return found


def pending_key(row: dict) -> str:
    arc = f"{row['cell']}/{row['pin']}" + (f"/{row['when']}" if row["when"] else "")
    return f"stage:{row['library'].removeprefix('etlow_')}:{arc}/{row['edge']}"


def pending_rows(made: list[dict], where: str = "reports/stage.csv") -> list[str]:
    """One row per receiver arc and output edge whose worst case with the measured edge misses the goal."""
    worst = {}
    for row in made:
        if row["driven"] != "measured":
            continue
        ratio = max(float(row["delay_ratio"]), float(row["slew_ratio"]))
        key = (row["library"], row["cell"], row["pin"], row["when"], row["edge"])
        if ratio > 1 and ratio > worst.get(key, (0, None))[0]:
            worst[key] = (ratio, row)
    lines = []
    for (library, cell, pin, when, edge), (ratio, row) in sorted(worst.items()):
        arc = f"{cell}/{pin}" + (f"/{when}" if when else "")
        lines.append(f"{pending_key(row)}  the second stage of {DRIVER} into {arc} ({edge}) at a driver "
                     f"slew of {row['driver_slew_ps']} ps, {row['extra_ff']} fF beside it and {row['load_ff']} fF on "
                     f"the output: delay {float(row['delay_error_pct']):+.1f} %, output slew "
                     f"{float(row['slew_error_pct']):+.1f} % against the library (goal {GOAL_PCT:g} % or "
                     f"{GOAL_ABS * 1e12:g} ps), in {where}.")
    return lines


def pending_misses(made: list[dict], keys: set) -> list[str]:
    """Goal misses with the measured edge that the pending list lacks, and stage rows of the libraries
    run here under which nothing misses now."""
    missing = {line.split()[0] for line in pending_rows(made)}
    corners = {f"stage:{row['library'].removeprefix('etlow_')}:" for row in made if row["driven"] == "measured"}
    found = [f"{key} misses the goal and is not on the pending list" for key in sorted(missing - keys)]
    found += [f"{key} stands on the pending list, but nothing misses under it now" for key in sorted(keys - missing)
              if key.startswith(tuple(corners))]
    return found


def command(args) -> int:
    points = characterise.supplies()
    if args.supply not in points:
        raise StageError(f"etlow/supplies.toml has no supply point '{args.supply}'")
    condition = Condition("tt", 25, points[args.supply])
    library = Path(args.library or Path("lib") / f"etlow_{condition.name}.lib")
    if not library.is_file():
        raise StageError(f"{library} is missing")
    # a rebuilt library that lost its edges would be judged against a ramp, and pass against nothing
    drives = liberty.driver_waveforms(library)
    if not drives:
        raise StageError(f"{library} names no measured input edge, while every library of our cells drives its "
                         "inputs with one")
    edge_rows = edges.read_rows(library.with_suffix(".edges.csv"), drives)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    made = rows(run(library, condition), f"etlow_{condition.name}", "measured")
    write_rows(made, out)
    for summary in summarise(made):
        print(f"{condition.name} {made[0]['driven']} stage {summary.figure}: {summary.count} cases, mean |error| "
              f"{summary.mean_pct:.2f} %, worst {summary.worst_pct:.2f} % ({summary.worst['cell']}/"
              f"{summary.worst['pin']} {summary.worst['edge']}), {summary.over} past {GOAL_PCT:g} % or "
              f"{GOAL_ABS * 1e12:g} ps")
    for line in pending_rows(made, str(out)):
        print(f"pending row: {line}")
    misses = []
    if args.compare:
        misses += compare_rows(made, read_rows(args.compare))
    if args.compare_edges:
        misses += compare_edge_rows(edge_rows, edges.read_rows(args.compare_edges, drives))
    if args.pending:
        try:
            listed, _ = pending.read(args.pending)
        except pending.PendingError as error:
            raise StageError(str(error)) from None
        misses += pending_misses(made, {row.key for row in listed})
    for miss in misses:
        print(f"etlow stage: {miss}", file=sys.stderr)
    return 1 if misses else 0
