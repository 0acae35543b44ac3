import itertools
import re
from concurrent.futures import ThreadPoolExecutor
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import cells, kit, liberty, spice, tables
from .drive import RAMP, Drive

SUPPLIES = Path(__file__).parent / "supplies.toml"
MIN_LOAD = 0.5e-15
SLEW_POINTS = 7
LOAD_POINTS = 7
MAX_ADDED = 16
PILOT_SLEW = 5e-12      # s; a 1 ps ramp stops ngspice with "timestep too small" at ff, 125 C, 1.98 V
PER_DECK = 24
CAPACITANCE = "window"    # the definition of input pin capacitance that the libraries of our cells write
LEAKAGE_GMIN = 1e-15      # S; the default 1e-12 adds pA to every node, as much as the leakage itself
FIGURES = ("delay", "slew")
TABLE_NAMES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
               ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}
LIBRARY_CELLS = ["etlow_inv_1", "etlow_inv_4", "etlow_buf_1", "etlow_nand2_1", "etlow_nor3_1", "etlow_a21oi_1",
                 "etlow_mux2_1"]
TWIN_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_1",
              "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__a21oi_1",
              "sky130_fd_sc_hd__mux2_1"]


class CharacterisationError(Exception):
    pass


# CONDITIONS

@dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float

    @property
    def name(self) -> str:
        return corner_name(self.process, self.temp, self.vdd)


corner_name = kit.corner_name


def supplies(path=SUPPLIES) -> dict:
    with open(path, "rb") as source:
        data = tomllib.load(source)
    return {name: float(entry["vdd"]) for name, entry in data["supply"].items()}


def typical_library(supply: str, root=".") -> Path:
    path = Path(root) / "lib" / f"etlow_{Condition('tt', 25, supplies()[supply]).name}.lib"
    if not path.is_file():
        raise CharacterisationError(f"{path} is missing; run etlow lib --supply {supply} first")
    return path


# SUBJECTS AND ARCS

@dataclass(frozen=True)
class Subject:
    name: str
    inputs: tuple
    output: str
    function: str
    netlist: str
    area: float
    max_capacitance: float

    @property
    def ports(self) -> tuple:
        return self.inputs + ("VGND", "VNB", "VPB", "VPWR", self.output)


def evaluate(function: str, inputs: dict) -> int:
    try:
        return cells.function_value(function, inputs)
    except cells.CellError as error:
        raise CharacterisationError(str(error)) from None


def when_of(levels) -> str:
    """A Liberty condition of (pin, level) pairs, such as A1&!A2."""
    return "&".join(name if level else f"!{name}" for name, level in levels)


@dataclass(frozen=True)
class Arc:
    subject: Subject
    pin: str
    side: tuple               # (pin, level) pairs of the other inputs
    sense: str

    @property
    def when(self) -> str:
        return when_of(self.side)

    @property
    def sdf_cond(self) -> str:
        return " && ".join(f"{name} == 1'b{level}" for name, level in self.side)

    @property
    def key(self) -> str:
        return f"{self.subject.name}/{self.pin}" + (f"/{self.when}" if self.side else "")

    def input_edge(self, output_edge: str) -> str:
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"

    def vector(self, input_level: int) -> tuple:
        levels = dict(self.side)
        levels[self.pin] = input_level
        return tuple((name, levels[name]) for name in self.subject.inputs)


def arcs_of(subject: Subject) -> list[Arc]:
    """One arc for each input and each state of the other inputs in which it switches the output."""
    found = []
    for pin in subject.inputs:
        others = [name for name in subject.inputs if name != pin]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = evaluate(subject.function, {**side, pin: 0})
            high = evaluate(subject.function, {**side, pin: 1})
            if low != high:
                states.append(Arc(subject, pin, tuple(side.items()), "positive_unate" if high else "negative_unate"))
        if not states:
            raise CharacterisationError(f"{subject.name}: input {pin} never changes the output")
        found += states
    return found


def pins_of(arcs: list[Arc]) -> dict:
    grouped = {}
    for arc in arcs:
        grouped.setdefault((arc.subject.name, arc.pin), []).append(arc)
    return grouped


def own_subjects(names) -> list[Subject]:
    chosen = []
    for name in names:
        cell = cells.CELLS[name]
        chosen.append(Subject(cell.name, tuple(cell.inputs), cell.output, cell.function,
                              cell.netlist(), cell.area, cell.max_capacitance))
    return chosen


def twin_subjects(names, kit_name="sky130") -> list[Subject]:
    by_twin = {cell.twin: cell for cell in cells.CELLS.values()}
    chosen = []
    for name in names:
        own = by_twin[name]
        netlist = kit.twin_netlist(name, kit_name)
        ports = netlist.split("\n", 1)[0].split()[2:]
        expected = list(own.inputs) + ["VGND", "VNB", "VPB", "VPWR", own.output]
        if ports != expected:
            raise CharacterisationError(f"{name}: the kit orders its ports {ports}, not {expected}")
        chosen.append(Subject(name, tuple(own.inputs), own.output, own.function, netlist,
                              twin_area(name, kit_name), own.max_capacitance))
    return chosen


def twin_area(name: str, kit_name="sky130") -> float:
    lef = kit.kit_root(kit_name) / "libs.ref" / kit.TWIN_LIBRARY / "lef" / f"{kit.TWIN_LIBRARY}.lef"
    match = re.search(rf"MACRO {re.escape(name)}\n.*?SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.DOTALL)
    if not match:
        raise CharacterisationError(f"{lef} has no size for {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# DECKS

@dataclass(frozen=True)
class Point:
    arc: Arc
    slew: float          # input 20 to 80 % time, s
    load: float          # F
    edge: str            # output edge
    stop: float          # s
    charge: bool = False
    resolve: float = 0.0     # s, the fastest output edge expected here; the step stays well below it
    vdd: float = 0.0         # V, a supply of this point alone; 0 keeps the deck's
    drive: Drive = RAMP      # shape of the input edge
    base: float = 0.0        # s, the point's own stop time where the run goes on to its cell's energy window, and
                             # only the charge from base to stop is measured; 0: none

    def __str__(self) -> str:
        supply = f", supply {self.vdd:.4g} V" if self.vdd else ""
        return (f"{self.arc.key}, output {self.edge}, slew {self.slew * 1e12:.4g} ps, "
                f"load {self.load * 1e15:.4g} fF{supply}")


def ramp(slew: float) -> tuple[float, float]:
    return edge_window(RAMP, slew)


def edge_window(drive: Drive, slew: float) -> tuple[float, float]:
    """Start and end of the input edge in a deck."""
    full = drive.span(slew)
    start = 10e-12 + 0.1 * full
    return start, start + full


def edge_pwl(drive: Drive, slew: float, in_edge: str, vdd: float, start: float) -> str:
    """PWL pairs of one input edge from 0 s, held at its rails before and after."""
    first, last = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    pairs = [f"0 {spice.spice_number(first)}"]
    for share, time in zip(drive.levels, drive.times(slew, in_edge)):
        level = share * vdd if in_edge == "rise" else (1 - share) * vdd
        pairs.append(f"{spice.spice_number(start + time)} {spice.spice_number(level)}")
    pairs.append(f"1 {spice.spice_number(last)}")
    return " ".join(pairs)


def _steps(points: list[Point], deck_vdd: float, step_scale: float,
           drive_sides: bool = False) -> tuple[list[str], list[str]]:
    """Alter, tran and measure lines of each point. With drive_sides, every input has a source vin_PIN
    and the side inputs are set point by point, so one deck can hold the arcs of a whole cell."""
    lines, measures = [], []
    for j, point in enumerate(points):
        arc = point.arc
        vdd = point.vdd or deck_vdd
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        if drive_sides:
            for pin, level in arc.side:
                value = spice.spice_number(vdd if level else 0.0)
                lines.append(f"alter @vin_{pin.lower()}[pwl] = [ 0 {value} 1 {value} ]")
        if point.vdd:
            level = spice.spice_number(vdd)
            lines += [f"alter vvpwr dc={level}", f"alter vvpb dc={level}"]
            if not drive_sides:
                lines += [f"alter vside_{pin.lower()} dc={level}" for pin, high_side in arc.side if high_side]
        in_edge = arc.input_edge(point.edge)
        start, _ = edge_window(point.drive, point.slew)
        source = f"vin_{arc.pin.lower()}"
        # a slow input edge sets a long stop time, while the restored output can still switch sharply; a run that
        # goes on past the point's own window measures only the settling tail, which has no sharp edge
        resolve = point.resolve if point.resolve and not point.base else point.stop
        step = min(point.stop / 400, resolve / 25) * step_scale
        lines += [
            f"alter @{source}[pwl] = [ {edge_pwl(point.drive, point.slew, in_edge, vdd, start)} ]",
            f"alter cload = {spice.spice_number(point.load)}",
            f"tran {spice.spice_number(step / 4)} {spice.spice_number(point.stop)} 0 {spice.spice_number(step)}",
        ]
        if point.charge:
            low_time, high_time = np.interp([0.2, 0.8], point.drive.levels, point.drive.times(point.slew, in_edge))
            lines += [f"meas tran m{j}_charge integ i({source}) from={spice.spice_number(start)} "
                      f"to={spice.spice_number(point.stop)}",
                      f"meas tran m{j}_window integ i({source}) from={spice.spice_number(start + low_time)} "
                      f"to={spice.spice_number(start + high_time)}"]
            measures += [f"m{j}_charge", f"m{j}_window"]
        else:
            out = arc.subject.output
            first_level, second_level = (low, high) if point.edge == "rise" else (high, low)
            lines += [
                f"meas tran m{j}_delay trig v({arc.pin}) val={half} {in_edge}=1 "
                f"targ v({out}) val={half} {point.edge}=1",
                f"meas tran m{j}_slew trig v({out}) val={first_level:.6g} {point.edge}=1 "
                f"targ v({out}) val={second_level:.6g} {point.edge}=1",
            ]
            window = f"from={spice.spice_number(point.base or start)} to={spice.spice_number(point.stop)}"
            lines += [f"meas tran m{j}_qpwr integ i(vvpwr) {window}", f"meas tran m{j}_qpb integ i(vvpb) {window}"]
            measures += [f"m{j}_delay", f"m{j}_slew", f"m{j}_qpwr", f"m{j}_qpb"]
        lines.append("destroy all")
    return lines, measures


def cell_values(subject: Subject, condition: Condition, options: str = spice.OPTIONS) -> dict:
    """The placeholders that every deck of one cell at one condition fills alike."""
    return {
        "cell": subject.name,
        "corner": condition.name,
        "models": kit.model_block(condition.process),
        "temp": spice.spice_number(condition.temp),
        "options": options,
        "netlist": subject.netlist.strip(),
        "ports": " ".join(subject.ports),
        "vdd": spice.spice_number(condition.vdd),
        "output": subject.output,
    }


def arc_deck(points: list[Point], condition: Condition, tag: str, fine: bool = False,
             options: str | None = None) -> spice.Deck:
    """One deck for points of one arc; fine=True halves the maximum step and sets reltol=1e-4, and options
    replaces the simulator options of a deck that is not fine."""
    arc = points[0].arc
    subject = arc.subject
    vdd = condition.vdd
    steps, measures = _steps(points, vdd, 0.5 if fine else 1.0)
    inputs = [f"vin_{arc.pin.lower()} {arc.pin} 0 pwl(0 0 1 0)"]
    inputs += [f"vside_{pin.lower()} {pin} 0 {vdd if level else 0}" for pin, level in arc.side]
    values = cell_values(subject, condition, spice.FINE_OPTIONS if fine else options or spice.OPTIONS)
    values.update(what=f"{arc.pin} to {subject.output}, {len(points)} points", inputs="\n".join(inputs),
                  steps="\n".join(steps))
    name = f"{subject.name}/{arc.pin}/{condition.name}/{tag}"
    text = spice.render(spice.template("arc.sp"), values, name)
    return spice.Deck(name, text, kit.corner_section(condition.process)[1], tuple(measures))


def run_points(points: list[Point], condition: Condition, fine: bool = False, final: list | None = None) -> list[dict]:
    return spice.measure_points(points, lambda chunk, tag: arc_deck(chunk, condition, tag, fine),
                                per_deck=PER_DECK, group=lambda point: point.arc.key, final=final)


# STOP TIME

def first_stop(vdd: float, load: float) -> float:
    """A first guess of the stop time, before any run of the cell; a short guess only costs a growth."""
    return 200e-12 * (1 + load / 5e-15) * (1.8 / vdd) ** 3


@dataclass
class Pilot:
    """Delay and output slew at the smallest and the largest load, per arc and output edge."""
    response: dict = field(default_factory=dict)    # (arc key, edge) -> [(load, delay, slew), (load, delay, slew)]
    drives: dict = field(default_factory=dict)      # (cell, pin) -> Drive of the points it makes; none: RAMP
    first: object = None                            # the first stop time it started from; None for first_stop

    def drive_of(self, arc: Arc) -> Drive:
        """The input edge of an arc's points. Without drives every input takes the straight ramp, as the
        twins and a library that declares no measured edge do; with them an input that they lack fails."""
        if not self.drives:
            return RAMP
        if (arc.subject.name, arc.pin) not in self.drives:
            raise CharacterisationError(f"{arc.subject.name}/{arc.pin} has no measured input edge, and only a "
                                        "library without measured edges takes the straight ramp")
        return self.drives[(arc.subject.name, arc.pin)]

    def at(self, arc: Arc, edge: str, load: float) -> tuple[float, float]:
        (low_load, *low), (high_load, *high) = self.response[(arc.key, edge)]
        fraction = (load - low_load) / (high_load - low_load)
        return tuple(a + fraction * (b - a) for a, b in zip(low, high))

    def stop(self, arc: Arc, edge: str, slew: float, load: float) -> float:
        delay, output = self.at(arc, edge, load)
        start, end = edge_window(self.drive_of(arc), slew)
        return end + 0.5 * (end - start) + 3 * max(delay + output, 1e-12)

    def output_slew(self, arc: Arc, edge: str, load: float) -> float:
        return self.at(arc, edge, load)[1]

    def point(self, arc: Arc, slew: float, load: float, edge: str, charge: bool = False) -> "Point":
        return Point(arc, slew, load, edge, self.stop(arc, edge, slew, load), charge, self.output_slew(arc, edge, load),
                     drive=self.drive_of(arc))


def slow_guess(supply: str, root="."):
    """First stop times from the two slow libraries of the supply: the input ramp, then three times the
    slower library's delay plus output slew at the first slew of its index.

    The default guess scales with the supply alone, and near threshold a cold ss, sf or fs corner is
    a hundred times slower than that, so its pilot would not cross within the growths allowed."""
    libraries = []
    for condition in corner_conditions("slow", supplies()[supply]):
        path = Path(root) / "lib" / f"etlow_{condition.name}.lib"
        if not path.is_file():
            raise CharacterisationError(f"{path} is missing; run etlow lib --supply {supply} --corner slow first")
        libraries.append(liberty.default_tables(path))

    def at_first_slew(table, load: float) -> float:
        _, loads, values = table
        capacitance = min(max(load * liberty.CAP_SCALE, loads[0]), loads[-1])
        return float(np.interp(capacitance, loads, np.asarray(values)[0])) / liberty.TIME_SCALE

    def guess(arc, edge, load):
        found = []
        for library in libraries:
            for (cell, pin, sense, name), table in library.items():
                if cell == arc.subject.name and pin == arc.pin and name == f"cell_{edge}":
                    found.append(at_first_slew(table, load)
                                 + at_first_slew(library[(cell, pin, sense, f"{edge}_transition")], load))
        if not found:
            raise CharacterisationError(f"the slow libraries of {supply} hold no {edge} table of {arc.key}")
        # rounded up, so a small change of the libraries leaves the pilot decks and their cache alone
        return tables.round_up(ramp(PILOT_SLEW)[1] + 3 * max(found), 2)
    return guess


def first_guess(supply: str, condition: Condition, root="."):
    """The first stop time of every pilot at a condition of a supply point: the corner study's slow guess
    at sf and fs, and None (first_stop) elsewhere.

    At sf or fs and -40 C a minimum-load point near threshold needs a hundred times the guess from the
    supply alone, past its growths. The ss libraries keep first_stop, because the slow guess is read from them."""
    if condition.process not in SKEWED:
        return None
    return slow_guess(supply, root)


def pilot(arcs: list[Arc], condition: Condition, first=None) -> tuple[Pilot, list[float]]:
    """Fast-input runs at both ends of each load range; they set stop times and the slew index.

    first(arc, edge, load) may give the first stop time where a better guess than first_stop exists.
    """
    guess = first or (lambda arc, edge, load: first_stop(condition.vdd, load))
    points = [Point(arc, PILOT_SLEW, load, edge, guess(arc, edge, load))
              for arc in arcs for load in (MIN_LOAD, arc.subject.max_capacitance) for edge in ("rise", "fall")]
    results = run_points(points, condition)
    found = Pilot(first=first)
    for point, values in zip(points, results):
        key = (point.arc.key, point.edge)
        found.response.setdefault(key, []).append((point.load, values["delay"], values["slew"]))
    slowest = max(values["slew"] for point, values in zip(points, results) if point.load != MIN_LOAD)
    fastest = min(values["slew"] for point, values in zip(points, results) if point.load == MIN_LOAD)
    return found, tables.geometric_index(tables.round_down(fastest), tables.round_up(slowest), SLEW_POINTS)


# CHARACTERISATION

@dataclass
class PinResult:
    arcs: list               # the side states of one input, in order
    grid: tables.Grid
    tables: dict             # "k_edge_figure" -> array, k the state's place in arcs
    worst: dict              # gated figure name -> tables.Worst at unseen points
    energy: "EnergyWindows | None" = None

    @property
    def passed(self) -> bool:
        return all(worst.ratio <= 1 for worst in self.worst.values())

    @property
    def key(self) -> str:
        return f"{self.arcs[0].subject.name}/{self.arcs[0].pin}"


def gated(name: str) -> bool:
    return name.endswith(("_delay", "_slew"))


def internal_energy(point: "Point", figures: dict, vdd: float, leakage: dict) -> float:
    """Energy from the supplies less leakage over the window, and less the load's C V^2 when it charges."""
    if point.base:
        raise CharacterisationError(f"{point}: a run past the point's own window measures only its tail")
    supplied = -vdd * (figures["qpwr"] + figures["qpb"])
    in_edge = point.arc.input_edge(point.edge)
    before = leakage[point.arc.vector(0 if in_edge == "rise" else 1)]
    after = leakage[point.arc.vector(1 if in_edge == "rise" else 0)]
    start, _ = edge_window(point.drive, point.slew)
    energy = supplied - 0.5 * (before + after) * (point.stop - start)
    if point.edge == "rise":
        energy -= point.load * vdd ** 2
    return energy


def tail_energy(point: "Point", figures: dict, vdd: float, leakage: dict) -> float:
    """Energy from the supplies after the point's own window (point.base to point.stop), less the leakage of
    the state after the edge: what the supplies still deliver while internal nodes settle."""
    if not point.base or point.stop <= point.base:
        raise CharacterisationError(f"{point}: a tail needs a run that goes on past the point's own window")
    in_edge = point.arc.input_edge(point.edge)
    after = leakage[point.arc.vector(1 if in_edge == "rise" else 0)]
    return -vdd * (figures["qpwr"] + figures["qpb"]) - after * (point.stop - point.base)


# ENERGY WINDOW

ENERGY_WINDOW_NOTE = "energy to each cell's window"   # in the first line of every library whose energy runs so

@dataclass
class EnergyWindows:
    """The tails that the energy tables of one input took on: each point's energy runs until the stop time of
    the slowest arc and edge of its cell at the same input slew and load."""
    tails: dict = field(default_factory=dict)        # (state, edge) -> points of its table that took a tail
    change: dict = field(default_factory=dict)       # (state, edge) -> largest tail, J
    share: dict = field(default_factory=dict)        # (state, edge) -> largest tail over |rise| + |fall| there


def cell_window(cell_arcs: list[Arc], guide: "Pilot", arc: Arc, slew: float, load: float) -> float:
    """The end of a point's energy window: the latest stop time, after the start of its input edge, of any
    arc and output edge of its cell at the same input slew and load. Internal stack nodes settle through the
    devices that make the cell's slowest edge, so a point whose own edge is fast stops before they have."""
    latest = max(guide.stop(other, edge, slew, load) - edge_window(guide.drive_of(other), slew)[0]
                 for other in cell_arcs for edge in ("rise", "fall"))
    return edge_window(guide.drive_of(arc), slew)[0] + latest


def energy_deck(points: list["Point"], condition: Condition, tag: str) -> spice.Deck:
    """An arc deck whose runs go on past the points' own windows, with the leakage deck's gmin, so that the
    transient's settled current is the leakage that the tail takes off."""
    return arc_deck(points, condition, tag, options=f"{spice.OPTIONS} gmin={spice.spice_number(LEAKAGE_GMIN)}")


def run_energy_points(points: list["Point"], condition: Condition) -> list[dict]:
    return spice.measure_points(points, lambda chunk, tag: energy_deck(chunk, condition, tag),
                                per_deck=PER_DECK, group=lambda point: point.arc.key)


def windowed_energy(arcs: list[Arc], cell_arcs: list[Arc], condition: Condition, guide: "Pilot", xs: list,
                    ys: list, tables: dict, leakage: dict) -> tuple[dict, EnergyWindows]:
    """The energy tables of one input ("k_edge_energy" on xs by ys, each over its point's own window) with
    the tail of every point whose own window ends before its cell's window (cell_window) added.

    tables may hold "k_edge_stop", the stop time at which each point was last run, where the run was grown
    past the stop time that the pilot gives; without it every point is taken to have run to that."""
    edges = ("rise", "fall")
    # the states of one input share its edge, so the window of a point depends on its slew and load alone
    ends = [[cell_window(cell_arcs, guide, arcs[0], slew, load) for load in ys] for slew in xs]
    jobs, points = [], []
    for k, arc in enumerate(arcs):
        for edge in edges:
            stops = tables.get(f"{k}_{edge}_stop")
            for i, slew in enumerate(xs):
                for j, load in enumerate(ys):
                    point = guide.point(arc, slew, load, edge)
                    # the recorded stop is rounded to the table's digits; a grown run stopped four times later
                    grown = stops is not None and float(stops[i][j]) > point.stop * (1 + 1e-4)
                    own = float(stops[i][j]) if grown else point.stop
                    end = ends[i][j]
                    if end > own * (1 + 1e-9):
                        jobs.append((k, edge, i, j))
                        points.append(replace(point, stop=end, base=own))
    result = {name: np.array(table, dtype=float) for name, table in tables.items() if name.endswith("_energy")}
    tails = {}
    for (k, edge, i, j), point, figures in zip(jobs, points, run_energy_points(points, condition)):
        tails[(k, edge, i, j)] = tail_energy(point, figures, condition.vdd, leakage)
        name = f"{k}_{edge}_energy"
        result[name][i][j] = tables_round(float(tables[name][i][j]) + tails[(k, edge, i, j)])
    record = EnergyWindows()
    for k in range(len(arcs)):
        total = np.abs(result[f"{k}_rise_energy"]) + np.abs(result[f"{k}_fall_energy"])
        for edge in edges:
            own = [(tail, total[i][j]) for (kk, ee, i, j), tail in tails.items() if (kk, ee) == (k, edge)]
            record.tails[(k, edge)] = len(own)
            record.change[(k, edge)] = max((abs(tail) for tail, _ in own), default=0.0)
            record.share[(k, edge)] = max((abs(tail) / whole for tail, whole in own if whole > 0), default=0.0)
    return result, record


def energy_line(condition: Condition, key: str, arcs: list[Arc], windows: EnergyWindows) -> str:
    """One report line: how many points of each energy table of an input ran on to their cell's window, and
    the largest tail that they took on."""
    parts = [f"{arcs[k].when or arcs[k].pin} {edge} {count} points, up to {windows.change[(k, edge)] * 1e15:.3g} fJ "
             f"({windows.share[(k, edge)] * 100:.1f} %)"
             for (k, edge), count in sorted(windows.tails.items()) if count]
    return f"{condition.name} {key} energy tails: {'; '.join(parts) or 'none, its own windows are its cell window'}"


def tables_round(value: float) -> float:
    return tables.round_sig(value, tables.VALUE_DIGITS)


def _measure_fn(arcs: list[Arc], condition: Condition, guide: Pilot, leakage: dict):
    def measure(pairs):
        points = [guide.point(arc, slew, load, edge) for slew, load in pairs for arc in arcs for edge in ("rise", "fall")]
        final = []
        results = iter(run_points(points, condition, final=final))
        run = iter(final)
        merged = []
        for pair_points in (points[i:i + 2 * len(arcs)] for i in range(0, len(points), 2 * len(arcs))):
            values = {}
            for point in pair_points:
                figures, point = next(results), next(run)
                state = arcs.index(point.arc)
                values[f"{state}_{point.edge}_delay"] = figures["delay"]
                values[f"{state}_{point.edge}_slew"] = figures["slew"]
                values[f"{state}_{point.edge}_energy"] = internal_energy(point, figures, condition.vdd, leakage)
                # the stop time at which the point was last run, past which its energy takes a tail
                values[f"{state}_{point.edge}_stop"] = point.stop
            merged.append(values)
        return merged
    return measure


def convergence_check(arcs: list[Arc], condition: Condition, guide: Pilot, grid: tables.Grid) -> list[str]:
    """The four grid corners of every state and edge again at half the step and reltol=1e-4, against
    the grid's own values."""
    pairs = [(grid.xs[0], grid.ys[0]), (grid.xs[0], grid.ys[-1]), (grid.xs[-1], grid.ys[0]), (grid.xs[-1], grid.ys[-1])]
    points, coarse = [], []
    for state, arc in enumerate(arcs):
        for slew, load in pairs:
            for edge in ("rise", "fall"):
                points.append(guide.point(arc, slew, load, edge))
                coarse.append({name: grid.seen[(slew, load)][f"{state}_{edge}_{name}"] for name in FIGURES})
    fine = [{name: values[name] for name in FIGURES} for values in run_points(points, condition, fine=True)]
    return spice.convergence_misses(coarse, fine, f"{arcs[0].subject.name}/{arcs[0].pin}")


def characterise_pin(arcs: list[Arc], condition: Condition, guide: Pilot, slews: list, leakage: dict) -> PinResult:
    loads = tables.geometric_index(MIN_LOAD, arcs[0].subject.max_capacitance, LOAD_POINTS)
    measure = _measure_fn(arcs, condition, guide, leakage)
    grid = tables.refine(tables.Grid(list(slews), loads, measure, gated), MAX_ADDED)
    points = tables.unseen_points(grid.xs, grid.ys)
    worst = tables.unseen_worst(grid.xs, grid.ys, grid.gated_tables(), points, measure(points))
    misses = convergence_check(arcs, condition, guide, grid)
    if misses:
        raise spice.SpiceError(f"{condition.name}: not converged at {misses[0]}")
    found = grid.tables()
    energy, windows = windowed_energy(arcs, arcs_of(arcs[0].subject), condition, guide, grid.xs, grid.ys, found,
                                      leakage)
    return PinResult(arcs, grid, found | energy, worst, windows)


def pin_capacitances(arcs: list[Arc], condition: Condition, guide: Pilot, slew: float) -> dict:
    """(cell, pin, input edge) -> {definition: F} at the smallest load, the larger side state of each:
    "swing", the charge drawn from the input source over the whole edge over the supply, and "window",
    the charge within the input's own 20 to 80 % time over 0.6 of the supply."""
    points = []
    for arc in arcs:
        for edge in ("rise", "fall"):
            load = MIN_LOAD
            points.append(guide.point(arc, slew, load, edge, charge=True))
    results = run_points(points, condition)
    found = {}
    for point, values in zip(points, results):
        in_edge = point.arc.input_edge(point.edge)
        key = (point.arc.subject.name, point.arc.pin, in_edge)
        for definition, name, swing in (("swing", "charge", 1.0), ("window", "window", 0.6)):
            # the source delivers charge into a rising input, so its current is negative there
            charge = -values[name] if in_edge == "rise" else values[name]
            if charge <= 0:
                raise CharacterisationError(
                    f"{point.arc.key}: a {in_edge} input drew {values[name]:.4g} C, of the wrong sign")
            capacitance = charge / (swing * condition.vdd)
            found.setdefault(key, {})[definition] = max(found.get(key, {}).get(definition, 0.0), capacitance)
    return found


def pin_capacitance(arcs: list[Arc], condition: Condition, guide: Pilot, slew: float,
                    definition: str = "swing") -> dict:
    """(cell, pin, input edge) -> F by one definition of pin_capacitances."""
    return {key: values[definition] for key, values in pin_capacitances(arcs, condition, guide, slew).items()}


# LEAKAGE

def leakage_deck(subject: Subject, condition: Condition, gmin: float) -> tuple[spice.Deck, list]:
    vdd = condition.vdd
    vectors = list(itertools.product((0, 1), repeat=len(subject.inputs)))
    steps, measures = [], []
    for j, vector in enumerate(vectors):
        for pin, level in zip(subject.inputs, vector):
            steps.append(f"alter vin_{pin.lower()} dc={spice.spice_number(level * vdd)}")
        # power delivered by every source; VGND and VNB sit at 0 V
        terms = [f"{vdd}*i(vvpwr)", f"{vdd}*i(vvpb)"]
        terms += [f"{level * vdd}*i(vin_{pin.lower()})" for pin, level in zip(subject.inputs, vector) if level]
        steps += ["op", f"let m{j}_power = -({' + '.join(terms)})", f"print m{j}_power", "destroy all"]
        measures.append(f"m{j}_power")
    values = cell_values(subject, condition, f"{spice.OPTIONS} gmin={spice.spice_number(gmin)}")
    values.update(inputs="\n".join(f"vin_{pin.lower()} {pin} 0 0" for pin in subject.inputs), steps="\n".join(steps))
    name = f"{subject.name}/leakage/{condition.name}/gmin {gmin:g}"
    text = spice.render(spice.template("leakage.sp"), values, name)
    return spice.Deck(name, text, kit.corner_section(condition.process)[1], tuple(measures)), vectors


def leakage(subjects: list[Subject], condition: Condition, gmin: float = LEAKAGE_GMIN) -> dict:
    """Static power of every input vector of every cell, by cell name and vector."""
    decks = [leakage_deck(subject, condition, gmin) for subject in subjects]
    found = {}
    for subject, (deck, vectors), values in zip(subjects, decks, spice.measure([deck for deck, _ in decks])):
        found[subject.name] = {}
        for j, vector in enumerate(vectors):
            power = values[f"m{j}_power"]
            if power <= 0:
                raise CharacterisationError(f"deck {deck.name}: vector {vector} draws {power:.4g} W")
            found[subject.name][tuple(zip(subject.inputs, vector))] = power
    return found


# LIBRARY

@dataclass
class LibraryResult:
    name: str
    path: Path
    written: list
    left_out: dict           # cell -> reason with its measured error
    arcs: list
    edges: object = None     # waveform.Measured, or None where the inputs were driven by a ramp


def characterise_library(subjects: list[Subject], condition: Condition, library: str, path: Path,
                         generator: str, measure_edges=None, index_subjects: list | None = None,
                         capacitance: str = "swing", first=None) -> LibraryResult:
    """measure_edges(condition, slews, subjects, guide) gives the edge that drives each input, measured
    at the slews of the index; without it every input is driven by a straight ramp. The slew index spans
    the output slews of index_subjects (default: the subjects), so a sample of cells can share the index
    of their whole library. capacitance names the definition of pin_capacitances that the library writes,
    and first the first stop time of the pilots (see first_guess)."""
    arcs = [arc for subject in subjects for arc in arcs_of(subject)]
    guide, slews = pilot(arcs, condition, first)
    if index_subjects:
        _, slews = pilot([arc for subject in index_subjects for arc in arcs_of(subject)], condition, first)
    edges = None
    if measure_edges is not None:
        edges = measure_edges(condition, slews, subjects, guide)
        guide.drives = edges.drives
    static = leakage(subjects, condition)
    groups = list(pins_of(arcs).values())
    # every input refines its own grid, so the inputs run side by side and keep the cores busy
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        results = list(pool.map(lambda states: characterise_pin(states, condition, guide, slews,
                                                                static[states[0].subject.name]), groups))
    written = pin_capacitance(arcs, condition, guide, slews[len(slews) // 2], capacitance)

    views, left_out = [], {}
    for subject in subjects:
        own = [result for result in results if result.arcs[0].subject is subject]
        misses = [result for result in own if not result.passed]
        if misses:
            worst = max((w for result in misses for w in result.worst.values()), key=lambda w: w.ratio)
            left_out[subject.name] = (f"unseen-point error {worst.error_pct:+.1f}% ({worst.name} at slew "
                                      f"{worst.x * 1e12:.4g} ps, load {worst.y * 1e15:.4g} fF)")
            continue
        views.append(_view(subject, own, written, slews, static[subject.name]))
    header = liberty.read_header()
    # the first line says that the energy runs to each cell's window, so that etlow power refuses the library
    liberty.write(path, library, condition.name, 1.0, condition.vdd, condition.temp,
                  slews, views, f"{generator}; {ENERGY_WINDOW_NOTE}", header, guide.drives)
    return LibraryResult(library, path, [view.name for view in views], left_out, results, edges)


TIMING_ORDER = [("rise", "delay"), ("fall", "delay"), ("rise", "slew"), ("fall", "slew")]


def _timing_tables(grid, delays: dict, slews: dict) -> list:
    """Tables of one group: delays and slews by output edge."""
    found = {("delay", edge): delays[edge] for edge in delays} | {("slew", edge): slews[edge] for edge in slews}
    return [liberty.Table(TABLE_NAMES[(edge, figure)], grid.xs, grid.ys, found[(figure, edge)])
            for edge, figure in TIMING_ORDER]


def _power_tables(grid, energy: dict) -> list:
    return [liberty.Table(f"{edge}_power", grid.xs, grid.ys, energy[edge]) for edge in ("rise", "fall")]


def pin_groups(result: PinResult) -> tuple[list, list]:
    """Timing and internal power groups of one input: one per side state with when, and a default
    group per sense that holds, point by point, the slowest state of that sense."""
    grid, arcs, found = result.grid, result.arcs, result.tables
    pin = arcs[0].pin
    edges = ("rise", "fall")

    def state(k):
        return ({edge: found[f"{k}_{edge}_delay"] for edge in edges},
                {edge: found[f"{k}_{edge}_slew"] for edge in edges},
                {edge: found[f"{k}_{edge}_energy"] for edge in edges})

    if len(arcs) == 1:
        delays, slews, energy = state(0)
        return ([liberty.Timing(pin, arcs[0].sense, _timing_tables(grid, delays, slews))],
                [liberty.InternalPower(pin, _power_tables(grid, energy))])

    timings, powers = [], []
    for k, arc in enumerate(arcs):
        delays, slews, energy = state(k)
        timings.append(liberty.Timing(pin, arc.sense, _timing_tables(grid, delays, slews), arc.when, arc.sdf_cond))
        powers.append(liberty.InternalPower(pin, _power_tables(grid, energy), arc.when))
    for sense in dict.fromkeys(arc.sense for arc in arcs):
        members = [k for k, arc in enumerate(arcs) if arc.sense == sense]
        delays, slews = {}, {}
        for edge in edges:
            stacked = np.stack([found[f"{k}_{edge}_delay"] for k in members])
            slowest = stacked.argmax(axis=0)[None]
            delays[edge] = np.take_along_axis(stacked, slowest, axis=0)[0]
            transitions = np.stack([found[f"{k}_{edge}_slew"] for k in members])
            slews[edge] = np.take_along_axis(transitions, slowest, axis=0)[0]
        timings.append(liberty.Timing(pin, sense, _timing_tables(grid, delays, slews)))
    mean = {edge: np.mean([found[f"{k}_{edge}_energy"] for k in range(len(arcs))], axis=0) for edge in edges}
    powers.append(liberty.InternalPower(pin, _power_tables(grid, mean)))
    return timings, powers


def _view(subject: Subject, results: list[PinResult], capacitance: dict, slews: list,
          static: dict) -> liberty.CellView:
    pins = []
    for pin in subject.inputs:
        rise, fall = capacitance[(subject.name, pin, "rise")], capacitance[(subject.name, pin, "fall")]
        pins.append(liberty.Pin(pin, "input", (rise + fall) / 2, rise, fall, max_transition=max(slews)))
    timings, powers = [], []
    for result in results:
        found = pin_groups(result)
        timings += found[0]
        powers += found[1]
    pins.append(liberty.Pin(subject.output, "output", max_transition=max(slews), function=subject.function,
                            max_capacitance=subject.max_capacitance, timings=timings, powers=powers))
    states = [(when_of(vector), power) for vector, power in static.items()]
    return liberty.CellView(subject.name, subject.area, pins, states)


def report_lines(result: LibraryResult, condition: Condition) -> list[str]:
    lines = []
    for pin_result in result.arcs:
        worst = max(pin_result.worst.values(), key=lambda w: w.ratio)
        grid = pin_result.grid
        lines.append(f"{condition.name} {pin_result.key}: {len(pin_result.arcs)} states, grid "
                     f"{len(grid.xs)}x{len(grid.ys)} ({len(grid.splits)} splits), worst unseen {worst.name} "
                     f"{worst.error_pct:+.2f}% ({abs(worst.table - worst.simulated) * 1e12:.3g} ps, "
                     f"{worst.ratio:.2f} of its bound)")
        if pin_result.energy is not None:
            lines.append(energy_line(condition, pin_result.key, pin_result.arcs, pin_result.energy))
    for cell, reason in result.left_out.items():
        lines.append(f"left out: etlow:liberty:{cell}/{condition.name}/present  {reason}")
    if result.edges is not None:
        scaled = sorted({f"{row.slew * 1e12:.4g} ps" for row in result.edges.rows if not row.reached},
                        key=lambda text: float(text.split()[0]))
        worst = max((abs(row.measured / row.slew - 1) for row in result.edges.rows if row.reached), default=0.0)
        lines.append(f"{condition.name} input edges: {len(result.edges.drives)} inputs, the nearest run within "
                     f"{100 * worst:.2f} % of each reached slew; scaled from the fastest edge at "
                     f"{', '.join(scaled) or 'no slew'}")
    return lines


SUMMARY_FIELDS = ["cell", "pin", "states", "slews", "loads", "splits", "figure", "error_pct", "error_ps", "ratio",
                  "written"]


def write_summary(result: LibraryResult, path: Path):
    """The worst unseen-point error of every table, one row each, for reports/cells.md."""
    import csv
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(SUMMARY_FIELDS)
        for pin_result in result.arcs:
            arc = pin_result.arcs[0]
            grid = pin_result.grid
            for worst in sorted(pin_result.worst.values(), key=lambda w: w.name):
                writer.writerow([arc.subject.name, arc.pin, len(pin_result.arcs), len(grid.xs), len(grid.ys),
                                 len(grid.splits), worst.name, f"{worst.error_pct:.3f}",
                                 f"{abs(worst.table - worst.simulated) * 1e12:.4g}", f"{worst.ratio:.4f}",
                                 int(arc.subject.name in result.written)])


# CORNER LIBRARIES

# No single temperature is slowest for every arc, so each corner is written at both ends of the range
CORNERS = {"slow": ("ss", 0.9), "fast": ("ff", 1.1)}
CORNER_TEMPS = (-40.0, 125.0)
# Below 1.8 V the kit's sf and fs sections are slower than ss on one edge, so they join both sets
SKEWED = ("sf", "fs")
SKEWED_CORNERS = ("skewed",)
SETS = {"slow": ("ss", "sf", "fs"), "fast": ("ff", "sf", "fs")}


def corner_conditions(corner: str, vdd: float) -> list[Condition]:
    """The slow (ss, 10 % below) or fast (ff, 10 % above) conditions of a supply point, one per temperature,
    or the skewed ones: sf and fs at the slow and at the fast voltage, at both temperatures."""
    if corner == "skewed":
        return [Condition(process, temp, round(vdd * factor, 2)) for factor in (CORNERS["slow"][1], CORNERS["fast"][1])
                for process in SKEWED for temp in CORNER_TEMPS]
    if corner not in CORNERS:
        raise CharacterisationError(f"unknown corner '{corner}': etlow knows {', '.join((*CORNERS, *SKEWED_CORNERS))}")
    process, factor = CORNERS[corner]
    return [Condition(process, temp, round(vdd * factor, 2)) for temp in CORNER_TEMPS]


def sign_off_set(which: str, vdd: float) -> list[Condition]:
    """The libraries that a setup (slow) or hold (fast) sign-off of a supply point runs over: ss or ff, sf and
    fs at the slow or the fast voltage, each at both temperatures."""
    if which not in SETS:
        raise CharacterisationError(f"unknown sign-off set '{which}': etlow knows {', '.join(SETS)}")
    factor = CORNERS[which][1]
    return [Condition(process, temp, round(vdd * factor, 2)) for process in SETS[which] for temp in CORNER_TEMPS]


def parse_corner(name: str) -> Condition:
    """The condition of a corner name such as sf_n40C_0v72; a name that does not read back the same fails."""
    match = re.fullmatch(r"([a-z]{2})_(n?)(\d{2,3})C_(\d)v(\d{2})", name)
    if not match or match.group(1) not in ("tt", *SETS["slow"], *SETS["fast"]):
        raise CharacterisationError(f"'{name}' is not a corner name such as tt_025C_1v80 or sf_n40C_0v72")
    process, sign, degrees, volts, hundredths = match.groups()
    condition = Condition(process, -float(degrees) if sign else float(degrees), float(f"{volts}.{hundredths}"))
    if condition.name != name:
        raise CharacterisationError(f"'{name}' is not a corner name such as tt_025C_1v80 or sf_n40C_0v72")
    return condition


def committed_gate(path: Path, pending_keys: set) -> list[str]:
    """Misses of a written library against its own summary: a written cell over its unseen-point bound,
    a cell in the library that the summary left out or the reverse, or a cell left out and not listed."""
    import csv
    from liberty.parser import parse_liberty
    path = Path(path)
    summary = path.with_suffix(".csv")
    if not summary.is_file():
        return [f"{summary} is missing"]
    with open(summary, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows or set(SUMMARY_FIELDS) - set(rows[0]):
        return [f"{summary} holds no row or lacks a field"]
    library = parse_liberty(path.read_text())
    written = {str(cell.args[0]).strip('"') for cell in library.get_groups("cell")}
    corner = str(library.get_groups("operating_conditions")[0].args[0]).strip('"')
    misses = []
    for row in rows:
        try:
            ratio = float(row["ratio"])
        except ValueError:
            misses.append(f"{summary}: garbled ratio {row['ratio']!r}")
            continue
        name = f"{row['cell']}/{row['pin']} {row['figure']}"
        if row["written"] == "1":
            if not ratio <= 1:
                misses.append(f"{path.name}: {name} is at {ratio:.3f} of its unseen-point bound")
            if row["cell"] not in written:
                misses.append(f"{path.name}: {row['cell']} is summarised as written but is not in the library")
        else:
            if row["cell"] in written:
                misses.append(f"{path.name}: {row['cell']} is summarised as left out but is in the library")
            if f"etlow:liberty:{row['cell']}/{corner}/present" not in pending_keys:
                misses.append(f"{path.name}: {row['cell']} is left out and not on the pending list")
    summarised = {row["cell"] for row in rows}
    misses += [f"{path.name}: {cell} has no summary row" for cell in sorted(written - summarised)]
    return misses
