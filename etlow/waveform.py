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
    loaded: float = 0.0      # log place in the receiver's own load index of a load on its output; 0 leaves it open

    @property
    def shared(self) -> bool:
        """One edge serves every receiving input, because the receiver is not in the set-up."""
        return self.receivers != "pin"

    @property
    def name(self) -> str:
        return f"{self.driver}_lumped" if self.receivers == "0" else f"{self.driver}_into_{self.receivers}"

    def receiver_load(self, receiver) -> float:
        if not self.loaded:
            return 0.0
        low, high = characterise.MIN_LOAD, receiver.subject.max_capacitance
        return tables.round_sig(low * (high / low) ** self.loaded, tables.INDEX_DIGITS)


# the candidates of the choice, by the names that etlow lib --setup takes; None is the straight ramp
SETUPS = {"ramp": None, "receiver": Setup(), "loaded": Setup(loaded=0.5), "inv_1": Setup(receivers="0"),
          "buf_1": Setup("etlow_buf_1", "0")}
CHOSEN = SETUPS["loaded"]               # reports/waveform.md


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


def _point(arc, fanout: tuple, slew: float, edge: str, load: float, guide, shaped: bool,
           fanout_load: float = 0.0) -> chain.ChainPoint:
    # the shaping stage switches the other way, and at a skewed corner that edge can be the slow one
    delays, outputs = zip(*(guide.at(arc, either, load) for either in ("rise", "fall")))
    _, end = characterise.ramp(slew)
    stop = end + 2 * (max(delays) + slew + 8 * max(max(outputs), slew))
    stages = (arc, arc) if shaped else (arc,)
    source = edge
    if len(stages) % 2 and arc.sense == "negative_unate":
        source = "fall" if edge == "rise" else "rise"
    return chain.ChainPoint(stages, fanout, slew, (load,) * len(stages), source, stop, slew / 2, "edge",
                            measure_levels(), fanout_load=fanout_load)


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
        guide, _ = characterise.pilot([arc], condition, guide.first if guide is not None else None)
    slews = [float(slew) for slew in slews]
    if not slews or any(not slew > 0 for slew in slews) or np.any(np.diff(slews) <= 0):
        raise WaveformError(f"the slew index {slews} is not positive and ascending")
    if not receivers:
        raise WaveformError("no receiving input to measure the edge into")

    def fanout(receiver) -> tuple:
        if not setup.shared:
            return (receiver,)
        return (driver_arc("etlow_inv_1"),) * int(setup.receivers)

    def slope(edge):
        (low_load, _, low_slew), (high_load, _, high_slew) = guide.response[(arc.key, edge)]
        return (high_slew - low_slew) / (high_load - low_load)

    targets = [None] if setup.shared else receivers
    keys = [(target, slew, edge) for target in targets for slew in slews for edge in ("rise", "fall")]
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
        points = [_point(arc, fanout(receiver), slew, edge, loads[(receiver, slew, edge)], guide, setup.shaped,
                         setup.receiver_load(receiver) if receiver else 0.0)
                  for receiver, slew, edge in keys]
        for key, values in zip(keys, chain.run(points, condition)):
            times = row_times(values)
            histories[key].append((loads[key], twenty_eighty(times)))
            runs[key].append(times)

    drives, rows = {}, []
    for target in targets:
        found = {"rise": [], "fall": []}
        chosen = []
        for slew in slews:
            for edge in ("rise", "fall"):
                key = (target, slew, edge)
                history = histories[key]
                best = min(range(len(history)), key=lambda k: (abs(history[k][1] - slew), k))
                load, got = history[best]
                found[edge].append(rounded(runs[key][best] * (slew / got)))
                chosen.append((slew, edge, load, got))
        try:
            drive = Drive(setup.name if setup.shared else drive_name(target), LEVELS, tuple(slews),
                          tuple(found["rise"]), tuple(found["fall"]))
        except DriveError as error:
            raise WaveformError(f"{condition.name}: {error}") from None
        for receiver in receivers if setup.shared else [target]:
            drives[(receiver.subject.name, receiver.pin)] = drive
            rows += [edges.Row(f"{receiver.subject.name}/{receiver.pin}", slew, edge, load, got,
                               not (load == 0.0 and got > slew)) for slew, edge, load, got in chosen]
    return Measured(drives, rows)


# REPORT

SHOWN_LEVELS = (0.0, 0.1, 0.2, 0.5, 0.8, 0.9, 0.95, 0.98, 1.0)
# the libraries on which the set-up and the definition of pin capacitance are chosen: supply, corner, temperature
CHOICE = (("near", "typical", 25.0), ("mid", "typical", 25.0), ("nom", "typical", 25.0), ("near", "slow", -40.0),
          ("near", "fast", -40.0))
DEFINITIONS = ("swing", "window", "matched")
REFERENCE = "receiver"       # the set-up whose libraries set each chain's index, stop time and legal loads


def choice_conditions() -> list:
    points = characterise.supplies()
    found = []
    for supply, corner, temp in CHOICE:
        if corner == "typical":
            found.append(characterise.Condition("tt", temp, points[supply]))
        else:
            found += [condition for condition in characterise.corner_conditions(corner, points[supply])
                      if condition.temp == temp]
    return found


def library_capacitances(path, condition) -> dict:
    """(cell, pin, input edge) -> {definition: F}: the charge definitions with the library's own input
    edges, at the middle slew of the index, as etlow lib measures them."""
    arcs = stage.library_arcs()
    guide, slews = characterise.pilot(arcs, condition)
    guide.drives = liberty.driver_waveforms(path)
    return characterise.pin_capacitances(arcs, condition, guide, slews[len(slews) // 2])


@dataclass
class Candidate:
    setup: str               # a name of SETUPS
    definition: str          # of the pin capacitance
    library: str
    rows: list               # stage rows

    def largest_median(self, figure: str = "delay") -> float:
        """The median chained error of the driver kind farthest from zero."""
        values = [spread.median[("chained", figure)] for spread in stage.spreads(self.rows) if spread.kind != "all"]
        return max(values, key=abs)

    def largest_tail(self) -> float:
        """The 90th percentile of the absolute chained delay error, of the worst driver kind."""
        groups = {}
        for row in self.rows:
            groups.setdefault(stage.driver_kind(row), []).append(abs(float(row["chained_delay_pct"])))
        return max(float(np.percentile(values, 90)) for values in groups.values())


def candidates(folder) -> tuple[list, dict]:
    """Every set-up and definition at every library of CHOICE, and the chains simulated at each."""
    found, simulated = [], {}
    for condition in choice_conditions():
        name = f"etlow_{condition.name}"
        paths = {setup: Path(folder) / setup / f"{name}.lib" for setup in SETUPS}
        for path in paths.values():
            if not path.is_file():
                raise WaveformError(f"{path} is missing; etlow lib --setup writes it")
        # the chains are the same cells whatever the library, so they run once at each condition
        simulated[name] = stage.simulate(paths[REFERENCE], condition)
        for setup, path in paths.items():
            tables_found = liberty.timing_tables(path)
            capacitance = library_capacitances(path, condition)
            matched = stage.matched_capacitance(simulated[name], tables_found)
            for definition in DEFINITIONS:
                chosen = matched if definition == "matched" else {key: values[definition]
                                                                  for key, values in capacitance.items()}
                scored = stage.score(simulated[name], tables_found, chosen)
                found.append(Candidate(setup, definition, name, stage.rows(scored, name)))
    return found, simulated


def choose(found: list) -> tuple:
    """The set-up and definition with the smallest largest median chained delay error over driver kinds
    and libraries, then the smallest 90th percentile."""
    pairs = {}
    for candidate in found:
        pairs.setdefault((candidate.setup, candidate.definition), []).append(candidate)
    return min(pairs, key=lambda pair: (max(abs(item.largest_median()) for item in pairs[pair]),
                                        max(item.largest_tail() for item in pairs[pair])))


def shape_table(drive: Drive) -> list[str]:
    middle = len(drive.slews) // 2
    lines = ["| Input edge | " + " | ".join(f"{100 * level:g} %" for level in SHOWN_LEVELS) + " |",
             "|---|" + "---|" * len(SHOWN_LEVELS)]
    for edge in ("rise", "fall"):
        shape = drive.shape(edge)[middle]
        cells = [f"{float(np.interp(level, drive.levels, shape)):+.2f}" for level in SHOWN_LEVELS]
        lines.append(f"| {edge} | " + " | ".join(cells) + " |")
    return lines


def circuit_tails(simulated: list, edge: str) -> list[tuple]:
    """(90 %, 95 %) after the 50 % point of every receiver's input edge, in units of its 20 to 80 % time."""
    return [((result.tail[1] - result.tail[0]) / result.receiver_in, (result.tail[2] - result.tail[0]) / result.receiver_in)
            for result in simulated if result.case.driver_edge == edge]


def written_tails(drive: Drive, edge: str) -> tuple:
    shape = drive.shape(edge)[len(drive.slews) // 2]
    return tuple(float(np.interp(level, drive.levels, shape)) for level in (0.9, 0.95))


def _pct(value: float) -> str:
    return f"{value:+.2f} %"


def report(found: list, simulated: dict, chosen: tuple, folder: str, command_line: str, commit: str,
           receiver_note: str = "") -> str:
    names = list(dict.fromkeys(candidate.library for candidate in found))
    lines = [f"<!-- {command_line} wrote this report ({commit}) -->", "", "# Input edges and pin capacitance", "",
             "Every deck of our cells drives its input with the output edge of a real driver, measured at the "
             "library's corner and written as its `normalized_driver_waveform`. How that edge is made, and how "
             "the input pin capacitance is defined, decide the sign of every path's error, so both are chosen on "
             "stages in circuit driven by every driving arc of the library.", "",
             "## Stage check", "",
             f"A ramp feeds `{stage.SHAPER}`, whose output drives each driving arc of the library, and the driver "
             "drives each receiving arc. Every side state of the driver and of the receiver is held and compared "
             "with its own `when` table. The receiver's output is loaded at "
             f"{len(stage.LOADS)} points of its load index, and at the second the driver also drives "
             f"{stage.LOADS[1][1]} more `{stage.BESIDE}` inputs where its `max_capacitance` allows. A stage is the "
             "driver and its receiver: its delay runs from the driver's input to the receiver's output, and its "
             "output slew is the receiver's. Each stage is scored twice:", "",
             "- alone, with the driver's tables at its simulated input slew and at the Liberty capacitance of what "
             "it drives, and the receiver's tables at the simulated slew at its input;",
             "- chained as OpenSTA sees it, the same but with the receiver's tables at the output slew that the "
             "driver's table gives there.", "",
             "An error is the table's value less the simulation, over the simulation, so an error above zero is "
             f"pessimistic. Our goal is {stage.GOAL_PCT:g} % or {stage.GOAL_ABS * 1e12:g} ps for every stage, and a "
             f"median chained error within ±{stage.MEDIAN_GOAL_PCT:g} % for every driver kind.", "",
             "## Candidates", "",
             f"The set-ups are those of `etlow lib --setup`, whose libraries stand in `{folder}`. `ramp` is a "
             "straight ramp. `receiver` is `etlow_inv_1` driving the receiving input itself, its output open, and a "
             "lumped load beside it, with its own input shaped by another `etlow_inv_1`. `loaded` is the same with "
             "the receiver's output loaded at the geometric middle of its load index. `inv_1` and `buf_1` drive a "
             f"lumped load alone. {receiver_note} The pin "
             "capacitance is the charge over the whole swing (`swing`), the charge within the input's own 20 to "
             "80 % time over 0.6 of the supply (`window`), or the lumped load at which each driver's delay table "
             "gives the delay that it showed into the receiver, the median over every driver (`matched`). Each "
             "entry is the median chained delay error of the driver kind farthest from zero.", "",
             "| Set-up | Capacitance | " + " | ".join(f"`{name.removeprefix('etlow_')}`" for name in names)
             + " | Largest | Its slew | 90th percentile of the abs. error |",
             "|---|---|" + "---|" * (len(names) + 3)]
    pairs = list(dict.fromkeys((candidate.setup, candidate.definition) for candidate in found))
    for pair in pairs:
        items = {candidate.library: candidate for candidate in found if (candidate.setup, candidate.definition) == pair}
        medians = [items[name].largest_median() for name in names]
        largest = max(medians, key=abs)
        slew = max((items[name].largest_median("slew") for name in names), key=abs)
        tail = max(items[name].largest_tail() for name in names)
        mark = " (chosen)" if pair == chosen else ""
        lines.append(f"| `{pair[0]}`{mark} | `{pair[1]}` | " + " | ".join(_pct(value) for value in medians)
                     + f" | {_pct(largest)} | {_pct(slew)} | {tail:.2f} % |")
    lines += ["", f"The choice is the pair with the smallest largest median, then the smallest 90th percentile: "
              f"`{chosen[0]}` with `{chosen[1]}`.", ""]

    lines += ["## Driver kinds with the choice", "",
              "Median, 10th and 90th percentile of the stage errors of each driver kind.", ""]
    lines += stage.spread_table([row for item in found if (item.setup, item.definition) == chosen for row in item.rows])
    lines.append("")

    lines += ["## Tail of the edge", "",
              "Times of the 90 % and 95 % points after the 50 % point, in units of the 20 to 80 % time: the written "
              "edge of each set-up at the middle slew of its index, and the receivers' inputs in the stage check "
              "(median, and 10th to 90th percentile).", "",
              "| Library | Edge | " + " | ".join(f"`{setup}`" for setup in SETUPS if SETUPS[setup])
              + " | In circuit, 90 % | In circuit, 95 % |", "|---|---|" + "---|" * (len(SETUPS) + 1)]
    for name in names:
        for edge in ("rise", "fall"):
            written = []
            for setup in SETUPS:
                if SETUPS[setup] is None:
                    continue
                drive = next(iter(liberty.driver_waveforms(Path(folder) / setup / f"{name}.lib").values()))
                written.append("{:.2f}, {:.2f}".format(*written_tails(drive, edge)))
            tails = np.array(circuit_tails(simulated[name], edge))
            spread = [f"{np.median(tails[:, k]):.2f} ({np.percentile(tails[:, k], 10):.2f} to "
                      f"{np.percentile(tails[:, k], 90):.2f})" for k in (0, 1)]
            lines.append(f"| `{name.removeprefix('etlow_')}` | {edge} | " + " | ".join(written) + " | "
                         + " | ".join(spread) + " |")
    lines += ["", "A straight ramp reaches its 90 % point 0.67 and its 95 % point 0.75 of its 20 to 80 % time after "
              "its 50 % point.", ""]

    lines += ["## Shape of the chosen edge", "",
              "Times of each share of the swing from the 50 % point, in units of the 20 to 80 % time, of the edge "
              f"into `etlow_inv_1/A` at the middle slew of the index, with the `{chosen[0]}` set-up.", ""]
    for name in names:
        drive = liberty.driver_waveforms(Path(folder) / chosen[0] / f"{name}.lib")[("etlow_inv_1", "A")]
        lines += [f"### `{name.removeprefix('etlow_')}`", ""] + shape_table(drive) + [""]
    return "\n".join(lines)


def command(args) -> int:
    found, simulated = candidates(args.candidates)
    chosen = choose(found)
    command_line = "etlow waveform " + " ".join(shlex.quote(word) for word in sys.argv[2:])
    report_path = Path(args.report)
    note = (f"The `receiver` libraries are those of commit {args.receiver_commit}, which were characterised with "
            "that set-up." if args.receiver_commit else "")
    report_path.write_text(report(found, simulated, chosen, args.candidates, command_line,
                                  f"{provenance.commit_label()}, ngspice-{spice.ngspice_version()}", note) + "\n")
    rows = [row for candidate in found if (candidate.setup, candidate.definition) == chosen
            for row in candidate.rows]
    Path(args.rows).parent.mkdir(parents=True, exist_ok=True)
    stage.write_rows(rows, Path(args.rows))
    print(f"etlow waveform: chose {chosen[0]} with {chosen[1]}; wrote {report_path}")
    return 0
