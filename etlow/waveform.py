import shlex
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

from . import chain, characterise, edges, liberty, provenance, spice, stage, tables
from .drive import HIGH, LOW, TIME_DIGITS, Drive, DriveError

DRIVER = "etlow_inv_1"
# Steps of 2 % hold the kink where the receiver's output kicks back on its input, and the last steps hold
# the tail. With steps of 10 % a receiver driven alone by the edge captured in its chain missed the chain's
# delay and output slew by several percent.
LEVELS = (0.0, 0.005, 0.01) + tuple(round(0.02 * k, 2) for k in range(1, 50)) + (0.99, 0.995, 1.0)
ENDS = (0.002, 0.998)        # crossings written as the shares 0 and 1, because the edge only nears its rails
ROUNDS = 3                   # runs of each slew and edge, each load solved from the runs before
# Readers differ between rows of the waveform table: OpenSTA interpolates each time on the slew, and
# signoff stretches one row to the slew. Rows this close keep the two within the arcs bound.
ROWS_BETWEEN = 3             # rows measured between two slews of the library's index


class WaveformError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    """How the edge is made: the driver cell, what it drives besides the lumped load, and whether a
    stage of the driver shapes the driver's input."""
    driver: str = DRIVER
    receivers: str = "pin"   # "pin" for the receiving input itself, or a count of etlow_inv_1 inputs
    shaped: bool = True

    @property
    def label(self) -> str:
        into = "the receiving input" if self.receivers == "pin" else (
            f"{self.receivers} etlow_inv_1" if self.receivers != "0" else "a lumped load only")
        return f"{self.driver} into {into}" + ("" if self.shaped else ", ramp straight into the driver")


CHOSEN = Setup()


@dataclass
class Measured:
    drives: dict             # (cell, pin) -> Drive
    rows: list


def driver_arc(cell: str):
    subject = characterise.own_subjects([cell])[0]
    arcs = characterise.arcs_of(subject)
    if len(arcs) != 1:
        raise WaveformError(f"{cell} has {len(arcs)} arcs; a driver must have one")
    return arcs[0]


def measure_levels() -> tuple:
    return (ENDS[0],) + LEVELS[1:-1] + (ENDS[1],)


def _point(arc, fanout: tuple, slew: float, edge: str, load: float, guide, shaped: bool) -> chain.ChainPoint:
    # the shaping stage switches the other way, and at a skewed corner that edge can be the slow one
    delays, outputs = zip(*(guide.at(arc, either, load) for either in ("rise", "fall")))
    _, end = characterise.ramp(slew)
    stop = end + 2 * (max(delays) + slew + 8 * max(max(outputs), slew))
    stages = (arc, arc) if shaped else (arc,)
    source = edge
    if len(stages) % 2 and arc.sense == "negative_unate":
        source = "fall" if edge == "rise" else "rise"
    return chain.ChainPoint(stages, fanout, slew, (load,) * len(stages), source, stop, slew / 2, "edge",
                            measure_levels())


def row_times(values: dict) -> np.ndarray:
    times = np.array([values[f"t{k}"] for k in range(len(LEVELS))])
    if np.any(np.diff(times) <= 0):
        raise WaveformError(f"the measured crossings do not ascend: {times}")
    return times - times[0]


def twenty_eighty(times) -> float:
    low, high = np.interp([LOW, HIGH], LEVELS, times)
    return float(high - low)


def rounded(times: np.ndarray) -> tuple:
    """Times as the library writes them, in ns to TIME_DIGITS, so the decks apply the written edge."""
    return tuple(float(Decimal(f"{value * 1e9:.{TIME_DIGITS}g}").scaleb(-9)) for value in times)


def next_load(history: list, target: float, slope: float) -> float:
    """The lumped load whose edge should take the target 20 to 80 % time, from the runs so far."""
    load, got = history[-1]
    if len(history) > 1 and history[-2][0] != load:
        secant = (got - history[-2][1]) / (load - history[-2][0])
        # a slower edge at a smaller load is noise on a flat stretch, so the pilot's slope stands
        if secant > 0:
            slope = secant
    return max(load + (target - got) / slope, 0.0)


def edge_slews(index) -> list:
    """The slews at which the edges are measured: the library's index, and ROWS_BETWEEN more spaced
    geometrically inside each of its intervals."""
    index = [float(slew) for slew in index]
    found = []
    for low, high in zip(index, index[1:]):
        found.append(low)
        found += [tables.round_sig(low * (high / low) ** (k / (ROWS_BETWEEN + 1)), tables.INDEX_DIGITS)
                  for k in range(1, ROWS_BETWEEN + 1)]
    found.append(index[-1])
    if np.any(np.diff(found) <= 0):
        raise WaveformError(f"the slew index {index} is too dense for {ROWS_BETWEEN} rows between its points")
    return found


def receivers_of(subjects) -> list:
    """The first side state of every input: the receiver on the driver's output as its edge is measured."""
    found = {}
    for subject in subjects:
        for arc in characterise.arcs_of(subject):
            found.setdefault((subject.name, arc.pin), arc)
    return list(found.values())


def drive_name(arc) -> str:
    return f"{arc.subject.name}_{arc.pin}"


def measure(condition, slews, receivers: list, guide=None, setup: Setup = CHOSEN) -> Measured:
    """The output edge of the driver into each receiving input, at every slew of the index, rising and
    falling, at one condition.

    With the chosen setup a source ramp of the slew goes through the driver twice, each stage loaded
    alike, and the second stage drives the receiver, so the edge carries the receiver's feedback.
    The lumped load beside it is solved in ROUNDS runs for the 20 to 80 % time of the slew, and the
    run nearest it is scaled to it exactly."""
    arc = driver_arc(setup.driver)
    if guide is None or any((arc.key, edge) not in guide.response for edge in ("rise", "fall")):
        guide, _ = characterise.pilot([arc], condition)
    slews = [float(slew) for slew in slews]
    if not slews or any(not slew > 0 for slew in slews) or np.any(np.diff(slews) <= 0):
        raise WaveformError(f"the slew index {slews} is not positive and ascending")
    if not receivers:
        raise WaveformError("no receiving input to measure the edge into")

    def fanout(receiver) -> tuple:
        if setup.receivers == "pin":
            return (receiver,)
        return (driver_arc("etlow_inv_1"),) * int(setup.receivers)

    def slope(edge):
        (low_load, _, low_slew), (high_load, _, high_slew) = guide.response[(arc.key, edge)]
        return (high_slew - low_slew) / (high_load - low_load)

    keys = [(receiver, slew, edge) for receiver in receivers for slew in slews for edge in ("rise", "fall")]
    histories = {key: [] for key in keys}
    runs = {key: [] for key in keys}
    loads = {}
    for key in keys:
        _, slew, edge = key
        (low_load, _, low_slew), _ = guide.response[(arc.key, edge)]
        loads[key] = max(low_load + (slew - low_slew) / slope(edge), 0.0)
    for round_number in range(ROUNDS):
        if round_number:
            for key in keys:
                loads[key] = next_load(histories[key], key[1], slope(key[2]))
        points = [_point(arc, fanout(receiver), slew, edge, loads[(receiver, slew, edge)], guide, setup.shaped)
                  for receiver, slew, edge in keys]
        for key, values in zip(keys, chain.run(points, condition)):
            times = row_times(values)
            histories[key].append((loads[key], twenty_eighty(times)))
            runs[key].append(times)

    drives, rows = {}, []
    for receiver in receivers:
        found = {"rise": [], "fall": []}
        for slew in slews:
            for edge in ("rise", "fall"):
                key = (receiver, slew, edge)
                history = histories[key]
                best = min(range(len(history)), key=lambda k: (abs(history[k][1] - slew), k))
                load, got = history[best]
                found[edge].append(rounded(runs[key][best] * (slew / got)))
                rows.append(edges.Row(f"{receiver.subject.name}/{receiver.pin}", slew, edge, load, got,
                                not (load == 0.0 and got > slew)))
        try:
            drives[(receiver.subject.name, receiver.pin)] = Drive(
                drive_name(receiver), LEVELS, tuple(slews), tuple(found["rise"]), tuple(found["fall"]))
        except DriveError as error:
            raise WaveformError(f"{condition.name}: {error}") from None
    return Measured(drives, rows)


# REPORT

# None is the straight ramp
CANDIDATES = (None, Setup(receivers="0"), Setup(receivers="1"), Setup(receivers="2"), Setup(receivers="4"),
              Setup("etlow_buf_1", "0"), Setup("etlow_buf_1", "1"), Setup(shaped=False), CHOSEN)
SHOWN_LEVELS = (0.0, 0.1, 0.2, 0.5, 0.8, 0.9, 0.95, 0.98, 1.0)


def candidate_errors(results, condition, slews) -> list[tuple]:
    """Stage errors that each candidate setup would leave at the chain's cases, from the receivers
    driven alone by its edge: (setup, delay errors %, slew errors %, delay ratios, slew ratios)."""
    subjects = characterise.own_subjects(characterise.LIBRARY_CELLS)
    receivers = receivers_of(subjects)
    found = []
    for setup in CANDIDATES:
        drives = {} if setup is None else measure(condition, slews, receivers, setup=setup).drives
        direct = stage.direct(results, condition, drives)
        delays = [stage.error_pct(value[0], result.delay) for value, result in zip(direct, results)]
        slews_pct = [stage.error_pct(value[1], result.slew) for value, result in zip(direct, results)]
        delay_ratios = [tables_ratio(value[0], result.delay) for value, result in zip(direct, results)]
        slew_ratios = [tables_ratio(value[1], result.slew) for value, result in zip(direct, results)]
        found.append((setup, delays, slews_pct, delay_ratios, slew_ratios))
    return found


def tables_ratio(table: float, simulated: float) -> float:
    return tables.miss_ratio(table, simulated, stage.GOAL_PCT, stage.GOAL_ABS)


def shape_table(drive: Drive) -> list[str]:
    middle = len(drive.slews) // 2
    lines = ["| Input edge | " + " | ".join(f"{100 * level:g} %" for level in SHOWN_LEVELS) + " |",
             "|---|" + "---|" * len(SHOWN_LEVELS)]
    for edge in ("rise", "fall"):
        shape = drive.shape(edge)[middle]
        cells = [f"{float(np.interp(level, drive.levels, shape)):+.2f}" for level in SHOWN_LEVELS]
        lines.append(f"| {edge} | " + " | ".join(cells) + " |")
    return lines


def tail_range(drives: dict, edge: str, level: float) -> tuple:
    values = [float(np.interp(level, drive.levels, row)) for drive in drives.values() for row in drive.shape(edge)]
    return min(values), max(values)


def report(libraries: list, stage_rows: list, candidates: list, candidate_library: str, ramp_commit: str,
           command_line: str, commit: str) -> str:
    lines = [f"<!-- {command_line} wrote this report ({commit}) -->", "", "# Input edges of a real driver", "",
             "Every deck of our cells drives its input with the output edge of a real driver, measured at the "
             "library's corner and written into the library as its `normalized_driver_waveform`. "
             f"The edge is that of `{CHOSEN.driver}` driving the receiving input itself and a lumped load "
             f"beside it. A first `{CHOSEN.driver}` with the same load shapes the driver's input from a "
             "source ramp of the slew. The lumped load is solved in "
             f"{ROUNDS} runs for the 20 to 80 % time of each index slew, and the nearest run is scaled to it "
             f"exactly. Each input has a rising and a falling shape at every index slew, and each input pin "
             "names them with `driver_waveform_rise` and `driver_waveform_fall`. The times run from the "
             f"{100 * ENDS[0]:g} % crossing, written as 0, to the {100 * ENDS[1]:g} % crossing, written as 1. "
             "The twins keep the kit's straight ramp.", "",
             "## Choice of driver and load", "",
             f"Each setup below made the edges of `{candidate_library}` at the slews of its index, and each "
             "receiver of the stage check "
             "was then driven alone by its edge at the input slew and output load of the chain. That is what a "
             "library characterised with the setup would hold at the point, less its interpolation. The errors "
             f"are against the chains simulated whole ({len(candidates[0][1])} cases). The goal is "
             f"{stage.GOAL_PCT:g} % or {stage.GOAL_ABS * 1e12:g} ps.", "",
             "| Input edge | Delay, mean error | Delay, mean of abs. error | Delay, worst | Delay cases past goal | "
             "Slew, mean of abs. error | Slew, worst | Slew cases past goal |",
             "|---|---|---|---|---|---|---|---|"]
    for setup, delays, slews, delay_ratios, slew_ratios in candidates:
        label = "a straight ramp" if setup is None else setup.label + (" (chosen)" if setup == CHOSEN else "")
        lines.append(f"| {label} | {np.mean(delays):+.2f} % | {np.mean(np.abs(delays)):.2f} % | "
                     f"{max(delays, key=abs):+.1f} % | {sum(r > 1 for r in delay_ratios)} | "
                     f"{np.mean(np.abs(slews)):.2f} % | {max(slews, key=abs):+.1f} % | "
                     f"{sum(r > 1 for r in slew_ratios)} |")
    smallest = {figure: min(candidates, key=lambda found: np.mean(np.abs(found[column])))[0]
                for figure, column in (("delay", 1), ("slew", 2))}
    named = {figure: "a straight ramp" if setup is None else setup.label for figure, setup in smallest.items()}
    lines += ["", "An error is the table's value less the simulation, over the simulation, so a mean above zero "
              f"is pessimistic. The smallest mean of abs. error of delay is that of {named['delay']}, and of "
              f"slew that of {named['slew']}.", ""]

    lines += ["## Stage errors at the typical libraries", "",
              f"A ramp into `{stage.DRIVER}`, then each arc of each cell, simulated whole at "
              f"{len(stage.DRIVES)} driver slews and extra loads and {len(stage.LOADS)} output loads, both "
              "output edges. The second stage's delay and output slew are compared with the library's tables at "
              "the first stage's measured output slew and the second stage's load. The ramp rows are the "
              f"libraries of commit {ramp_commit}, characterised with a straight ramp.", "",
              "| Library | Input edge | Cases | Delay, mean of abs. error | Delay, worst | Past goal | "
              "Slew, mean of abs. error | Slew, worst | Past goal |",
              "|---|---|---|---|---|---|---|---|---|"]
    for library in dict.fromkeys(row["library"] for row in stage_rows):
        for driven in ("ramp", "measured"):
            chosen = [row for row in stage_rows if row["library"] == library and row["driven"] == driven]
            if not chosen:
                raise WaveformError(f"no {driven} stage rows of {library}")
            delay, slew = stage.summarise(chosen)
            lines.append(f"| {library} | {driven} | {delay.count} | {delay.mean_pct:.2f} % | "
                         f"{float(delay.worst['delay_error_pct']):+.1f} % | {delay.over} | {slew.mean_pct:.2f} % | "
                         f"{float(slew.worst['slew_error_pct']):+.1f} % | {slew.over} |")
    lines += ["", "An error is the table's value less the simulation, over the simulation. The rows past the "
              "goal with the measured edge stand on the pending list under `stage:`.", ""]

    lines += ["## Shape at each corner", "",
              "Times of each share of the swing, from the 50 % point, in units of the 20 to 80 % time, for "
              "`etlow_inv_1/A` at the middle slew of the index. The range of the 95 % and 98 % points covers "
              "every input and slew of the library. A slew that the driver could not reach even with no lumped "
              "load takes the shape of the fastest edge it reached, scaled.", ""]
    for path, edge_rows in libraries:
        drives = liberty.driver_waveforms(path)
        if not drives:
            raise WaveformError(f"{path} names no driver waveform")
        name = Path(path).stem
        lines += [f"### {name}", ""] + shape_table(drives[("etlow_inv_1", "A")]) + [""]
        parts = []
        for edge in ("rise", "fall"):
            for level in (0.95, 0.98):
                low, high = tail_range(drives, edge, level)
                parts.append(f"{edge} {100 * level:g} % at {low:+.2f} to {high:+.2f}")
        scaled = sum(row["reached"] == "0" for row in edge_rows)
        worst = max((abs(float(row["measured_ps"]) / float(row["slew_ps"]) - 1) for row in edge_rows
                     if row["reached"] == "1"), default=0.0)
        lines += [f"Over every input: {', '.join(parts)}. {scaled} of {len(edge_rows)} rows were scaled from the "
                  f"fastest edge reached, and the nearest run of every other row was within {100 * worst:.2f} % "
                  "of its slew.", ""]
    return "\n".join(lines)


def command(args) -> int:
    points = characterise.supplies()
    stage_rows, libraries = [], []
    candidates, candidate_library = None, ""
    for supply in ("near", "mid", "nom"):
        condition = characterise.Condition("tt", 25, points[supply])
        name = f"etlow_{condition.name}"
        measured, ramp = Path("lib") / f"{name}.lib", Path(args.ramp) / f"{name}.lib"
        for path in (measured, ramp):
            if not path.is_file():
                raise WaveformError(f"{path} is missing")
        if stage.driven(ramp) != "ramp" or stage.driven(measured) != "measured":
            raise WaveformError(f"{ramp} must hold a ramp and {measured} measured edges")
        results = stage.run(measured, condition)
        stage_rows += stage.rows(stage.run(ramp, condition), name, "ramp") + stage.rows(results, name, "measured")
        if supply == "near":
            # the setups are compared on the seven slews of the index alone, to keep the run short
            base = liberty_slews(measured)[::ROWS_BETWEEN + 1]
            candidates, candidate_library = candidate_errors(results, condition, base), name
    for path in sorted(Path("lib").glob("etlow_*.lib"), key=lambda path: (path.stem[6:8] != "tt", path.stem)):
        libraries.append((path, edges.read_rows(path.with_suffix(".edges.csv"), liberty.driver_waveforms(path))))
    report_path = Path(args.report)
    stage.write_rows(stage_rows, report_path.with_name("stage.csv"))
    command_line = "etlow waveform " + " ".join(shlex.quote(word) for word in sys.argv[2:])
    report_path.write_text(report(libraries, stage_rows, candidates, candidate_library, args.ramp_commit,
                                  command_line, f"{provenance.commit_label()}, ngspice-{spice.ngspice_version()}")
                           + "\n")
    for line in stage.pending_rows(stage_rows):
        print(f"pending row: {line}")
    return 0


def liberty_slews(path) -> list:
    drives = liberty.driver_waveforms(path)
    return list(next(iter(drives.values())).slews)
