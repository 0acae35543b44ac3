import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, edges, liberty, provenance, search, spice, stage, tables, vth
from .characterise import Condition, slow_guess

COMMAND = "etlow corners"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 25.0, 125.0)
BAND = 0.10                 # supply levels span this fraction either side of the supply point
METHODS = ("factorial", "ofat", "adaptive")
ADAPTIVE_LIMIT = 60         # simulations of one arc and edge
SUMMARY_FIELDS = ["supply", "cell", "arc", "edge", "method", "count", "corner", "value_ps", "hit", "worst_corner",
                  "worst_ps", "ties"]
MATCH_PCT = 1.0             # a rerun summary against the committed one
MATCH_PS = 0.5


class CornerError(Exception):
    pass


# LEVELS

def supply_levels(vdd: float, count: int) -> tuple:
    if count < 2:
        raise CornerError(f"--vdd {count}: the band needs at least its two ends")
    return tuple(round(float(level), 3) for level in np.linspace(vdd * (1 - BAND), vdd * (1 + BAND), count))


def three_points(index) -> tuple:
    """The first, middle and last point of a written index."""
    return (index[0], index[liberty.middle_position(index)], index[-1])


def corner_label(corner: tuple) -> str:
    vdd, temp, process, slew, load = corner
    return f"{process} {temp:g} C {vdd:.3g} V {slew * 1e12:.4g} ps {load * 1e15:.4g} fF"


# FACTORIAL RUN

@dataclass
class Study:
    supply: str
    subject: characterise.Subject
    vdds: tuple
    temps: tuple
    levels: dict                         # pin -> search.Levels
    tables: dict                         # (arc key, edge) -> {corner: delay or None}
    arcs: dict                           # arc key -> Arc
    points: dict = field(default_factory=dict)      # (arc key, edge) -> {corner: Point}
    reruns: dict = field(default_factory=dict)      # (arc key, edge) -> delay of the worst corner run alone
    fine: dict = field(default_factory=dict)        # the same at half the step and reltol=1e-4

    def complete(self, key) -> bool:
        return all(value is not None for value in self.tables[key].values())

    def failures(self, key) -> list:
        return [corner for corner, value in self.tables[key].items() if value is None]


SLOW_PROCESSES = ("ss", "sf", "fs")


def _pilots(arcs, temps, vdds, guess) -> dict:
    conditions = [Condition(process, temp, vdd) for process in PROCESSES for temp in temps for vdd in (vdds[0], vdds[-1])]

    def run(condition):
        return characterise.pilot(arcs, condition, guess if condition.process in SLOW_PROCESSES else None)[0]

    with ThreadPoolExecutor(max_workers=len(conditions)) as pool:
        found = list(pool.map(run, conditions))
    return dict(zip(((c.process, c.temp, c.vdd) for c in conditions), found))


def factorial(subject: characterise.Subject, supply: str, vdd_count: int = 3, temps=TEMPS, root=".") -> Study:
    vdds = supply_levels(characterise.supplies()[supply], vdd_count)
    index = liberty.timing_index(characterise.typical_library(supply, root), subject.name)
    # every corner takes the input edges of the supply's typical library, measured at tt and 25 C, because
    # a driver's edge at a skewed corner can sit behind an edge a hundred times slower
    drives = edges.library_drives(characterise.typical_library(supply, root))
    arcs = characterise.arcs_of(subject)
    levels = {pin: search.Levels(vdds, tuple(temps), PROCESSES, three_points(slews), three_points(loads))
              for pin, (slews, loads) in index.items()}
    pilots = _pilots(arcs, temps, vdds, slow_guess(supply, root))
    for guide in pilots.values():
        guide.drives = drives

    def run(process_temp):
        process, temp = process_temp
        # the lowest supply sets the stop time and the highest the finest step
        slow, fast = pilots[(process, temp, vdds[0])], pilots[(process, temp, vdds[-1])]
        keys, points = [], []
        for arc in arcs:
            for edge in ("rise", "fall"):
                for corner in levels[arc.pin].grid():
                    vdd, corner_temp, corner_process, slew, load = corner
                    if corner_temp != temp or corner_process != process:
                        continue
                    keys.append(((arc.key, edge), corner))
                    points.append(characterise.Point(arc, slew, load, edge, slow.stop(arc, edge, slew, load),
                                                     resolve=fast.output_slew(arc, edge, load), vdd=vdd,
                                                     drive=slow.drive_of(arc)))
        condition = Condition(process, temp, vdds[len(vdds) // 2])
        results = spice.measure_points(points, lambda chunk, tag: characterise.arc_deck(chunk, condition, tag),
                                       per_deck=characterise.PER_DECK, group=lambda point: point.arc.key,
                                       keep_failures=True)
        return [(key, point, None if values is None else values["delay"])
                for key, point, values in zip(keys, points, results)]

    tables = {(arc.key, edge): {} for arc in arcs for edge in ("rise", "fall")}
    study = Study(supply, subject, vdds, tuple(temps), levels, tables, {arc.key: arc for arc in arcs})
    with ThreadPoolExecutor(max_workers=len(PROCESSES) * len(temps)) as pool:
        for found in pool.map(run, [(process, temp) for process in PROCESSES for temp in temps]):
            for (key, corner), point, delay in found:
                tables[key][corner] = delay
                study.points.setdefault(key, {})[corner] = point
    return study


def rerun_worst(study: Study) -> None:
    """The factorial worst of every arc and edge again, alone in its own deck, and once more at half
    the step and reltol=1e-4."""
    jobs = []
    for key, table in study.tables.items():
        if not study.complete(key):
            continue
        corner, _ = search.worst(table)
        jobs += [(key, corner, False), (key, corner, True)]

    def run(job):
        key, corner, fine = job
        point = study.points[key][corner]
        # the deck's own supply is the point's, so nothing but the point sets it
        condition = Condition(corner[2], corner[1], corner[0])
        return spice.measure_points(
            [point], lambda chunk, tag: characterise.arc_deck(chunk, condition, f"alone/{tag}", fine), per_deck=1)[0]["delay"]

    with ThreadPoolExecutor(max_workers=max(len(jobs), 1)) as pool:
        for (key, _, fine), delay in zip(jobs, pool.map(run, jobs)):
            (study.fine if fine else study.reruns)[key] = delay


def rerun_misses(study: Study) -> list[str]:
    misses = []
    for how, found in (("alone", study.reruns), ("at half the step", study.fine)):
        for key, delay in found.items():
            corner, value = search.worst(study.tables[key])
            if abs(delay - value) > search.band(value):
                misses.append(f"{key[0]} {key[1]} at {corner_label(corner)}: {value * 1e12:.4g} ps in the "
                              f"shared deck, {delay * 1e12:.4g} ps {how}")
    return misses


# SEARCHES

@dataclass
class Outcome:
    method: str
    corner: tuple
    value: float
    count: int
    hit: bool
    result: object = None            # the search's own record


def searches(study: Study, methods=METHODS) -> dict:
    """Every method on every complete arc and edge, scored by the factorial table."""
    found = {}
    for key, table in study.tables.items():
        if not study.complete(key):
            continue
        levels = study.levels[study.arcs[key[0]].pin]
        worst_corner, worst_value = search.worst(table)
        outcomes = {"factorial": Outcome("factorial", worst_corner, worst_value, len(table), True)}
        if "ofat" in methods:
            result = search.ofat(levels, table.__getitem__)
            outcomes["ofat"] = Outcome("ofat", result.corner, table[result.corner], result.count,
                                       search.hit(table, result.corner), result)
        if "adaptive" in methods:
            result = search.adaptive(levels, table.__getitem__, limit=ADAPTIVE_LIMIT)
            outcomes["adaptive"] = Outcome("adaptive", result.corner, table[result.corner], result.count,
                                           search.hit(table, result.corner), result)
        found[key] = outcomes
    return found


def worst_over_nominal(study: Study) -> list[str]:
    """Arcs whose factorial worst is not slower than their nominal corner, which a sound pick never gives."""
    misses = []
    for key, table in study.tables.items():
        if not study.complete(key):
            continue
        nominal = study.levels[study.arcs[key[0]].pin].nominal()
        _, worst_value = search.worst(table)
        if not worst_value > table[nominal]:
            misses.append(f"{study.subject.name} {key[0]} {key[1]}: worst {worst_value * 1e12:.4g} ps is not above "
                          f"the nominal {table[nominal] * 1e12:.4g} ps")
    return misses


def ofat_reasons(table: dict, outcome: Outcome) -> list[str]:
    """For a missed OFAT pick, each factor where it left the worst corner, and what that level costs there."""
    worst_corner, worst_value = search.worst(table)
    reasons = []
    for position, factor in enumerate(search.FACTORS):
        if outcome.corner[position] == worst_corner[position]:
            continue
        moved = list(worst_corner)
        moved[position] = outcome.corner[position]
        value = table[tuple(moved)]
        label = {"vdd": "supply", "temp": "temperature", "process": "process", "slew": "slew", "load": "load"}[factor]
        reasons.append(f"{label} {_level(factor, outcome.corner[position])} instead of "
                       f"{_level(factor, worst_corner[position])}, {100 * (value / worst_value - 1):+.1f} % at the worst corner")
    return reasons


def _level(factor: str, value) -> str:
    return {"vdd": lambda v: f"{v:.3g} V", "temp": lambda v: f"{v:g} C", "process": str,
            "slew": lambda v: f"{v * 1e12:.4g} ps", "load": lambda v: f"{v * 1e15:.4g} fF"}[factor](value)


# LIBRARY CORNERS

# supply points whose sign-off sets hold the sf and fs libraries; elsewhere a set is its ss or ff pair
SKEWED_SUPPLIES = ("near",)


def set_conditions(supply: str, which: str) -> list[Condition]:
    """The libraries of the slow (setup) or fast (hold) sign-off set of a supply point."""
    found = characterise.sign_off_set(which, characterise.supplies()[supply])
    if supply not in SKEWED_SUPPLIES:
        found = [condition for condition in found if condition.process not in characterise.SKEWED]
    return found


def set_libraries(supply: str, root=".") -> dict:
    """{"slow" or "fast": {corner name: timing tables}} of the written libraries of a supply point's sets.
    A missing library fails, so a set never shrinks to the libraries at hand."""
    found = {}
    for which in ("slow", "fast"):
        found[which] = {}
        for condition in set_conditions(supply, which):
            path = Path(root) / "lib" / f"etlow_{condition.name}.lib"
            if not path.is_file():
                raise CornerError(f"{path} of the {which} set of {supply} is missing; the set is not measured "
                                  "without it")
            found[which][condition.name] = liberty.timing_tables(path)
    return found


def left_out_cells(supply: str, root=".") -> dict:
    """{corner name: cells that the library's summary lists as left out} of every library of a supply point's
    sets. A missing or garbled summary fails."""
    found = {}
    for which in ("slow", "fast"):
        for condition in set_conditions(supply, which):
            path = Path(root) / "lib" / f"etlow_{condition.name}.csv"
            try:
                with open(path, newline="") as source:
                    rows = list(csv.DictReader(source))
            except OSError as error:
                raise CornerError(f"{path}, the summary of a library of the {which} set of {supply}, cannot be "
                                  f"read: {error.strerror}") from None
            if not rows or {"cell", "written"} - set(rows[0]):
                raise CornerError(f"{path} holds no row or lacks the fields cell and written")
            garbled = [row["written"] for row in rows if row["written"] not in ("0", "1")]
            if garbled:
                raise CornerError(f"{path}: garbled written {garbled[0]!r}")
            found[condition.name] = {row["cell"] for row in rows if row["written"] == "0"}
    return found


def library_delay(found: dict, library: str, arc: characterise.Arc, edge: str, slew: float, load: float,
                  states: int) -> float:
    """The delay of one arc's own side state in a written library, carried on linearly past its index as
    OpenSTA does, because each library has its own slew index."""
    when = arc.when if states > 1 else ""
    key = (arc.subject.name, arc.pin, when, arc.sense)
    if key not in found:
        raise CornerError(f"{library} holds no timing group of {arc.key}; a set is not measured without it")
    return stage.lookup(found[key][f"cell_{edge}"], slew, load, f"{library} {arc.key}", extend=True)


@dataclass
class Bracket:
    key: tuple
    corner: str                  # slow or fast set
    target: tuple                # factorial worst (slow) or best (fast) corner
    target_value: float
    library: str                 # the library of the set that comes closest
    library_value: float         # its table at the slew and load of the target
    values: dict = field(default_factory=dict)      # library -> table value there, every library of the set
    missing: tuple = ()          # libraries of the set that leave the arc's cell out

    @property
    def measured(self) -> bool:
        """A set is measured only with every one of its libraries."""
        return not self.missing

    @property
    def shortfall_pct(self) -> float:
        """How far the set falls short of the target, as a share of the target; at most 0 is met."""
        return 100 * self.shortfall / abs(self.target_value)

    @property
    def shortfall(self) -> float:
        """s by which the set's slowest library is faster than the worst, or its fastest slower than the best."""
        if self.corner == "slow":
            return self.target_value - self.library_value
        return self.library_value - self.target_value

    @property
    def met(self) -> bool:
        return self.measured and self.shortfall <= search.band(self.target_value)


def brackets(study: Study, libraries: dict, left_out: dict | None = None) -> list[Bracket]:
    """Whether the slow set's slowest library reaches the factorial worst and the fast set's fastest its
    best, each library's own tables looked up at the slew and load of that corner. A library whose summary
    leaves the arc's cell out (left_out: {library: cells}) makes the arc's bracket unmeasured, never met;
    the other libraries' values are still given."""
    left_out = left_out or {}
    found = []
    states = {}
    for arc in study.arcs.values():
        states[arc.pin] = states.get(arc.pin, 0) + 1
    for key, table in study.tables.items():
        if not study.complete(key):
            continue
        arc = study.arcs[key[0]]
        for corner, pick, choose in (("slow", search.worst, max), ("fast", search.best, min)):
            target, value = pick(table)
            if not libraries.get(corner):
                raise CornerError(f"the {corner} set of {study.supply} holds no library")
            missing = tuple(name for name in libraries[corner] if arc.subject.name in left_out.get(name, ()))
            values = {name: library_delay(tables_found, name, arc, key[1], target[3], target[4], states[arc.pin])
                      for name, tables_found in libraries[corner].items() if name not in missing}
            if not values:
                found.append(Bracket(key, corner, target, value, "", float("nan"), values, missing))
                continue
            library = choose(values, key=values.__getitem__)
            found.append(Bracket(key, corner, target, value, library, values[library], values, missing))
    return found


# PROCESS CORNERS OF THE KIT

def skew_thresholds(temp: float = 25.0) -> dict:
    """Linear-region threshold of each cell device at tt, sf and fs."""
    study = vth.run(temps=(temp,), processes=("tt", "sf", "fs"))
    found = {}
    for threshold in study.thresholds:
        found.setdefault(threshold.device.label, {})[threshold.process] = threshold.linear
    return found


# FILES

def write_table(study: Study, folder: Path) -> Path:
    """Every factorial delay of one cell and supply; bulk, so it stays under build/."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{study.subject.name}_{study.supply}_v{len(study.vdds)}.csv"
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["arc", "edge", *search.FACTORS, "delay"])
        for (arc, edge), table in study.tables.items():
            for corner, delay in table.items():
                writer.writerow([arc, edge, *corner, "failed" if delay is None else repr(delay)])
    return path


def summary_rows(study: Study, outcomes: dict) -> list[dict]:
    rows = []
    for key, found in outcomes.items():
        table = study.tables[key]
        worst_corner, worst_value = search.worst(table)
        for method, outcome in found.items():
            rows.append({"supply": study.supply, "cell": study.subject.name, "arc": key[0], "edge": key[1],
                         "method": method, "count": str(outcome.count), "corner": corner_label(outcome.corner),
                         "value_ps": f"{outcome.value * 1e12:.6g}", "hit": "yes" if outcome.hit else "no",
                         "worst_corner": corner_label(worst_corner), "worst_ps": f"{worst_value * 1e12:.6g}",
                         "ties": str(len(search.ties(table, worst_corner)))})
    return rows


def write_summary(rows: list[dict], path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, SUMMARY_FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def read_summary(path: Path) -> dict:
    if not Path(path).is_file():
        raise CornerError(f"{path} is missing")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows or list(rows[0]) != SUMMARY_FIELDS:
        raise CornerError(f"{path} holds no row or not the fields {', '.join(SUMMARY_FIELDS)}")
    found = {}
    for row in rows:
        try:
            float(row["value_ps"]), float(row["worst_ps"]), int(row["count"])
        except (TypeError, ValueError):
            raise CornerError(f"{path}: garbled row {row}") from None
        if row["hit"] not in ("yes", "no"):
            raise CornerError(f"{path}: garbled hit {row['hit']!r}")
        found[(row["supply"], row["cell"], row["arc"], row["edge"], row["method"])] = row
    return found


def _close(first: float, second: float) -> bool:
    return abs(first - second) <= max(MATCH_PCT / 100 * abs(second), MATCH_PS)


def compare_summaries(committed: Path, built: Path) -> list[str]:
    """Rows of a rerun against the committed report: same corners, counts, hits and ties, values within 1 % or 0.5 ps.
    The committed report may hold more cells and supplies, but every row of a cell and supply that the rerun
    covers must come again."""
    old, new = read_summary(committed), read_summary(built)
    misses = []
    for key, row in new.items():
        if key not in old:
            misses.append(f"{' '.join(key)}: not in {committed}")
            continue
        before = old[key]
        for name in ("corner", "worst_corner", "count", "hit", "ties"):
            if row[name] != before[name]:
                misses.append(f"{' '.join(key)}: {name} {row[name]!r}, committed {before[name]!r}")
        for name in ("value_ps", "worst_ps"):
            if not _close(float(row[name]), float(before[name])):
                misses.append(f"{' '.join(key)}: {name} {row[name]}, committed {before[name]}")
    covered = {key[:2] for key in new}
    misses += [f"{' '.join(key)}: in {committed}, missing from the rerun" for key in old
               if key[:2] in covered and key not in new]
    return misses


# REPORT

def _ns(value: float) -> str:
    return f"{value * 1e9:.4g}"


def report(studies: list[Study], outcomes: dict, command_line: str, skew: dict | None,
           study_brackets: dict) -> str:
    methods = [method for method in METHODS if any(method in found for study in studies
                                                    for found in outcomes[id(study)].values())]
    lines = [f"<!-- {command_line} wrote this report ({provenance.commit_label()}, ngspice-{spice.ngspice_version()}) -->",
             "# Worst-case corners", "",
             "Each arc and output edge is simulated at every combination of supply, temperature, process, input "
             "slew and load (the factorial grid). The supply takes its levels over ±10 % of the supply point, "
             "and slew and load the first, middle and last point of the arc's index in the typical library of "
             "that supply. OFAT and the adaptive search pick corners of the same grid, so each pick is scored by "
             "its factorial value. A pick hits when that value lies within 0.5 % or 0.2 ps, whichever is larger, "
             "of the factorial worst, and corners inside that band count as ties. The factorial worst of every "
             "arc and edge is also run alone in its own deck (column Alone) and again at half the step and "
             "reltol=1e-4, and both must agree with it within the same band.", ""]
    outside = sorted({temp for study in studies for temp in study.temps
                      if not vth.MODEL_TEMPS[0] <= temp <= vth.MODEL_TEMPS[1]})
    if outside:
        lines += ["The models extrapolate at " + ", ".join(f"{temp:g} C" for temp in outside)
                  + ", which lies outside -40 to 125 C.", ""]

    # HIT RATE
    lines += ["## Hit rate", "", "| Supply | Method | Arcs and edges | Hits | Hit rate | Simulations per arc and edge |",
              "|---|---|---|---|---|---|"]
    for supply in dict.fromkeys(study.supply for study in studies):
        for method in methods:
            found = [found[method] for study in studies if study.supply == supply
                     for found in outcomes[id(study)].values() if method in found]
            if found:
                hits = sum(outcome.hit for outcome in found)
                counts = [outcome.count for outcome in found]
                lines.append(f"| `{supply}` | {method} | {len(found)} | {hits} | {100 * hits / len(found):.0f} % | "
                             f"{np.mean(counts):.1f} (least {min(counts)}, most {max(counts)}) |")
    lines.append("")

    # PER SUPPLY
    for supply in dict.fromkeys(study.supply for study in studies):
        chosen = [study for study in studies if study.supply == supply]
        vdds = ", ".join(f"{vdd:.3g}" for vdd in chosen[0].vdds)
        lines += [f"## `{supply}` (supply levels {vdds} V)", "",
                  "| Arc | Edge | Factorial worst | ns | Ties | Alone ns | " +
                  " | ".join(f"{method} corner | ns | hit | runs" for method in methods if method != "factorial") + " |",
                  "|---|---|---|---|---|---|" + "---|---|---|---|" * (len(methods) - 1)]
        misses = []
        for study in chosen:
            for key, found in outcomes[id(study)].items():
                table = study.tables[key]
                worst = found["factorial"]
                row = [f"`{key[0]}`", key[1], corner_label(worst.corner), _ns(worst.value),
                       str(len(search.ties(table, worst.corner))), _ns(study.reruns[key]) if key in study.reruns else "not run"]
                for method in methods:
                    if method == "factorial":
                        continue
                    outcome = found[method]
                    row += [corner_label(outcome.corner), _ns(outcome.value), "yes" if outcome.hit else "no",
                            str(outcome.count)]
                    if method == "ofat" and not outcome.hit:
                        misses.append(f"- `{key[0]}` {key[1]}: " + "; ".join(ofat_reasons(table, outcome)) + ".")
                lines.append("| " + " | ".join(row) + " |")
            for key in study.tables:
                if not study.complete(key):
                    failed = study.failures(key)
                    lines.append(f"| `{key[0]}` | {key[1]} | did not switch at {len(failed)} corners, first "
                                 f"{corner_label(failed[0])} |" + " |" * (4 + 4 * (len(methods) - 1)))
        lines.append("")
        if "ofat" in methods:
            lines += [f"OFAT misses at `{supply}`, with each factor where OFAT left the worst corner and the change "
                      "of delay that its level makes at the worst corner:", ""]
            lines += misses or ["- none"]
            lines.append("")
        ties = [(study, key) for study in chosen for key, found in outcomes[id(study)].items()
                if search.ties(study.tables[key], found["factorial"].corner)]
        if ties:
            lines += [f"Ties with the factorial worst at `{supply}`:", ""]
            for study, key in ties:
                table = study.tables[key]
                corners = search.ties(table, outcomes[id(study)][key]["factorial"].corner)
                lines.append(f"- `{key[0]}` {key[1]}: " + "; ".join(f"{corner_label(c)} ({_ns(table[c])} ns)"
                                                                    for c in corners))
            lines.append("")

    # LIBRARY CORNERS
    lines += ["## Sign-off sets against the factorial search", "",
              "A setup sign-off runs over the slow set of a supply point and a hold sign-off over its fast set. "
              "At `near` the slow set is ss, sf and fs with the supply 10 % low and the fast set ff, sf and fs "
              "with it 10 % high, each at -40 and 125 C. At `mid` and `nom` no sf or fs library is written yet, "
              "so their sets hold the ss or ff pair alone. For every arc and edge, each written library of a set "
              "is looked up in its own tables at the slew and load of the factorial worst (slow set) or best "
              "(fast set), carried on past its index as OpenSTA does. The set's slowest (or fastest) library is "
              "compared with the factorial value. A shortfall beyond the tie band is a finding and stands on the "
              "pending list under `study:corners:`. The factorial takes the typical library's input edge and "
              "each library its own, so part of a difference is the edge.", "",
              "| Supply | Set | Libraries | Met | Short | Not measured | Largest shortfall |",
              "|---|---|---|---|---|---|---|"]
    shortfalls, unmeasured, extremes = [], [], []
    for supply in dict.fromkeys(study.supply for study in studies):
        for corner in ("slow", "fast"):
            found = [(study, bracket) for study in studies if study.supply == supply
                     for bracket in study_brackets[id(study)] if bracket.corner == corner]
            measured = [(study, bracket) for study, bracket in found if bracket.measured]
            short = [(study, bracket) for study, bracket in measured if not bracket.met]
            largest = max(measured, key=lambda item: item[1].shortfall_pct)[1] if measured else None
            names = list(dict.fromkeys(name for _, bracket in found for name in (*bracket.values, *bracket.missing)))
            lines.append(f"| `{supply}` | {corner} | {', '.join(f'`{name}`' for name in names)} | "
                         f"{len(measured) - len(short)} | {len(short)} | {len(found) - len(measured)} | " +
                         (f"{largest.shortfall_pct:+.2f} % (`{largest.key[0]}` {largest.key[1]})" if largest else "")
                         + " |")
            shortfalls += short
            unmeasured += [(study, bracket) for study, bracket in found if not bracket.measured]
            counts = {name: sum(bracket.library == name for _, bracket in measured) for name in names}
            extremes.append((supply, corner, counts, len(measured)))
    lines.append("")
    lines += ["The library of each set that gives the set's slowest (slow set) or fastest (fast set) delay, "
              "counted over the arcs and edges that the whole set measures:", "",
              "| Supply | Set | Library | Arcs and edges |", "|---|---|---|---|"]
    for supply, corner, counts, total in extremes:
        for name, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
            lines.append(f"| `{supply}` | {corner} | `{name}` | {count} of {total} |")
    lines.append("")
    if shortfalls:
        lines += ["| Arc | Edge | Supply | Set | Factorial corner | ns | Closest library | ns | Shortfall |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for study, bracket in shortfalls:
            lines.append(f"| `{bracket.key[0]}` | {bracket.key[1]} | `{study.supply}` | {bracket.corner} | "
                         f"{corner_label(bracket.target)} | {_ns(bracket.target_value)} | "
                         f"`{bracket.library}` | {_ns(bracket.library_value)} | "
                         f"{bracket.shortfall_pct:.2f} % |")
        lines.append("")
    if unmeasured:
        lines += ["Arcs and edges that a set does not measure, because one of its libraries leaves their cell out "
                  "(each such cell stands on the pending list as `etlow:liberty:CELL/CORNER/present`). The closest "
                  "of the other libraries is given, but a set is not judged without all of its libraries:", "",
                  "| Arc | Edge | Supply | Set | Left out of | Factorial corner | ns | Closest other library | ns | "
                  "Shortfall without it |", "|---|---|---|---|---|---|---|---|---|---|"]
        for study, bracket in unmeasured:
            other = (f"`{bracket.library}` | {_ns(bracket.library_value)} | {bracket.shortfall_pct:.2f} %"
                     if bracket.library else "none | | ")
            lines.append(f"| `{bracket.key[0]}` | {bracket.key[1]} | `{study.supply}` | {bracket.corner} | "
                         f"{', '.join(f'`{name}`' for name in bracket.missing)} | {corner_label(bracket.target)} | "
                         f"{_ns(bracket.target_value)} | {other} |")
        lines.append("")

    # SWITCHING NEAR THRESHOLD
    near = [study for study in studies if study.supply == "near"]
    if near:
        lines += ["## Switching at `near`", "",
                  "Every arc and edge at ss, -40 C, the lowest supply level, the slowest slew and the largest load:", "",
                  "| Cell | Arcs and edges | Switched | Slowest delay |", "|---|---|---|---|"]
        for study in near:
            values = []
            for key, table in study.tables.items():
                levels = study.levels[study.arcs[key[0]].pin]
                values.append(table[(study.vdds[0], -40.0, "ss", levels.slew[-1], levels.load[-1])])
            switched = [value for value in values if value is not None]
            lines.append(f"| `{study.subject.name}` | {len(values)} | {len(switched)} | "
                         f"{(_ns(max(switched)) + ' ns') if switched else 'none'} |")
        lines.append("")

    # SKEWED PROCESS CORNERS
    if skew:
        lines += ["## The kit's sf and fs sections", "",
                  "Linear-region threshold (100 nA × W/L, |VDS| = 50 mV) of every cell device at 25 C, from "
                  "`etlow vth` decks. In these models sf and fs move the thresholds against their labels: sf gives "
                  "the NMOS a lower threshold than tt and the PMOS a higher one, so sf is the faster NMOS.", "",
                  "| Device | tt (V) | sf (V) | fs (V) |", "|---|---|---|---|"]
        for device, found in skew.items():
            lines.append(f"| `{device}` | {found['tt']:.4f} | {found['sf']:.4f} ({1e3 * (found['sf'] - found['tt']):+.1f} mV) | "
                         f"{found['fs']:.4f} ({1e3 * (found['fs'] - found['tt']):+.1f} mV) |")
        lines.append("")
    return "\n".join(lines) + "\n"


# COMMAND

def pending_row(study: Study, bracket: Bracket) -> str:
    worst = bracket.corner == "slow"
    key = f"study:corners:{bracket.key[0]}/{bracket.key[1]}/{study.supply}/{bracket.corner}"
    target = (f"the factorial {'worst' if worst else 'best'} {_ns(bracket.target_value)} ns at "
              f"{corner_label(bracket.target)}")
    if not bracket.measured:
        others = (f"; the {'slowest' if worst else 'fastest'} of its other libraries, {bracket.library}, gives "
                  f"{_ns(bracket.library_value)} ns against {target}" if bracket.library else "")
        return (f"{key}  The {bracket.corner} set is not measured on this arc, because {bracket.key[0].split('/')[0]} "
                f"is left out of {', '.join(bracket.missing)}{others}.")
    return (f"{key}  The {bracket.corner} set falls {bracket.shortfall_pct:.2f} % short of {target}: its "
            f"{'slowest' if worst else 'fastest'} library there, {bracket.library}, gives {_ns(bracket.library_value)} ns.")


def command(args) -> int:
    subjects = characterise.own_subjects(args.cell or characterise.LIBRARY_CELLS)
    methods = tuple(dict.fromkeys(("factorial",) + tuple(args.method)))
    studies, outcomes, failures = [], {}, []
    for supply in args.supply:
        for subject in subjects:
            study = factorial(subject, supply, args.vdd, tuple(args.temps))
            rerun_worst(study)
            write_table(study, Path(args.out))
            studies.append(study)
            outcomes[id(study)] = searches(study, methods)
            failures += rerun_misses(study) + worst_over_nominal(study)
            for key in study.tables:
                if not study.complete(key):
                    print(f"{COMMAND}: {subject.name} {key[0]} {key[1]} did not switch at "
                          f"{corner_label(study.failures(key)[0])}", file=sys.stderr)
    skew = skew_thresholds() if args.skew else None
    libraries = {supply: set_libraries(supply) for supply in args.supply}
    left_out = {supply: left_out_cells(supply) for supply in args.supply}
    study_brackets = {id(study): brackets(study, libraries[study.supply], left_out[study.supply]) for study in studies}
    command_line = " ".join([COMMAND] + sys.argv[2:]) if sys.argv[1:2] == ["corners"] else COMMAND
    report_path = Path(args.report)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(studies, outcomes, command_line, skew, study_brackets))
    rows = [row for study in studies for row in summary_rows(study, outcomes[id(study)])]
    write_summary(rows, report_path.with_suffix(".csv"))
    for study in studies:
        for bracket in study_brackets[id(study)]:
            if not bracket.met:
                print(f"pending row: {pending_row(study, bracket)}")
    if args.compare:
        failures += compare_summaries(Path(args.compare), report_path.with_suffix(".csv"))
    for line in failures:
        print(f"{COMMAND}: {line}", file=sys.stderr)
    print(f"{COMMAND}: wrote {report_path} and {report_path.with_suffix('.csv')}")
    return 1 if failures else 0
