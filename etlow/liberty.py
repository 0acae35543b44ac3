"""Characterisation of combinational cells into NLDM Liberty."""

import itertools
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, libfile, spice, tables

SUPPLIES = Path(__file__).parent / "supplies.toml"
MIN_LOAD = 0.5e-15
SLEW_POINTS = 7
LOAD_POINTS = 7
MAX_ADDED = 6
PILOT_SLEW = 1e-12
PER_DECK = 24
FIGURES = ("delay", "slew")
TABLE_NAMES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
               ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}
LIBRARY_CELLS = ["etlow_inv_1", "etlow_buf_1", "etlow_nand2_1"]
TWIN_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"]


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


def corner_name(process: str, temp: float, vdd: float) -> str:
    degrees = f"n{abs(round(temp)):02d}" if temp < 0 else f"{round(temp):03d}"
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{process}_{degrees}C_{volts}"


def supplies(path=SUPPLIES) -> dict:
    with open(path, "rb") as source:
        data = tomllib.load(source)
    return {name: float(entry["vdd"]) for name, entry in data["supply"].items()}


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
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    for name in re.findall(r"[A-Za-z_]\w*", function):
        if name not in inputs:
            raise CharacterisationError(f"function {function} names {name}, which is no input")
    names = {name: bool(level) for name, level in inputs.items()}
    return int(eval(expression, {"__builtins__": {}}, names))


@dataclass(frozen=True)
class Arc:
    subject: Subject
    pin: str
    side: tuple               # (pin, level) pairs of the other inputs
    sense: str

    @property
    def key(self) -> str:
        return f"{self.subject.name}/{self.pin}"

    def input_edge(self, output_edge: str) -> str:
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"


def arcs_of(subject: Subject) -> list[Arc]:
    """One arc for each input, with the side state that lets it switch the output."""
    states = {}
    for pin in subject.inputs:
        others = [name for name in subject.inputs if name != pin]
        states[pin] = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = evaluate(subject.function, {**side, pin: 0})
            high = evaluate(subject.function, {**side, pin: 1})
            if low != high:
                states[pin].append((tuple(side.items()), "positive_unate" if high else "negative_unate"))
    for pin, found in states.items():
        if not found:
            raise CharacterisationError(f"{subject.name}: input {pin} never changes the output")
    for pin, found in states.items():
        if len(found) > 1:
            raise CharacterisationError(
                f"{subject.name}: input {pin} switches the output in {len(found)} side states, "
                "and state-dependent arcs are not built yet")
    return [Arc(subject, pin, *found[0]) for pin, found in states.items()]


def own_subjects(names) -> list[Subject]:
    from . import cells
    chosen = []
    for name in names:
        cell = cells.CELLS[name]
        chosen.append(Subject(cell.name, tuple(cell.inputs), cell.output, cell.function,
                              cell.netlist(), cell.area, cell.max_capacitance))
    return chosen


def twin_subjects(names, kit_name="sky130") -> list[Subject]:
    from . import cells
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


def ramp(slew: float) -> tuple[float, float]:
    full = slew / 0.6
    start = 10e-12 + 0.1 * full
    return start, start + full


def _steps(points: list[Point], vdd: float, step_scale: float) -> tuple[list[str], list[str]]:
    lines, measures = [], []
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for j, point in enumerate(points):
        arc = point.arc
        in_edge = arc.input_edge(point.edge)
        first, last = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        start, end = ramp(point.slew)
        source = f"vin_{arc.pin.lower()}"
        step = point.stop / 400 * step_scale
        lines += [
            f"alter @{source}[pwl] = [ 0 {first} {spice.spice_number(start)} {first} "
            f"{spice.spice_number(end)} {last} 1 {last} ]",
            f"alter cload = {spice.spice_number(point.load)}",
            f"tran {spice.spice_number(step / 4)} {spice.spice_number(point.stop)} 0 {spice.spice_number(step)}",
        ]
        if point.charge:
            lines.append(f"meas tran m{j}_charge integ i({source}) from={spice.spice_number(start)} "
                         f"to={spice.spice_number(point.stop)}")
            measures.append(f"m{j}_charge")
        else:
            out = arc.subject.output
            first_level, second_level = (low, high) if point.edge == "rise" else (high, low)
            lines += [
                f"meas tran m{j}_delay trig v({arc.pin}) val={half} {in_edge}=1 "
                f"targ v({out}) val={half} {point.edge}=1",
                f"meas tran m{j}_slew trig v({out}) val={first_level:.6g} {point.edge}=1 "
                f"targ v({out}) val={second_level:.6g} {point.edge}=1",
            ]
            measures += [f"m{j}_delay", f"m{j}_slew"]
        lines.append("destroy all")
    return lines, measures


def arc_deck(points: list[Point], condition: Condition, tag: str, fine: bool = False) -> spice.Deck:
    """One deck for points of one arc; fine=True halves the maximum step and sets reltol=1e-4."""
    arc = points[0].arc
    subject = arc.subject
    vdd = condition.vdd
    steps, measures = _steps(points, vdd, 0.5 if fine else 1.0)
    inputs = [f"vin_{arc.pin.lower()} {arc.pin} 0 pwl(0 0 1 0)"]
    inputs += [f"vside_{pin.lower()} {pin} 0 {vdd if level else 0}" for pin, level in arc.side]
    values = {
        "cell": subject.name,
        "what": f"{arc.pin} to {subject.output}, {len(points)} points",
        "corner": condition.name,
        "models": kit.model_block(condition.process),
        "temp": spice.spice_number(condition.temp),
        "options": spice.FINE_OPTIONS if fine else spice.OPTIONS,
        "netlist": subject.netlist.strip(),
        "ports": " ".join(subject.ports),
        "vdd": spice.spice_number(vdd),
        "inputs": "\n".join(inputs),
        "output": subject.output,
        "steps": "\n".join(steps),
    }
    name = f"{subject.name}/{arc.pin}/{condition.name}/{tag}"
    text = spice.render(spice.template("arc.sp"), values, name)
    return spice.Deck(name, text, kit.corner_section(condition.process)[1], tuple(measures))


def run_points(points: list[Point], condition: Condition, fine: bool = False) -> list[dict]:
    return spice.measure_points(points, lambda chunk, tag: arc_deck(chunk, condition, tag, fine),
                                per_deck=PER_DECK, group=lambda point: point.arc.key)


# STOP TIME

def first_stop(vdd: float, load: float) -> float:
    """A first guess of the stop time, before any run of the cell; a short guess only costs a growth."""
    return 200e-12 * (1 + load / 5e-15) * (1.8 / vdd) ** 3


@dataclass
class Pilot:
    """Delay plus output slew at the smallest and the largest load, per arc and output edge."""
    response: dict = field(default_factory=dict)    # (arc key, edge) -> ((load, time), (load, time))

    def stop(self, arc: Arc, edge: str, slew: float, load: float) -> float:
        (low_load, low_time), (high_load, high_time) = self.response[(arc.key, edge)]
        fraction = (load - low_load) / (high_load - low_load)
        estimate = low_time + fraction * (high_time - low_time)
        start, end = ramp(slew)
        return end + 0.5 * (end - start) + 3 * max(estimate, 1e-12)


def pilot(arcs: list[Arc], condition: Condition) -> tuple[Pilot, list[float]]:
    """Fast-input runs at both ends of each load range; they set stop times and the slew index."""
    points = [Point(arc, PILOT_SLEW, load, edge, first_stop(condition.vdd, load))
              for arc in arcs for load in (MIN_LOAD, arc.subject.max_capacitance) for edge in ("rise", "fall")]
    results = run_points(points, condition)
    found = Pilot()
    for point, values in zip(points, results):
        key = (point.arc.key, point.edge)
        found.response.setdefault(key, []).append((point.load, values["delay"] + values["slew"]))
    slowest = max(values["slew"] for point, values in zip(points, results) if point.load != MIN_LOAD)
    fastest = min(values["slew"] for point, values in zip(points, results) if point.load == MIN_LOAD)
    return found, tables.geometric_index(tables.round_down(fastest), tables.round_up(slowest), SLEW_POINTS)


# CHARACTERISATION

@dataclass
class ArcResult:
    arc: Arc
    grid: tables.Grid
    tables: dict
    worst: dict             # figure name -> tables.Worst at unseen points
    convergence: list

    @property
    def passed(self) -> bool:
        return all(worst.ratio <= 1 for worst in self.worst.values())


def _measure_fn(arc: Arc, condition: Condition, guide: Pilot):
    def measure(pairs):
        points = [Point(arc, slew, load, edge, guide.stop(arc, edge, slew, load))
                  for slew, load in pairs for edge in ("rise", "fall")]
        results = run_points(points, condition)
        merged = []
        for k in range(len(pairs)):
            values = {}
            for point, figures in zip(points[2 * k:2 * k + 2], results[2 * k:2 * k + 2]):
                for figure in FIGURES:
                    values[f"{point.edge}_{figure}"] = figures[figure]
            merged.append(values)
        return merged
    return measure


def convergence_check(arc: Arc, condition: Condition, guide: Pilot, slews, loads) -> list[str]:
    """The four grid corners of both edges again at half the step and reltol=1e-4."""
    pairs = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
    points = [Point(arc, slew, load, edge, guide.stop(arc, edge, slew, load))
              for slew, load in pairs for edge in ("rise", "fall")]
    coarse = run_points(points, condition)
    fine = run_points(points, condition, fine=True)
    return spice.convergence_misses(coarse, fine, arc.key)


def characterise_arc(arc: Arc, condition: Condition, guide: Pilot, slews: list) -> ArcResult:
    loads = tables.geometric_index(MIN_LOAD, arc.subject.max_capacitance, LOAD_POINTS)
    measure = _measure_fn(arc, condition, guide)
    grid = tables.refine(tables.Grid(list(slews), loads, measure), MAX_ADDED)
    final = grid.tables()
    points = tables.unseen_points(grid.xs, grid.ys)
    worst = tables.unseen_worst(grid.xs, grid.ys, final, points, measure(points))
    convergence = convergence_check(arc, condition, guide, grid.xs, grid.ys)
    if convergence:
        raise spice.SpiceError(f"{arc.key} at {condition.name} is not converged: {convergence[0]}")
    return ArcResult(arc, grid, final, worst, convergence)


def pin_capacitance(arcs: list[Arc], condition: Condition, guide: Pilot, slew: float) -> dict:
    """Charge drawn from each input source over the swing, at the smallest load, per input edge."""
    points = []
    for arc in arcs:
        for edge in ("rise", "fall"):
            load = MIN_LOAD
            points.append(Point(arc, slew, load, edge, guide.stop(arc, edge, slew, load), charge=True))
    results = run_points(points, condition)
    found = {}
    for point, values in zip(points, results):
        in_edge = point.arc.input_edge(point.edge)
        # the source delivers charge into a rising input, so its current is negative there
        charge = -values["charge"] if in_edge == "rise" else values["charge"]
        if charge <= 0:
            raise CharacterisationError(
                f"{point.arc.key}: a {in_edge} input drew {values['charge']:.4g} C, of the wrong sign")
        found[(point.arc.pin, in_edge)] = charge / condition.vdd
    return found


# VERILOG DELAYS

def near_library(root=".") -> Path:
    return Path(root) / "lib" / f"etlow_{Condition('tt', 25, supplies()['near']).name}.lib"


def verilog_delays(path: Path, cell: str) -> dict | None:
    """cell_rise and cell_fall in ns of each arc at the geometric middle of its slew and load index.

    The base index is geometric and refinement only adds points, so that entry is one of the first grid.
    """
    from liberty.parser import parse_liberty
    library = parse_liberty(Path(path).read_text())
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not groups:
        return None
    delays = {}
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            delays[related] = tuple(_middle_entry(timing.get_groups(name)[0]) for name in ("cell_rise", "cell_fall"))
    return delays


def _middle_entry(table) -> float:
    values = table.get_array("values")
    entry = []
    for axis in ("index_1", "index_2"):
        index = np.array(table.get_array(axis)).ravel()
        entry.append(int(np.argmin(abs(np.log(index) - np.log(np.sqrt(index[0] * index[-1]))))))
    return float(values[entry[0], entry[1]])


# LIBRARY

@dataclass
class LibraryResult:
    name: str
    path: Path
    written: list
    left_out: dict           # cell -> reason with its measured error
    arcs: list


def characterise_library(subjects: list[Subject], condition: Condition, library: str, path: Path,
                         generator: str) -> LibraryResult:
    arcs = [arc for subject in subjects for arc in arcs_of(subject)]
    guide, slews = pilot(arcs, condition)
    results = [characterise_arc(arc, condition, guide, slews) for arc in arcs]
    capacitance = pin_capacitance(arcs, condition, guide, slews[len(slews) // 2])

    views, left_out = [], {}
    for subject in subjects:
        own = [result for result in results if result.arc.subject is subject]
        misses = [result for result in own if not result.passed]
        if misses:
            worst = max((w for result in misses for w in result.worst.values()), key=lambda w: w.ratio)
            left_out[subject.name] = (f"unseen-point error {worst.error_pct:+.1f}% ({worst.name} at slew "
                                      f"{worst.x * 1e12:.4g} ps, load {worst.y * 1e15:.4g} fF)")
            continue
        views.append(_view(subject, own, capacitance, slews))
    header = libfile.read_header()
    libfile.write(path, library, condition.name, 1.0, condition.vdd, condition.temp,
                  slews, views, generator, header)
    return LibraryResult(library, path, [view.name for view in views], left_out, results)


def _view(subject: Subject, results: list[ArcResult], capacitance: dict, slews: list) -> libfile.CellView:
    pins = []
    for pin in subject.inputs:
        rise, fall = capacitance[(pin, "rise")], capacitance[(pin, "fall")]
        pins.append(libfile.Pin(pin, "input", (rise + fall) / 2, rise, fall, max_transition=max(slews)))
    timings = []
    for result in results:
        grid = result.grid
        built = [libfile.Table(TABLE_NAMES[(edge, figure)], grid.xs, grid.ys, result.tables[f"{edge}_{figure}"])
                 for edge, figure in [("rise", "delay"), ("fall", "delay"), ("rise", "slew"), ("fall", "slew")]]
        timings.append(libfile.Timing(result.arc.pin, result.arc.sense, built))
    pins.append(libfile.Pin(subject.output, "output", function=subject.function,
                            max_capacitance=subject.max_capacitance, timings=timings))
    return libfile.CellView(subject.name, subject.area, pins)


def report_lines(result: LibraryResult, condition: Condition) -> list[str]:
    lines = []
    for arc_result in result.arcs:
        worst = max(arc_result.worst.values(), key=lambda w: w.ratio)
        grid = arc_result.grid
        lines.append(f"{condition.name} {arc_result.arc.key}: grid {len(grid.xs)}x{len(grid.ys)} "
                     f"({len(grid.splits)} splits), worst unseen {worst.name} {worst.error_pct:+.2f}% "
                     f"({abs(worst.table - worst.simulated) * 1e12:.3g} ps, {worst.ratio:.2f} of its bound)")
    for cell, reason in result.left_out.items():
        lines.append(f"left out: etlow:liberty:{cell}/{condition.name}/present  {reason}")
    return lines


def command(args) -> int:
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    kit.kit_root(args.kit)
    if args.twins:
        condition = Condition("tt", 25, 1.8)
        subjects = twin_subjects(TWIN_CELLS, args.kit)
        library = f"twins_{condition.name}"
        generator = "etlow lib --twins"
    else:
        condition = Condition("tt", 25, supplies()[args.supply])
        subjects = own_subjects(LIBRARY_CELLS)
        library = f"etlow_{condition.name}"
        generator = f"etlow lib --supply {args.supply}"
    result = characterise_library(subjects, condition, library, out / f"{library}.lib", generator)
    print("\n".join(report_lines(result, condition)))
    if result.left_out:
        print(f"etlow: {len(result.left_out)} cells left out of {library}", file=sys.stderr)
    return 0
