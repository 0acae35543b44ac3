import csv
import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import chain, characterise, edges, liberty, pending, provenance, spice, tables
from .characterise import Condition

GOAL_PCT = 5.0
GOAL_ABS = 2e-12
MEDIAN_GOAL_PCT = 3.0       # of the chained errors of one driver kind
MATCH_PCT = 0.5             # a rerun against the committed figures
MATCH_ABS = 0.5e-12
LOAD_MATCH_ABS = 1e-18      # the edge's lumped load, a thousandth of the smallest input's capacitance
SHAPER = "etlow_inv_1"      # fed by a ramp, it makes the edge into every driver
SHAPER_PLACE = 0.5          # that ramp's slew: log place in the shaper's slew index
BESIDE = "etlow_inv_1"      # the further receivers on a driver
# receiver load (log place in its load index) and the count of further receivers on the driver
LOADS = ((0.3, 0), (0.8, 2))
PERCENTILES = (10, 90)

RAW = ["library", "driver", "receiver", "edge", "beside", "load_ff", "driver_in_ps", "driver_delay_ps", "in_ps",
       "delay_ps", "out_ps", "tail50_ps", "tail90_ps", "tail95_ps"]
SCORED = ["driver_load_ff", "table_driver_delay_ps", "table_in_ps", "alone_delay_ps", "alone_slew_ps",
          "chained_delay_ps", "chained_slew_ps", "alone_delay_pct", "alone_slew_pct", "chained_delay_pct",
          "chained_slew_pct", "ratio"]
FIELDS = RAW + SCORED
COMPARED = RAW[6:] + SCORED[:7]


class StageError(Exception):
    pass


# CASES

@dataclass(frozen=True)
class Case:
    driver: characterise.Arc       # the driving arc, fed by the shaper
    receiver: characterise.Arc     # the arc under the driver's edge
    edge: str                      # the receiver's output edge
    load: float                    # F on the receiver's output
    beside: int                    # BESIDE inputs on the driver's output besides the receiver

    @property
    def driver_edge(self) -> str:
        return self.receiver.input_edge(self.edge)


@dataclass
class Simulated:
    case: Case
    driver_in: float               # s, 20 to 80 % time at the driver's input
    driver_delay: float
    receiver_in: float             # s, the driver's output slew
    delay: float                   # the receiver's delay and output slew
    out: float
    tail: tuple                    # s, the receiver's input at 50, 90 and 95 % of its swing


def library_arcs(cells=characterise.LIBRARY_CELLS) -> list:
    return [arc for subject in characterise.own_subjects(cells) for arc in characterise.arcs_of(subject)]


def timing_of(found: dict, arc: characterise.Arc) -> dict:
    """The tables of the arc's own side state, or of its only group."""
    key = (arc.subject.name, arc.pin, arc.when if len(_states(arc)) > 1 else "", arc.sense)
    if key not in found:
        raise StageError(f"the library has no timing group of {arc.key}")
    return found[key]


def _states(arc: characterise.Arc) -> list:
    return [other for other in characterise.arcs_of(arc.subject) if other.pin == arc.pin]


def log_place(index, place: float) -> float:
    low, high = float(index[0]), float(index[-1])
    return tables.round_sig(low * (high / low) ** place, tables.INDEX_DIGITS)


def cases(found: dict, capacitance: dict, drivers: list, receivers: list) -> list[Case]:
    """Every driver into every receiver, both edges, at each receiver load. Further receivers beside it
    are left out where they would load the driver past its max_capacitance."""
    made = []
    for driver in drivers:
        for receiver in receivers:
            loads = timing_of(found, receiver)["cell_rise"][1]
            for edge in ("rise", "fall"):
                for place, beside in LOADS:
                    case = Case(driver, receiver, edge, log_place(loads, place), beside)
                    while case.beside and driver_load(case, capacitance) > driver.subject.max_capacitance:
                        case = dataclasses.replace(case, beside=case.beside - 1)
                    if driver_load(case, capacitance) <= driver.subject.max_capacitance:
                        made.append(case)
    return made


def shaper_arc() -> characterise.Arc:
    return characterise.arcs_of(characterise.own_subjects([SHAPER])[0])[0]


def lookup(table, slew: float, load: float, what: str, extend: bool = False) -> float:
    """Bilinear in the table. With extend, a point past the index takes the end interval of each axis on
    linearly, as OpenSTA does."""
    slews, loads, values = table
    if not extend:
        if not (slews[0] <= slew <= slews[-1]):
            raise StageError(f"{what}: input slew {slew * 1e12:.4g} ps lies outside the index "
                             f"{slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps")
        if not (loads[0] <= load <= loads[-1]):
            raise StageError(f"{what}: load {load * 1e15:.4g} fF lies outside the index "
                             f"{loads[0] * 1e15:.4g} to {loads[-1] * 1e15:.4g} fF")
        return tables.bilinear(slews, loads, values, slew, load)
    slews, loads, values = np.asarray(slews, float), np.asarray(loads, float), np.asarray(values, float)
    i = int(np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load, side="right") - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def chain_point(case: Case, found: dict, capacitance: dict, shaper: characterise.Arc) -> chain.ChainPoint:
    shaper_slew = log_place(timing_of(found, shaper)["cell_rise"][0], SHAPER_PLACE)
    driver_in = case.driver.input_edge(case.driver_edge)
    source = shaper.input_edge(driver_in)
    stages = ((shaper, driver_in, capacitance[(case.driver.subject.name, case.driver.pin, driver_in)]),
              (case.driver, case.driver_edge, driver_load(case, capacitance)), (case.receiver, case.edge, case.load))

    # the chain as its tables see it sets the stop time and the step
    slew, delays, slews = shaper_slew, [], []
    for arc, edge, load in stages:
        table_set = timing_of(found, arc)
        delays.append(clamped(table_set[f"cell_{edge}"], slew, load))
        slew = clamped(table_set[f"{edge}_transition"], slew, load)
        slews.append(slew)
    _, end = characterise.ramp(shaper_slew)
    # rounded, so a rebuilt library whose tables moved a little leaves the decks and their cache alone
    stop = tables.round_up(end + 3 * (sum(delays) + sum(slews)), 2)
    resolve = tables.round_down(min(slews), 2)
    beside = characterise.arcs_of(characterise.own_subjects([BESIDE])[0])[0]
    return chain.ChainPoint((shaper, case.driver, case.receiver), (beside,) * case.beside, shaper_slew,
                            (0.0, 0.0, case.load), source, stop, resolve, "pair", tap=2)


def clamped(table, slew: float, load: float) -> float:
    slews, loads, values = table
    return tables.bilinear(slews, loads, values, min(max(slew, slews[0]), slews[-1]),
                           min(max(load, loads[0]), loads[-1]))


def simulate(library: Path, condition: Condition, drivers: list | None = None,
             receivers: list | None = None) -> list[Simulated]:
    """The chains of every case of the library's own cells, with its index, stop times and legal loads."""
    found, capacitance = liberty.timing_tables(library), liberty.pin_capacitances(library)
    own = library_arcs([cell for cell in characterise.LIBRARY_CELLS if any(key[0] == cell for key in found)])
    made = cases(found, capacitance, drivers or own, receivers or own)
    shaper = shaper_arc()
    figures = chain.run([chain_point(case, found, capacitance, shaper) for case in made], condition)
    return [Simulated(case, values["driver_in"], values["driver_delay"], values["in"], values["delay"], values["out"],
                      tuple(values[f"tail{k}"] for k in range(len(chain.TAIL)))) for case, values in zip(made, figures)]


# SCORING

@dataclass
class Scored:
    simulated: Simulated
    driver_load: float             # F, the Liberty capacitance of what the driver drives
    driver_delay: float            # the driver's table at its simulated input slew and that load
    table_in: float                # the driver's output slew table there, which OpenSTA passes on
    alone_delay: float             # the receiver's tables at its simulated input slew
    alone_slew: float
    chained_delay: float           # the receiver's tables at the driver's table slew
    chained_slew: float

    @property
    def simulated_delay(self) -> float:
        return self.simulated.driver_delay + self.simulated.delay

    def error_pct(self, how: str, figure: str) -> float:
        if figure == "delay":
            table = self.driver_delay + (self.alone_delay if how == "alone" else self.chained_delay)
            return error_pct(table, self.simulated_delay)
        return error_pct(self.alone_slew if how == "alone" else self.chained_slew, self.simulated.out)

    @property
    def ratio(self) -> float:
        """The worst of the four errors over the goal: above 1 is a miss."""
        delays = [self.driver_delay + self.alone_delay, self.driver_delay + self.chained_delay]
        return max([tables.miss_ratio(value, self.simulated_delay, GOAL_PCT, GOAL_ABS) for value in delays]
                   + [tables.miss_ratio(value, self.simulated.out, GOAL_PCT, GOAL_ABS)
                      for value in (self.alone_slew, self.chained_slew)])


def error_pct(table: float, simulated: float) -> float:
    return 100 * (table - simulated) / simulated


def driver_load(case: Case, capacitance: dict) -> float:
    edge = case.driver_edge
    try:
        beside = case.beside * capacitance[(BESIDE, "A", edge)] if case.beside else 0.0
        return capacitance[(case.receiver.subject.name, case.receiver.pin, edge)] + beside
    except KeyError as missing:
        raise StageError(f"no {edge} capacitance of {missing.args[0][0]}/{missing.args[0][1]}") from None


def score(simulated: list[Simulated], found: dict, capacitance: dict) -> list[Scored]:
    made = []
    for result in simulated:
        case = result.case
        load = driver_load(case, capacitance)
        driver, receiver = timing_of(found, case.driver), timing_of(found, case.receiver)
        what = f"{case.driver.key} into {case.receiver.key} ({case.edge})"
        # OpenSTA carries a table on past its index: another definition of pin capacitance can load a driver past
        # the max_capacitance that set its cases, and the slew from such a load can pass the receiver's index
        driver_delay = lookup(driver[f"cell_{case.driver_edge}"], result.driver_in, load, what, extend=True)
        table_in = lookup(driver[f"{case.driver_edge}_transition"], result.driver_in, load, what, extend=True)
        made.append(Scored(result, load, driver_delay, table_in,
                           lookup(receiver[f"cell_{case.edge}"], result.receiver_in, case.load, what, extend=True),
                           lookup(receiver[f"{case.edge}_transition"], result.receiver_in, case.load, what, extend=True),
                           lookup(receiver[f"cell_{case.edge}"], table_in, case.load, what, extend=True),
                           lookup(receiver[f"{case.edge}_transition"], table_in, case.load, what, extend=True)))
    return made


def matched_capacitance(simulated: list[Simulated], found: dict) -> dict:
    """(cell, pin, input edge) -> the lumped load at which the driver's delay table gives the delay that
    the driver showed into the receiver alone, as the median over every driver, state and load."""
    found_loads = {}
    for result in simulated:
        case = result.case
        if case.beside:
            continue
        slews, loads, values = timing_of(found, case.driver)[f"cell_{case.driver_edge}"]
        curve = [tables.bilinear(slews, loads, values, min(max(result.driver_in, slews[0]), slews[-1]), load)
                 for load in loads]
        found_loads.setdefault((case.receiver.subject.name, case.receiver.pin, case.driver_edge), []).append(
            inverse(loads, curve, result.driver_delay))
    return {key: float(np.median(values)) for key, values in found_loads.items()}


def inverse(loads, delays, delay: float) -> float:
    """The load of a delay on a rising curve, extended linearly past either end."""
    loads, delays = np.asarray(loads, float), np.asarray(delays, float)
    if np.any(np.diff(delays) <= 0):
        raise StageError("a delay table does not rise with its load")
    k = int(np.clip(np.searchsorted(delays, delay) - 1, 0, len(loads) - 2))
    return float(loads[k] + (delay - delays[k]) * (loads[k + 1] - loads[k]) / (delays[k + 1] - delays[k]))


# ROWS

def rows(scored: list[Scored], library: str) -> list[dict]:
    made = []
    for item in scored:
        result, case = item.simulated, item.simulated.case
        made.append({
            "library": library, "driver": case.driver.key, "receiver": case.receiver.key, "edge": case.edge,
            "beside": str(case.beside), "load_ff": f"{case.load * 1e15:.5g}",
            "driver_in_ps": f"{result.driver_in * 1e12:.6g}", "driver_delay_ps": f"{result.driver_delay * 1e12:.6g}",
            "in_ps": f"{result.receiver_in * 1e12:.6g}", "delay_ps": f"{result.delay * 1e12:.6g}",
            "out_ps": f"{result.out * 1e12:.6g}",
            **{f"tail{round(100 * share)}_ps": f"{time * 1e12:.6g}" for share, time in zip(chain.TAIL, result.tail)},
            "driver_load_ff": f"{item.driver_load * 1e15:.5g}",
            "table_driver_delay_ps": f"{item.driver_delay * 1e12:.6g}", "table_in_ps": f"{item.table_in * 1e12:.6g}",
            "alone_delay_ps": f"{item.alone_delay * 1e12:.6g}", "alone_slew_ps": f"{item.alone_slew * 1e12:.6g}",
            "chained_delay_ps": f"{item.chained_delay * 1e12:.6g}",
            "chained_slew_ps": f"{item.chained_slew * 1e12:.6g}",
            **{f"{how}_{figure}_pct": f"{item.error_pct(how, figure):.3f}"
               for how in ("alone", "chained") for figure in ("delay", "slew")},
            "ratio": f"{item.ratio:.4f}",
        })
    return made


def write_rows(made: list[dict], path: Path):
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(made)


def read_rows(path: Path) -> list[dict]:
    found = tables.read_csv(path, FIELDS, FIELDS[5:], StageError)
    for row in found:
        if row["edge"] not in ("rise", "fall"):
            raise StageError(f"{path}: garbled edge {row['edge']!r}")
    return found


def row_key(row: dict) -> tuple:
    return tuple(row[name] for name in RAW[:6])


def compare_rows(found: list[dict], committed: list[dict]) -> list[str]:
    """Rerun figures against the committed rows of the same libraries, within MATCH_PCT or MATCH_ABS."""
    libraries = {row["library"] for row in found}
    mine = {row_key(row): row for row in found}
    theirs = {row_key(row): row for row in committed if row["library"] in libraries}
    misses = [f"{' '.join(key)}: no committed row" for key in mine if key not in theirs]
    misses += [f"{' '.join(key)}: the committed row was not rerun" for key in theirs if key not in mine]
    for key in mine.keys() & theirs.keys():
        for name in COMPARED:
            new, old = float(mine[key][name]), float(theirs[key][name])
            absolute = LOAD_MATCH_ABS * 1e15 if name.endswith("_ff") else MATCH_ABS * 1e12
            if abs(new - old) > max(MATCH_PCT / 100 * abs(old), absolute):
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


# SUMMARY

def driver_kind(row: dict) -> str:
    cell, pin = row["driver"].split("/")[:2]
    return f"{cell}/{pin}"


@dataclass
class Spread:
    kind: str                      # driver cell/pin, or "all"
    count: int
    median: dict                   # (how, figure) -> %
    low: dict                      # 10th percentile
    high: dict                     # 90th percentile
    over: int                      # cases past the goal


def spreads(made: list[dict]) -> list[Spread]:
    """The chained and alone errors of every driver kind, and of all cases together."""
    groups = {}
    for row in made:
        groups.setdefault(driver_kind(row), []).append(row)
    found = []
    for kind, chosen in sorted(groups.items()) + [("all", made)]:
        median, low, high = {}, {}, {}
        for how in ("alone", "chained"):
            for figure in ("delay", "slew"):
                values = [float(row[f"{how}_{figure}_pct"]) for row in chosen]
                median[(how, figure)] = float(np.median(values))
                low[(how, figure)], high[(how, figure)] = (float(np.percentile(values, p)) for p in PERCENTILES)
        found.append(Spread(kind, len(chosen), median, low, high, sum(float(row["ratio"]) > 1 for row in chosen)))
    return found


def spread_table(made: list[dict]) -> list[str]:
    """The spreads of every driver kind of every library of the rows, as a Markdown table."""
    lines = ["| Library | Driver | Stages | Chained delay | Chained slew | Alone delay | Alone slew | Past goal |",
             "|---|---|---|---|---|---|---|---|"]
    for library in dict.fromkeys(row["library"] for row in made):
        for spread in spreads([row for row in made if row["library"] == library]):
            cells = [f"{spread.median[key]:+.2f} ({spread.low[key]:+.1f} to {spread.high[key]:+.1f}) %"
                     for key in (("chained", "delay"), ("chained", "slew"), ("alone", "delay"), ("alone", "slew"))]
            lines.append(f"| `{library.removeprefix('etlow_')}` | {spread.kind} | {spread.count} | "
                         + " | ".join(cells) + f" | {spread.over} |")
    return lines


def summary(made: list[dict], command_line: str, rows_path: str) -> str:
    lines = [f"<!-- {command_line} wrote this report ({provenance.commit_label()}, ngspice-{spice.ngspice_version()}) "
             "-->", "", "# Stage check", "",
             f"Every driving arc of each library, fed by `{SHAPER}`, into every receiving arc, simulated whole. A "
             "stage is the driver and its receiver, from the driver's input to the receiver's output. It is scored "
             "alone, with both tables at their simulated input slews and the driver at the Liberty capacitance of "
             "what it drives, and chained, with the receiver's tables at the slew that the driver's table gives. "
             "An error is the table's value less the simulation, over the simulation. The goal is "
             f"{GOAL_PCT:g} % or {GOAL_ABS * 1e12:g} ps for every stage, and a median chained error within "
             f"±{MEDIAN_GOAL_PCT:g} % for every driver kind; what misses stands on the pending list under "
             f"`stage:`. Median, 10th and 90th percentile of each driver kind; the stages of the first library "
             f"are in `{rows_path}`.", ""]
    return "\n".join(lines + spread_table(made)) + "\n"


def pending_key(library: str, what: str) -> str:
    return f"stage:{library.removeprefix('etlow_')}:{what}"


def pending_rows(made: list[dict], where: str = "reports/stage.csv") -> list[str]:
    """A row for each driving arc under which a stage misses the goal, naming its worst stage, and for each
    driver kind whose median chained error lies outside MEDIAN_GOAL_PCT."""
    worst, counts = {}, {}
    for row in made:
        ratio = float(row["ratio"])
        key = (row["library"], row["driver"])
        if ratio > 1:
            counts[key] = counts.get(key, 0) + 1
            if ratio > worst.get(key, (0, None))[0]:
                worst[key] = (ratio, row)
    totals = {}
    for row in made:
        totals[(row["library"], row["driver"])] = totals.get((row["library"], row["driver"]), 0) + 1
    lines = []
    for (library, driver), (ratio, row) in sorted(worst.items()):
        lines.append(f"{pending_key(library, driver)}  {counts[(library, driver)]} of the "
                     f"{totals[(library, driver)]} stages that {driver} drives miss the goal of {GOAL_PCT:g} % or "
                     f"{GOAL_ABS * 1e12:g} ps. The worst is {row['receiver']} ({row['edge']}) with {row['beside']} more "
                     f"receivers and {row['load_ff']} fF on the output: chained delay "
                     f"{float(row['chained_delay_pct']):+.1f} %, output slew {float(row['chained_slew_pct']):+.1f} %, "
                     f"alone {float(row['alone_delay_pct']):+.1f} % and {float(row['alone_slew_pct']):+.1f} %, "
                     f"in {where}.")
    for library in dict.fromkeys(row["library"] for row in made):
        for spread in spreads([row for row in made if row["library"] == library]):
            if spread.kind == "all":
                continue
            delay, slew = spread.median[("chained", "delay")], spread.median[("chained", "slew")]
            if abs(delay) > MEDIAN_GOAL_PCT or abs(slew) > MEDIAN_GOAL_PCT:
                lines.append(f"{pending_key(library, f'median:{spread.kind}')}  the median chained error of the "
                             f"{spread.count} stages driven by {spread.kind} is {delay:+.2f} % in delay and "
                             f"{slew:+.2f} % in output slew (goal ±{MEDIAN_GOAL_PCT:g} %), in {where}.")
    return lines


def pending_misses(made: list[dict], keys: set) -> list[str]:
    """Goal misses that the pending list lacks, and stage rows of the libraries run here under which
    nothing misses now."""
    missing = {line.split()[0] for line in pending_rows(made)}
    corners = {pending_key(row["library"], "") for row in made}
    found = [f"{key} misses the goal and is not on the pending list" for key in sorted(missing - keys)]
    found += [f"{key} stands on the pending list, but nothing misses under it now" for key in sorted(keys - missing)
              if key.startswith(tuple(corners))]
    return found


# COMMAND

def condition_of(library: Path) -> Condition:
    """The condition of a library of our cells, from its name, such as etlow_ss_n40C_0v72."""
    try:
        process, temp, vdd = Path(library).stem.removeprefix("etlow_").split("_")
        condition = Condition(process, -float(temp[1:-1]) if temp.startswith("n") else float(temp[:-1]),
                              float(vdd.replace("v", ".")))
    except ValueError:
        raise StageError(f"{library} is not named as a library of our cells, etlow_CORNER.lib") from None
    if f"etlow_{condition.name}" != Path(library).stem:
        raise StageError(f"{library} is not named as a library of our cells, etlow_CORNER.lib")
    return condition


def check_library(library: Path) -> dict:
    """The library's driver waveforms, refused where it has none or its edge rows do not match them."""
    if not library.is_file():
        raise StageError(f"{library} is missing")
    # a rebuilt library that lost its edges would be judged against a ramp, and pass against nothing
    drives = liberty.driver_waveforms(library)
    if not drives:
        raise StageError(f"{library} names no measured input edge, while every library of our cells drives its "
                         "inputs with one")
    edges.read_rows(library.with_suffix(".edges.csv"), drives)
    return drives


def command(args) -> int:
    made = []
    for library in map(Path, args.library):
        condition = condition_of(library)
        check_library(library)
        found = liberty.timing_tables(library)
        rows_of = rows(score(simulate(library, condition), found, liberty.pin_capacitances(library)), library.stem)
        for spread in spreads(rows_of):
            print(f"{condition.name} stages driven by {spread.kind}: {spread.count}, median chained delay "
                  f"{spread.median[('chained', 'delay')]:+.2f} %, slew {spread.median[('chained', 'slew')]:+.2f} %, "
                  f"alone {spread.median[('alone', 'delay')]:+.2f} % and {spread.median[('alone', 'slew')]:+.2f} %, "
                  f"{spread.over} past {GOAL_PCT:g} % or {GOAL_ABS * 1e12:g} ps")
        made += rows_of
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # the rows of the first library alone are kept, because CI compares them and the rest is bulk
    write_rows([row for row in made if row["library"] == made[0]["library"]] if args.summary else made, out)
    where = str(out)
    if args.summary:
        command_line = "etlow stage " + " ".join(sys.argv[2:]) if sys.argv[1:2] == ["stage"] else "etlow stage"
        Path(args.summary).write_text(summary(made, command_line, str(out)))
        where = args.summary
    for line in pending_rows(made, where):
        print(f"pending row: {line}")
    misses = []
    if args.compare:
        misses += compare_rows(made, read_rows(args.compare))
    if args.pending:
        try:
            listed, _ = pending.read(args.pending)
        except pending.PendingError as error:
            raise StageError(str(error)) from None
        misses += pending_misses(made, {row.key for row in listed})
    for miss in misses:
        print(f"etlow stage: {miss}", file=sys.stderr)
    return 1 if misses else 0


def edges_command(args) -> int:
    """A rebuilt library's edge rows against the committed ones."""
    library = Path(args.library)
    drives = check_library(library)
    misses = compare_edge_rows(edges.read_rows(library.with_suffix(".edges.csv"), drives),
                               edges.read_rows(args.compare, drives))
    for miss in misses:
        print(f"etlow edges: {miss}", file=sys.stderr)
    print(f"etlow edges: {library.with_suffix('.edges.csv')} against {args.compare}, {len(misses)} misses")
    return 1 if misses else 0
