import csv
import json
import os
import re
import signal
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, kit, legal, liberty, pending, provenance, sensitise, spice, stage, tables
from .characterise import Condition

GATE_PCT = 10.0             # a whole path against ngspice; past it CI fails
GOAL_PCT = 5.0              # our own goal; paths past it are named in the report
DRIVER = ("etlow_buf_1", "X")   # the driving cell of every primary input
DRIVER_SLEW_PLACE = 0.5     # its input transition: log place in its slew index
OUTPUT_LOAD = 4e-15         # F on every primary output
CANDIDATES = 10             # paths tried into each endpoint and edge, worst first
VECTORS = 1 << 16           # input vectors tried on one path
STA_TIMEOUT = 120           # s, one OpenSTA run
YOSYS_TIMEOUT = 300
# repair_design keeps this share (%) below max_capacitance and max_transition, and takes the next where our check
# still finds a violator; it sees our own wires through the library, so the first is none
MARGINS = (0, 5, 10)
GLITCH_SHARE = 0.1          # a held side input that moves by more than this share of the supply has glitched

# The wire of each load is a pi of met1 from the driver, at the sky130hd platform's correlated met1 figures
# (OpenROAD flow scripts, platform sky130hd, setRC.tcl): 8.929e-4 kohm and 1.72375e-4 pF per um.
WIRE_LENGTH_UM = 10.0       # per load pin
WIRE_OHM_PER_UM = 0.8929
WIRE_F_PER_UM = 0.172375e-15

ROOT = Path(__file__).resolve().parent.parent
STA_PROCEDURES = ROOT / "sta" / "paths.tcl"
DESIGNS = ROOT / "tests" / "cases" / "paths" / "designs.toml"

FIELDS = ["library", "design", "endpoint", "edge", "launch", "launch_edge", "stages", "held", "sta_ps", "worst_ps",
          "sdf_ps", "spice_ps", "error_pct", "worst_error_pct", "worst_stage", "worst_stage_pct", "glitch_mv",
          "status"]


class PathError(Exception):
    pass


# DESIGNS

@dataclass(frozen=True)
class Design:
    name: str
    file: Path
    synthesise: bool
    prefer: dict = field(default_factory=dict)
    drivers: dict = field(default_factory=dict)     # port -> driving cell, where not DRIVER
    only: tuple = ()             # the libraries at which it is legal, where not every one
    reason: str = ""             # why it is not legal at the others
    top: str = ""                # the top module, where not the design's name

    @property
    def module(self) -> str:
        return self.top or self.name

    def driver(self, port: str) -> str:
        return self.drivers.get(port, DRIVER[0])


def designs(path: Path = DESIGNS) -> dict[str, Design]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise PathError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path} is not readable TOML: {error}") from None
    found = {}
    for name, entry in data.items():
        unknown = set(entry) - {"file", "synthesise", "prefer", "drivers", "only", "reason", "top"}
        if unknown or "file" not in entry or not isinstance(entry.get("synthesise"), bool):
            raise PathError(f"{path}: design {name} needs file and synthesise, and takes prefer, drivers, only, "
                            "reason and top")
        prefer = entry.get("prefer", {})
        if any(level not in (0, 1) for level in prefer.values()):
            raise PathError(f"{path}: design {name} prefers a level other than 0 or 1")
        if bool(entry.get("only")) != bool(entry.get("reason")):
            raise PathError(f"{path}: design {name} names the libraries where it is legal only with its reason")
        found[name] = Design(name, Path(path).parent / entry["file"], entry["synthesise"], dict(prefer),
                             dict(entry.get("drivers", {})), tuple(entry.get("only", ())), entry.get("reason", ""),
                             entry.get("top", ""))
    return found


# CELLS THAT NO OTHER CELL MAY DRIVE

def undrivable(library: Path) -> tuple:
    """Cells with an input whose capacitance with its wire lies above the max_capacitance of every other
    cell, so that only a cell of their own kind may drive them and a repair could never make them legal.
    At nom and mid that is etlow_inv_4, whose input takes more than any x1 cell may drive."""
    found = liberty.read_library(library, PathError)
    limits, inputs = {}, {}
    for cell in found.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            direction = str(pin.get("direction") or "").strip('"')
            if direction == "output" and pin.get("max_capacitance") is not None:
                limits[name] = float(pin.get("max_capacitance")) / liberty.CAP_SCALE
            elif direction == "input":
                inputs[name] = max(inputs.get(name, 0.0), float(pin.get("capacitance")) / liberty.CAP_SCALE)
    if not limits:
        raise PathError(f"{library} gives no cell a max_capacitance")
    return tuple(sorted(name for name, capacitance in inputs.items()
                        if all(capacitance + wire()[1] > limit for other, limit in limits.items() if other != name)))


# TOOLS

def _run(command: list, work: Path, name: str, timeout: int, log: str) -> str:
    environment = dict(os.environ, TMPDIR="/tmp")
    if environment.get("TERM", "dumb") == "dumb":
        # Yosys's abc hangs when TERM is unset or dumb
        environment["TERM"] = "xterm"
    try:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=environment, start_new_session=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PathError(f"{command[0]} is not on PATH") from None
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise PathError(f"{name}: {command[0]} did not finish in {timeout} s") from None
    (work / log).write_text(output)
    if process.returncode != 0:
        said = " | ".join(output.strip().splitlines()[-4:])
        raise PathError(f"{name}: {command[0]} exited with {process.returncode} ({work / log}): {said}")
    return output


# a buffer that insbuf put on a constant, written as Yosys writes an instance
CONSTANT_BUFFER = re.compile(rf"^\s*{DRIVER[0]}\s+(\S+)\s*\(\s*\.A\((1'[bh][01])\),\s*\.X\(([^()\s]+)\)\s*\);\s*\n",
                             re.MULTILINE)


@dataclass
class Mapped:
    netlist: Path
    constants: dict          # output port -> 0 or 1, held by an assign and not timed


def map_design(design: Design, library: Path, work: Path, avoid: tuple = ()) -> Mapped:
    """The gate-level Verilog of a design on the library: synthesised by abc, or read as written.

    An output that equals an input or another net gets a buffer of the library, so that the deck and the
    SPEF carry every net. An output held at a constant keeps its assign, because the library has no tie
    cell, and is named in constants. abc leaves the cells of avoid unused."""
    if not design.file.is_file():
        raise PathError(f"{design.file} is missing")
    out = work / "mapped.v"
    steps = [f'read_liberty -lib "{library.resolve()}"', f'read_verilog "{design.file.resolve()}"']
    if design.synthesise:
        dont_use = "".join(f" -dont_use {cell}" for cell in avoid)
        steps += [f"synth -flatten -top {design.module}", f'abc -liberty "{library.resolve()}"{dont_use}', "opt_clean -purge",
                  f"insbuf -buf {DRIVER[0]} A {DRIVER[1]}", "splitnets -ports"]
    else:
        steps += [f"hierarchy -check -top {design.module}"]
    steps += [f'write_verilog -noattr -noexpr -defparam "{out}"']
    _run(["yosys", "-q", "-p", "; ".join(steps)], work, design.name, YOSYS_TIMEOUT, "yosys.log")
    text = out.read_text()
    constants = {}
    if design.synthesise:
        for match in CONSTANT_BUFFER.finditer(text):
            constants[match.group(3)] = int(match.group(2)[-1])
        text = CONSTANT_BUFFER.sub("", text)
        if constants:
            closing = text.rindex("endmodule")
            text = text[:closing] + "".join(f"  assign {port} = 1'b{level};\n" for port, level in constants.items()) \
                + text[closing:]
            out.write_text(text)
    held = {f"assign {port} = 1'b{level};" for port, level in constants.items()}
    if any(line.strip().startswith("assign ") and line.strip() not in held for line in text.splitlines()):
        raise PathError(f"{design.name}: the mapped netlist holds an assign, which neither the deck nor SPEF carries")
    return Mapped(out, constants)


STA_PROBLEM = re.compile(r"\b(Warning|Error)\b|\[(WARNING|ERROR)\b", re.IGNORECASE)


def run_sta(lines: list[str], work: Path, name: str, tag: str) -> str:
    """One OpenSTA run of the project's procedures. A warning or an error fails it."""
    if not STA_PROCEDURES.is_file():
        raise PathError(f"{STA_PROCEDURES} is missing")
    script = work / f"{tag}.tcl"
    script.write_text("\n".join([f"source {{{STA_PROCEDURES}}}"] + lines) + "\n")
    output = _run(["sta", "-no_init", "-exit", str(script)], work, name, STA_TIMEOUT, f"{tag}.log")
    problems = [line for line in output.splitlines() if STA_PROBLEM.search(line)]
    if problems:
        raise PathError(f"{name}: OpenSTA said '{problems[0].strip()}' ({work / (tag + '.log')})")
    return output


def tcl_word(text) -> str:
    return "{" + str(text) + "}"


def tcl_list(items) -> str:
    return "[list " + " ".join(tcl_word(item) for item in items) + "]"


# NETLIST

def read_netlist(path: Path, top: str) -> sensitise.Netlist:
    """The netlist as OpenSTA names it, from etlow_netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PathError(f"cannot read {path}: {error.strerror}") from None
    inputs, outputs, instances = [], [], {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        if fields[0] == "port" and len(fields) == 3 and fields[2] in ("input", "output"):
            (inputs if fields[2] == "input" else outputs).append(fields[1])
        elif fields[0] == "instance" and len(fields) >= 4:
            pins = {}
            for item in fields[3:]:
                parts = item.split("=", 2)
                if len(parts) != 3 or parts[1] not in ("input", "output"):
                    raise PathError(f"{path}:{number}: garbled pin {item!r}")
                if not parts[2]:
                    raise PathError(f"{path}:{number}: pin {fields[1]}/{parts[0]} is not connected")
                pins[parts[0]] = parts[2]
            instances[fields[1]] = sensitise.Instance(fields[1], fields[2], pins)
        else:
            raise PathError(f"{path}:{number}: unparsed line {line!r}")
    if not inputs or not outputs or not instances:
        raise PathError(f"{path} holds no input, output or instance")
    return sensitise.Netlist(top, inputs, outputs, instances)


@dataclass(frozen=True)
class Net:
    name: str
    driver: tuple            # ("port", name) or (instance, pin)
    loads: tuple             # of the same form


def nets(netlist: sensitise.Netlist, functions: dict) -> dict[str, Net]:
    drivers, loads = {}, {}
    for port in netlist.inputs:
        drivers[port] = ("port", port)
    for port in netlist.outputs:
        loads.setdefault(port, []).append(("port", port))
    for instance in netlist.instances.values():
        if instance.cell not in functions:
            raise PathError(f"instance {instance.name} is a {instance.cell}, which the library lacks")
        output = functions[instance.cell].output
        for pin, net in instance.pins.items():
            if pin == output:
                if net in drivers:
                    raise PathError(f"net {net} has two drivers")
                drivers[net] = (instance.name, pin)
            else:
                loads.setdefault(net, []).append((instance.name, pin))
    missing = sorted(set(loads) - set(drivers))
    if missing:
        raise PathError(f"net {missing[0]} has no driver")
    return {name: Net(name, driver, tuple(sorted(loads.get(name, [])))) for name, driver in sorted(drivers.items())}


# WIRES AND SPEF

def wire() -> tuple[float, float]:
    """Ohm and F of the wire to one load."""
    return WIRE_LENGTH_UM * WIRE_OHM_PER_UM, WIRE_LENGTH_UM * WIRE_F_PER_UM


def escaped_names(verilog: str) -> set[str]:
    """Names that a Verilog netlist writes as escaped identifiers, such as \\a[0] for a port split from a bus."""
    return set(re.findall(r"\\(\S+)", verilog))


def spef_name(name: str, escaped: set = frozenset()) -> str:
    # a bus bit keeps its brackets, while an escaped name that holds them is one name to SPEF as well
    special = r"([\[\]/:*.\\])" if name in escaped else r"([/:*.\\])"
    return re.sub(special, r"\\\1", name)


def spef_node(node: tuple, escaped: set = frozenset()) -> str:
    owner, pin = node
    return spef_name(pin, escaped) if owner == "port" else f"{spef_name(owner, escaped)}:{spef_name(pin)}"


def spef_text(found: dict[str, Net], top: str, escaped: set = frozenset()) -> str:
    """Every net as a pi of met1 from its driver to each load, in SPEF."""
    ohms, farads = wire()
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{top}"', '*DATE "0"', '*VENDOR "etlow"', '*PROGRAM "etlow paths"',
             '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    ports = sorted({net.driver[1] for net in found.values() if net.driver[0] == "port"}
                   | {load[1] for net in found.values() for load in net.loads if load[0] == "port"})
    directions = {net.driver[1]: "I" for net in found.values() if net.driver[0] == "port"}
    lines += ["*PORTS"] + [f"{spef_name(port, escaped)} {directions.get(port, 'O')}" for port in ports] + [""]
    for net in found.values():
        total = farads * len(net.loads)
        lines += [f"*D_NET {spef_name(net.name, escaped)} {total * 1e15:.6g}", "*CONN"]
        for node, direction in [(net.driver, "O")] + [(load, "I") for load in net.loads]:
            kind = "*P" if node[0] == "port" else "*I"
            # a port that drives the net is an input of the design
            port_direction = "I" if node == net.driver else "O"
            lines.append(f"{kind} {spef_node(node, escaped)} {port_direction if node[0] == 'port' else direction}")
        if net.loads:
            lines.append("*CAP")
            lines.append(f"1 {spef_node(net.driver, escaped)} {farads / 2 * len(net.loads) * 1e15:.6g}")
            lines += [f"{k} {spef_node(load, escaped)} {farads / 2 * 1e15:.6g}" for k, load in enumerate(net.loads, 2)]
            lines.append("*RES")
            lines += [f"{k} {spef_node(net.driver, escaped)} {spef_node(load, escaped)} {ohms:.6g}" for k, load in enumerate(net.loads, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def read_spef_nets(text: str) -> dict[str, float]:
    """D_NET names and total capacitances (fF) of a SPEF file."""
    found = {}
    for line in text.splitlines():
        if line.startswith("*D_NET"):
            parts = line.split()
            if len(parts) != 3:
                raise PathError(f"garbled SPEF line {line!r}")
            found[parts[1].replace("\\", "")] = float(parts[2])
    return found


def spef_misses(text: str, found: dict[str, Net]) -> list[str]:
    """Nets of the netlist that the SPEF lacks, and nets that it holds beyond them."""
    written = read_spef_nets(text)
    return ([f"net {name} has no parasitics" for name in sorted(set(found) - set(written))]
            + [f"SPEF net {name} is not in the netlist" for name in sorted(set(written) - set(found))])


# OPENSTA PATHS

@dataclass(frozen=True)
class Point:
    pin: str                 # "port" or "instance/PIN"
    instance: str            # "" at a port
    cell: str
    arrival: float           # s
    slew: float              # s


@dataclass(frozen=True)
class Timed:
    start: str
    endpoint: str
    points: tuple

    @property
    def stages(self) -> list[sensitise.Stage]:
        inner = self.points[1:-1]
        if len(inner) % 2:
            raise PathError(f"path {self.start} to {self.endpoint}: an instance pin has no partner")
        found = []
        for entry, exit_ in zip(inner[0::2], inner[1::2]):
            if entry.instance != exit_.instance or not entry.instance:
                raise PathError(f"path {self.start} to {self.endpoint}: {entry.pin} and {exit_.pin} are not one stage")
            found.append(sensitise.Stage(entry.instance, pin_name(entry.pin), pin_name(exit_.pin)))
        return found

    @property
    def delay(self) -> float:
        """From the first stage's input pin, on the design's input net, to the endpoint."""
        return self.points[-1].arrival - self.points[1].arrival

    def stage_figures(self) -> list[tuple[float, float]]:
        """Delay and output slew of each stage."""
        inner = self.points[1:-1]
        return [(exit_.arrival - entry.arrival, exit_.slew) for entry, exit_ in zip(inner[0::2], inner[1::2])]


def pin_name(pin: str) -> str:
    return pin.rsplit("/", 1)[1]


def read_report(base: Path) -> list[Timed]:
    """The paths of one etlow_report: BASE.json from report_checks, with the arrival of every point taken
    from BASE.arrivals, in ps. A report with no path gives none."""
    json_path, arrivals_path = Path(f"{base}.json"), Path(f"{base}.arrivals")
    try:
        data = json.loads(json_path.read_text())
        arrivals = arrival_lists(arrivals_path.read_text(), arrivals_path)
    except OSError as error:
        raise PathError(f"cannot read {error.filename}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PathError(f"{json_path} is not an OpenSTA JSON report: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), list):
        raise PathError(f"{json_path} is not an OpenSTA JSON report: no list of checks")
    if len(arrivals) != len(data["checks"]):
        raise PathError(f"{arrivals_path}: {len(arrivals)} paths against {len(data['checks'])} in {json_path}")
    found = []
    for check, precise in zip(data["checks"], arrivals):
        try:
            items = check["source_path"]
            if [item["pin"] for item in items] != [pin for pin, _ in precise]:
                raise PathError(f"{arrivals_path}: the points of a path are not those of {json_path}")
            points = tuple(Point(item["pin"], item["instance"], item["cell"], arrival, float(item["slew"]))
                           for item, (_, arrival) in zip(items, precise))
            timed = Timed(check["startpoint"], check["endpoint"], points)
        except (KeyError, TypeError, ValueError) as error:
            raise PathError(f"{json_path}: a path lacks {error}") from None
        if len(points) < 4 or points[0].instance or points[-1].instance:
            raise PathError(f"{json_path}: the path {timed.start} to {timed.endpoint} does not run from a port to "
                            "a port")
        if points[0].pin != timed.start or points[-1].pin != timed.endpoint:
            raise PathError(f"{json_path}: the path's points do not start at {timed.start} and end at "
                            f"{timed.endpoint}")
        found.append(timed)
    return found


def arrival_lists(text: str, where: Path) -> list[list[tuple[str, float]]]:
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line == "path":
            found.append([])
            continue
        fields = line.split("\t")
        if len(fields) != 2 or not found:
            raise PathError(f"{where}:{number}: unparsed line {line!r}")
        try:
            found[-1].append((fields[0], float(fields[1]) * 1e-12))
        except ValueError:
            raise PathError(f"{where}:{number}: unparsed arrival {fields[1]!r}") from None
    return found


def one_report(path: Path) -> Timed:
    found = read_report(path)
    if len(found) != 1:
        raise PathError(f"{path}: {len(found)} paths where one was asked for")
    return found[0]


# DECK

def node_name(net: str, load: tuple | None, numbers: dict) -> str:
    """A SPICE node for a net's driver end, or for one load's end of its wire."""
    number = numbers.setdefault(net, len(numbers))
    if load is None:
        return f"w{number}"
    return f"w{number}_{re.sub(r'[^0-9A-Za-z]', '_', load[0])}_{re.sub(r'[^0-9A-Za-z]', '_', load[1])}"


@dataclass(frozen=True)
class PathPoint:
    """One sensitised path as a deck runs it."""
    design: str
    netlist: sensitise.Netlist
    nets: tuple              # Net of every net
    launch: str
    launch_edge: str
    held: tuple              # (port, level)
    stages: tuple            # sensitise.Stage
    stage_edges: tuple       # (input edge, output edge)
    endpoint: str
    watch: tuple             # (instance, pin, held level) of side inputs in the launch cone
    drivers: tuple           # (port, driving cell) of every primary input
    drive: object            # drive.Drive of the launching driving cell's input
    slew: float              # s, the driving cell's input transition
    stop: float
    resolve: float


def pin_node(point: PathPoint, numbers: dict, instance: str, pin: str) -> str:
    for net in point.nets:
        if net.driver == (instance, pin):
            return node_name(net.name, None, numbers)
        if (instance, pin) in net.loads:
            return node_name(net.name, (instance, pin), numbers)
    raise PathError(f"{instance}/{pin} is on no net")


def deck(points: list, condition: Condition, tag: str) -> spice.Deck:
    if len(points) != 1:
        raise PathError("a path deck holds one path")
    point = points[0]
    vdd = condition.vdd
    numbers: dict = {}
    ohms, farads = wire()
    subjects = {subject.name: subject for subject in characterise.own_subjects(
        sorted({instance.cell for instance in point.netlist.instances.values()} | set(dict(point.drivers).values())))}
    lines = []

    # wires
    for net in point.nets:
        near = node_name(net.name, None, numbers)
        for k, load in enumerate(net.loads):
            far = node_name(net.name, load, numbers)
            lines += [f"cwn{numbers[net.name]}_{k} {near} 0 {spice.spice_number(farads / 2)}",
                      f"rw{numbers[net.name]}_{k} {near} {far} {spice.spice_number(ohms)}",
                      f"cwf{numbers[net.name]}_{k} {far} 0 {spice.spice_number(farads / 2)}"]
            if load[0] == "port":
                lines.append(f"cout{numbers[net.name]} {far} 0 {spice.spice_number(OUTPUT_LOAD)}")

    # instances
    for k, instance in enumerate(point.netlist.instances.values()):
        subject = subjects[instance.cell]
        nodes = []
        for port in subject.ports:
            if port in ("VGND", "VNB", "VPB", "VPWR"):
                nodes.append(port)
            elif port in instance.pins:
                nodes.append(pin_node(point, numbers, instance.name, port))
            else:
                raise PathError(f"instance {instance.name} leaves {port} open")
        lines.append(f"xi{k} {' '.join(nodes)} {subject.name}")

    # driving cells and sources
    held, drivers = dict(point.held), dict(point.drivers)
    start, _ = characterise.edge_window(point.drive, point.slew)
    for k, port in enumerate(point.netlist.inputs):
        driver = subjects[drivers[port]]
        ports = {driver.inputs[0]: f"d{k}", driver.output: node_name(port, None, numbers)}
        lines.append(f"xd{k} {' '.join(ports.get(name, name) for name in driver.ports)} {driver.name}")
        if port == point.launch:
            # an inverting driving cell takes the other edge at its input
            edge = point.launch_edge if not inverting(driver) else other(point.launch_edge)
            lines.append(f"vd{k} d{k} 0 pwl({characterise.edge_pwl(point.drive, point.slew, edge, vdd, start)})")
        elif port in held:
            lines.append(f"vd{k} d{k} 0 {spice.spice_number(vdd if held[port] else 0.0)}")
        else:
            raise PathError(f"input {port} is neither launched nor held")

    # measures
    step = min(point.stop / 400, point.resolve / 25)
    measures, names = [], []

    def crossing(name: str, node: str, edge: str, share: float):
        level = share * vdd if edge == "rise" else (1 - share) * vdd
        measures.append(f"meas tran m0_{name} when v({node})={spice.spice_number(level)} {edge}=last")
        names.append(f"m0_{name}")

    for k, (item, (in_edge, out_edge)) in enumerate(zip(point.stages, point.stage_edges)):
        crossing(f"s{k}_in", pin_node(point, numbers, item.instance, item.input), in_edge, 0.5)
        output = pin_node(point, numbers, item.instance, item.output)
        for share, label in ((0.2, "lo"), (0.5, "mid"), (0.8, "hi")):
            crossing(f"s{k}_{label}", output, out_edge, share)
    crossing("end", node_name(point.endpoint, ("port", point.endpoint), numbers), point.stage_edges[-1][1], 0.5)
    for k, (instance, pin, _) in enumerate(point.watch):
        node = pin_node(point, numbers, instance, pin)
        measures += [f"meas tran m0_g{k}_max max v({node})", f"meas tran m0_g{k}_min min v({node})"]
        names += [f"m0_g{k}_max", f"m0_g{k}_min"]

    steps = [f"tran {spice.spice_number(step / 4)} {spice.spice_number(point.stop)} 0 {spice.spice_number(step)}"]
    values = {
        "name": point.design,
        "what": f"{point.launch} {point.launch_edge} to {point.endpoint}",
        **spice.corner_values(condition, subjects.values()),
        "circuit": "\n".join(lines),
        "steps": "\n".join(steps + measures),
    }
    name = f"path/{point.design}/{condition.name}/{point.launch}.{point.launch_edge}.{point.endpoint}/{tag}"
    text = spice.render(spice.template("path.sp"), values, name)
    return spice.Deck(name, text, kit.corner_section(condition.process)[1], tuple(names))


def inverting(subject) -> bool:
    return subject.function.replace(" ", "").strip("()") == f"!{subject.inputs[0]}"


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass
class Simulated:
    delay: float                 # s, first stage's input pin to the endpoint
    stages: list                 # (delay, output slew) of each stage
    glitches: list               # V, the largest move of each watched side input from its held level
    switched: list               # watched side inputs that crossed half the supply


def simulated(values: dict, point: PathPoint, vdd: float) -> Simulated:
    figures = []
    for k in range(len(point.stages)):
        figures.append((values[f"s{k}_mid"] - values[f"s{k}_in"], abs(values[f"s{k}_hi"] - values[f"s{k}_lo"])))
    glitches, switched = [], []
    for k, (instance, pin, level) in enumerate(point.watch):
        held = vdd if level else 0.0
        move = max(abs(values[f"g{k}_max"] - held), abs(values[f"g{k}_min"] - held))
        glitches.append(move)
        if move > vdd / 2:
            switched.append(f"{instance}/{pin}")
    return Simulated(values["end"] - values["s0_in"], figures, glitches, switched)


# ONE DESIGN

@dataclass
class Compared:
    library: str
    design: str
    endpoint: str
    edge: str
    status: str                  # "compared", or why the path has no error figure
    launch: str = ""
    launch_edge: str = ""
    stages: tuple = ()
    held: tuple = ()
    case: Timed | None = None    # OpenSTA with the deck's side inputs as case analysis
    worst: Timed | None = None   # OpenSTA with no case analysis
    sdf: Timed | None = None     # OpenSTA on the written SDF
    spice: Simulated | None = None
    tried: list = field(default_factory=list)    # paths passed over, and why
    margin: float | None = None  # % of repair_design's margin at which the design was made legal; None: not repaired

    @property
    def error_pct(self) -> float:
        return 100 * (self.case.delay - self.spice.delay) / self.spice.delay

    @property
    def worst_error_pct(self) -> float:
        return 100 * (self.worst.delay - self.spice.delay) / self.spice.delay

    def stage_errors(self) -> list[tuple[str, float, float]]:
        """Each stage's OpenSTA delay and output slew against ngspice, in %."""
        found = []
        for item, (delay, slew), (spice_delay, spice_slew) in zip(self.stages, self.case.stage_figures(),
                                                                   self.spice.stages):
            found.append((f"{item.instance}/{item.input}", 100 * (delay - spice_delay) / spice_delay,
                          100 * (slew - spice_slew) / spice_slew))
        return found

    def worst_stage(self) -> tuple[str, float, float]:
        return max(self.stage_errors(), key=lambda entry: abs(entry[1]))


def driver_slew(found: dict, cell: str) -> float:
    for (name, _, _, _), tables_of in found.items():
        if name == cell:
            return stage.log_place(tables_of["cell_rise"][0], DRIVER_SLEW_PLACE)
    raise PathError(f"the library has no {cell}")


def constraints(design: Design, found: dict, inputs: list) -> list[str]:
    """The driving cells of every input at the middle of their slew index, and the output load."""
    lines = []
    for port in inputs:
        cell = design.driver(port)
        subject = characterise.own_subjects([cell])[0] if cell in characterise.LIBRARY_CELLS else None
        if subject is None:
            raise PathError(f"{design.name}: the driving cell {cell} is not a cell of the library")
        transition = tables.round_sig(driver_slew(found, cell) * 1e9, 4)
        lines.append(f"etlow_drive {tcl_word(port)} {cell} {subject.output} {transition:g}")
    return [f"etlow_constrain {OUTPUT_LOAD * 1e12:g}"] + lines


def held_list(held: dict) -> list:
    return [item for port in sorted(held) for item in (port, held[port])]


def path_call(tag: str, launch: str, launch_edge: str, stages, endpoint: str, edge: str, held: dict,
              worst: bool = True) -> str:
    throughs = [f"{item.instance}/{item.input}" for item in stages]
    return (f"etlow_path {tcl_word(tag)} {tcl_word(launch)} {launch_edge} {tcl_list(throughs)} {tcl_word(endpoint)} "
            f"{edge} {tcl_list(held_list(held))} {int(worst)}")


def choose(candidates: list[Timed], netlist, functions, edge: str, prefer: dict) -> tuple:
    """The first candidate that a vector sensitises, with the others passed over before it."""
    passed = []
    for timed in candidates:
        stages = timed.stages
        found = sensitise.sensitise(netlist, functions, timed.start, stages, edge, prefer or None, VECTORS)
        if found is not None:
            return timed, stages, found, passed
        passed.append(f"{timed.start} through {len(stages)} stages: no vector with steady side inputs")
    return None, None, None, passed


def timed_outputs(outputs: list, held: dict, chosen=None) -> list:
    """The outputs to time, in the netlist's order: every one, or those chosen. A chosen name that is no output
    of the design fails, and one held at a constant is reported as such and not timed."""
    if not chosen:
        return list(outputs)
    unknown = sorted(set(chosen) - set(outputs) - set(held))
    if unknown:
        raise PathError(f"{unknown[0]} is no output of the design (its outputs: {', '.join(list(outputs) + list(held))})")
    return [port for port in outputs if port in chosen]


def run_design(design: Design, library: Path, condition: Condition, work: Path, only=None) -> list[Compared]:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    library = Path(library).resolve()
    found_tables = liberty.timing_tables(library)
    drives = liberty.driver_waveforms(library)

    # mapped, made legal, and named as OpenSTA names it
    avoided = undrivable(library)
    mapped = map_design(design, library, work, avoided)
    functions = sensitise.functions(library)
    held = {port.lstrip("\\").strip(): level for port, level in mapped.constants.items()}
    if design.synthesise:
        # repair_design sees the wire of every load pin through the library's input capacitances, and that of
        # every output in its load, as our check on the SPEF does; an estimate from its placement does not
        wired = legal.wired_library(library, work / "wired.lib", wire()[1])
    for margin in MARGINS if design.synthesise else (None,):
        netlist_file = mapped.netlist
        if margin is not None:
            # repair_design takes the load in the library unit, pF
            legal.legalise(wired, mapped.netlist, design.module, work / "legal.v", work / "legal",
                           (OUTPUT_LOAD + wire()[1]) * 1e12, margin=margin, parasitics="none", avoid=avoided)
            netlist_file = work / "legal.v"
        read = f"etlow_read {tcl_word(library)} {tcl_word(netlist_file)} {design.module}"
        run_sta([read, f"etlow_netlist {tcl_word(work / 'netlist.tsv')}"], work, design.name, "netlist")
        netlist = read_netlist(work / "netlist.tsv", design.module)
        missing = sorted(set(held) - set(netlist.outputs))
        if missing:
            raise PathError(f"{design.name}: the constant output {missing[0]} is not an output of the netlist")
        # an output held at a constant has no path and no net of its own
        netlist = sensitise.Netlist(netlist.top, netlist.inputs, [port for port in netlist.outputs if port not in held],
                                    netlist.instances)
        timed_ports = timed_outputs(netlist.outputs, held, only)
        found = nets(netlist, functions)
        spef = work / f"{design.module}.spef"
        text = spef_text(found, design.module, escaped_names(netlist_file.read_text()))
        misses = spef_misses(text, found)
        if misses:
            raise PathError(f"{spef}: " + "; ".join(misses[:4]))
        spef.write_text(text)
        constrain = constraints(design, found_tables, netlist.inputs)

        # legality on our own wires, and candidate paths
        run_sta([read, f"read_spef {tcl_word(spef)}", "report_parasitic_annotation -report_unannotated > "
                 + tcl_word(work / "annotation.txt")] + constrain
                + [f"etlow_violators {tcl_word(work / 'violators.txt')}",
                   f"etlow_candidates {tcl_word(work)} {CANDIDATES} {tcl_list(timed_ports)}"], work,
                design.name, "candidates")
        check_annotation((work / "annotation.txt").read_text(), design.name)
        violators = legal.violators((work / "violators.txt").read_text())
        if not violators:
            break
    said = "; ".join(f"{item.pin} {item.check} {item.value:g} against {item.limit:g}" for item in violators[:4])
    if design.only and library.stem.removeprefix("etlow_") not in design.only:
        # a design that the designs file holds illegal here must be so, or its entry is stale
        if not violators:
            raise PathError(f"{design.name} is legal at {condition.name}, where the designs file says that "
                            f"{design.reason}")
        return [Compared(library.stem, design.name, "", "", f"not legal ({said}), because {design.reason}")]
    if violators:
        raise PathError(f"{design.name} at {condition.name} is not legal: {said}")

    results = [Compared(library.stem, design.name, port, "", f"held at {level} by an assign, not timed", margin=margin)
               for port, level in held.items()]
    calls = []
    for endpoint in timed_ports:
        for edge in ("rise", "fall"):
            candidates = read_report(work / f"candidates.{endpoint}.{edge}")
            timed, stages, chosen, passed = choose(candidates, netlist, functions, edge, design.prefer)
            result = Compared(library.stem, design.name, endpoint, edge, "compared" if timed else "no vector",
                              tried=passed, margin=margin)
            results.append(result)
            if timed is None:
                continue
            result.launch, result.launch_edge = timed.start, chosen.launch_edge
            result.stages, result.held = tuple(stages), tuple(sorted(chosen.held.items()))
            tag = f"path.{len(calls)}"
            calls.append((result, tag, chosen))

    lines = [read, f"read_spef {tcl_word(spef)}"] + constrain
    lines += [path_call(str(work / tag), r.launch, r.launch_edge, r.stages, r.endpoint, r.edge, dict(r.held))
              for r, tag, _ in calls]
    lines.append(f"etlow_write_sdf {tcl_word(work / (design.name + '.sdf'))}")
    run_sta(lines, work, design.name, "paths")
    for result, tag, _ in calls:
        result.case = one_report(work / f"{tag}.case")
        result.worst = one_report(work / f"{tag}.worst")
        check_same_path(result, result.case)
        check_same_path(result, result.worst)

    # the written SDF, read back by a fresh OpenSTA
    sdf = work / f"{design.name}.sdf"
    lines = [read] + constrain + [f"read_sdf {tcl_word(sdf)}", f"etlow_annotated {tcl_word(work / 'annotated.txt')}"]
    lines += [path_call(str(work / (tag + ".sdf")), r.launch, r.launch_edge, r.stages, r.endpoint, r.edge, dict(r.held),
                        worst=False) for r, tag, _ in calls]
    run_sta(lines, work, design.name, "sdf")
    check_annotated((work / "annotated.txt").read_text(), design.name)
    cond_misses = sdf_cond_misses(sdf.read_text(), liberty_sdf_conds(library))
    if cond_misses:
        raise PathError(f"{sdf}: " + "; ".join(cond_misses[:4]))
    for result, tag, _ in calls:
        result.sdf = one_report(work / f"{tag}.sdf.case")
        check_same_path(result, result.sdf)
        # each cell and wire delay of the path is rounded in the SDF, and OpenSTA holds arrivals as floats
        rounding = (SDF_ROUNDING * 2 * (len(result.stages) + 1)
                    + FLOAT_SHARE * (abs(result.sdf.points[-1].arrival) + abs(result.case.points[-1].arrival)) * 2)
        if abs(result.sdf.delay - result.case.delay) > rounding:
            raise PathError(f"{design.name} {result.endpoint} {result.edge}: the SDF path delay "
                            f"{result.sdf.delay * 1e12:.4f} ps is not the Liberty path delay "
                            f"{result.case.delay * 1e12:.4f} ps within the SDF's rounding")

    # ngspice
    points = []
    drivers = tuple((port, design.driver(port)) for port in netlist.inputs)
    for result, _, chosen in calls:
        cell = design.driver(result.launch)
        if (cell, "A") not in drives:
            raise PathError(f"{library.name} names no input edge of {cell}/A")
        drive, slew = drives[(cell, "A")], driver_slew(found_tables, cell)
        slews = [item.slew for item in result.case.points] + [slew]
        stop = tables.round_up(characterise.edge_window(drive, slew)[1] + 3 * result.worst.points[-1].arrival
                               + 5 * max(slews), 2)
        points.append(PathPoint(design.name, netlist, tuple(found.values()), result.launch, result.launch_edge,
                                result.held, result.stages, tuple(chosen.edges), result.endpoint,
                                tuple(chosen.in_cone), drivers, drive, slew, stop, tables.round_down(min(slews), 2)))
    measured = spice.measure_points(points, lambda chunk, tag: deck(chunk, condition, tag), per_deck=1)
    for (result, _, _), point, values in zip(calls, points, measured):
        result.spice = simulated(values, point, condition.vdd)
        if result.spice.switched:
            result.status = f"side input {result.spice.switched[0]} switched"
    return results


def check_same_path(result: Compared, timed: Timed):
    if [(item.instance, item.input, item.output) for item in timed.stages] != \
            [(item.instance, item.input, item.output) for item in result.stages]:
        raise PathError(f"{result.design} {result.endpoint} {result.edge}: OpenSTA timed another path than the "
                        "sensitised one")


# ANNOTATION

SDF_ROUNDING = 0.5e-15           # s, half the last digit that etlow_write_sdf keeps (6 digits of a ns)
FLOAT_SHARE = 2.0 ** -24         # the resolution of OpenSTA's single-precision arrivals
ANNOTATION_LINE = re.compile(r"^\s*(.+?)\s+(\d+)\s+(\d+)\s+(\d+)\s*$")


def check_annotation(text: str, name: str):
    """report_parasitic_annotation must count no unannotated net."""
    match = re.search(r"Found (\d+) unannotated drivers", text)
    if not match:
        raise PathError(f"{name}: the parasitic annotation report has no count of unannotated drivers")
    if int(match.group(1)):
        raise PathError(f"{name}: {match.group(1)} nets have no parasitics in the SPEF")


def check_annotated(text: str, name: str):
    """report_annotated_delay must show every cell and net arc annotated."""
    rows = {}
    for line in text.splitlines():
        match = ANNOTATION_LINE.match(line)
        if match and not match.group(1).startswith("-"):
            rows[match.group(1).strip()] = tuple(int(match.group(k)) for k in (2, 3, 4))
    if not rows:
        raise PathError(f"{name}: the annotated delay report holds no count")
    for what, (total, annotated, unannotated) in rows.items():
        if unannotated or annotated != total:
            raise PathError(f"{name}: {unannotated} of {total} {what} arcs are not annotated by the SDF")


def liberty_sdf_conds(library: Path) -> dict:
    """cell -> the sdf_cond strings of its timing groups."""
    found = {}
    for cell, _, timing in liberty._timing_groups(library):
        cond = timing.get("sdf_cond")
        if cond is not None:
            found.setdefault(cell, set()).add(str(cond).strip('"'))
    return found


SDF_CELL = re.compile(r"\(CELLTYPE\s+\"([^\"]+)\"\)")
SDF_COND = re.compile(r"\(COND\s+(.+?)\s*\(IOPATH", re.DOTALL)


def sdf_cond_misses(text: str, conds: dict) -> list[str]:
    """COND entries of the SDF that are not the sdf_cond of their cell."""
    misses = []
    cells = list(SDF_CELL.finditer(text))
    for k, match in enumerate(cells):
        body = text[match.end(): cells[k + 1].start() if k + 1 < len(cells) else len(text)]
        for cond in SDF_COND.findall(body):
            cond = " ".join(cond.split())
            if cond not in conds.get(match.group(1), set()):
                misses.append(f"COND {cond} of {match.group(1)} is no sdf_cond of the library")
    return misses


# ROWS AND REPORT

def rows(results: list[Compared]) -> list[dict]:
    made = []
    for result in results:
        row = dict.fromkeys(FIELDS, "")
        row.update(library=result.library, design=result.design, endpoint=result.endpoint, edge=result.edge,
                   status=result.status, launch=result.launch, launch_edge=result.launch_edge,
                   stages=str(len(result.stages)), held=" ".join(f"{port}={level}" for port, level in result.held))
        if result.case is not None:
            row.update(sta_ps=f"{result.case.delay * 1e12:.2f}", worst_ps=f"{result.worst.delay * 1e12:.2f}",
                       sdf_ps=f"{result.sdf.delay * 1e12:.2f}")
        if result.spice is not None:
            name, delay_pct, _ = result.worst_stage()
            row.update(spice_ps=f"{result.spice.delay * 1e12:.2f}", error_pct=f"{result.error_pct:.2f}",
                       worst_error_pct=f"{result.worst_error_pct:.2f}", worst_stage=name,
                       worst_stage_pct=f"{delay_pct:.2f}",
                       glitch_mv=f"{max(result.spice.glitches, default=0.0) * 1e3:.0f}")
        made.append(row)
    return made


def write_rows(made: list[dict], path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(made)


def gate_misses(results: list[Compared]) -> list[str]:
    """Compared paths more than GATE_PCT from ngspice, and designs with no compared path."""
    misses = []
    for result in results:
        if result.status == "compared" and abs(result.error_pct) > GATE_PCT:
            misses.append(f"{result.library} {result.design} {result.endpoint} {result.edge}: OpenSTA "
                          f"{result.case.delay * 1e12:.1f} ps against ngspice {result.spice.delay * 1e12:.1f} ps, "
                          f"{result.error_pct:+.2f} % (gate {GATE_PCT:g} %)")
    # a design that is not legal where the designs file says so, or that failed and is named apart, has none
    for key in dict.fromkeys((result.library, result.design) for result in results
                             if not result.status.startswith(("not legal", "failed"))):
        if not any(result.status == "compared" for result in results if (result.library, result.design) == key):
            misses.append(f"{key[0]} {key[1]}: no path was compared")
    return misses


def goal_key(result: Compared) -> str:
    return f"goal:{result.library.removeprefix('etlow_')}:{result.design}/{result.endpoint}/{result.edge}"


def goal_rows(results: list[Compared], where: str = "reports/paths.md") -> list[str]:
    """A pending row for each compared path past GOAL_PCT, with its worst stage."""
    lines = []
    for result in results:
        if result.status == "compared" and abs(result.error_pct) > GOAL_PCT:
            name, delay_pct, slew_pct = result.worst_stage()
            lines.append(f"{goal_key(result)}  OpenSTA is {result.error_pct:+.2f} % from ngspice on this path, past "
                         f"our goal of {GOAL_PCT:g} % (the gate is {GATE_PCT:g} %). Its worst stage is {name}, "
                         f"{delay_pct:+.1f} % in delay and {slew_pct:+.1f} % in output slew, in {where}.")
    return lines


def goal_misses(results: list[Compared], keys: set, chosen=None) -> list[str]:
    """Goal misses that the pending list lacks, and goal rows of the libraries and designs run here under
    which nothing misses now. Where only the chosen outputs were timed, a row is judged only at the endpoints
    that were run, or over the whole design where it failed before any was timed."""
    missing = {line.split()[0] for line in goal_rows(results)}
    run = {f"goal:{result.library.removeprefix('etlow_')}:{result.design}/"
           + (f"{result.endpoint}/{result.edge}" if chosen and result.endpoint else "") for result in results}
    found = [f"{key} misses the goal and is not on the pending list" for key in sorted(missing - keys)]
    found += [f"{key} stands on the pending list, but nothing misses under it now" for key in sorted(keys - missing)
              if key.startswith(tuple(run))]
    return found


def glitches(results: list[Compared]) -> list[Compared]:
    """Simulated paths with a held side input that moved by more than GLITCH_SHARE of the supply."""
    return [result for result in results if result.spice and max(result.spice.glitches, default=0.0)
            > GLITCH_SHARE * float(result.library.rsplit("_", 1)[1].replace("v", "."))]


def worst_result(results: list[Compared]) -> Compared | None:
    compared = [result for result in results if result.status == "compared"]
    return max(compared, key=lambda result: abs(result.error_pct), default=None)


def report(results: list[Compared], command_line: str) -> str:
    lines = [f"<!-- {command_line} wrote this report ({provenance.commit_label()}, "
             f"ngspice-{spice.ngspice_version()}) -->", "", "# Timed paths", "",
             f"Each design is mapped onto the library by Yosys (`abc -liberty`) or read as written, made legal by "
             f"OpenROAD's `repair_design` where it was synthesised, and timed by OpenSTA with every wire as a pi of "
             f"{WIRE_LENGTH_UM:g} um of met1 to each load, read from SPEF. Every primary input is driven through "
             f"`{DRIVER[0]}` at the middle of its slew index, and every output carries {OUTPUT_LOAD * 1e15:g} fF. "
             f"ngspice runs the same netlist, wires and driving cells with the side inputs held as the sensitising "
             f"vector sets them, and OpenSTA takes those levels as case analysis. A delay runs from the first "
             f"stage's input pin to the endpoint, so the driving cell's own delay is left out of both. The error is "
             f"OpenSTA's delay less ngspice's, over ngspice's. The gate is {GATE_PCT:g} %, our goal {GOAL_PCT:g} %. "
             f"The worst-state column is OpenSTA without case analysis, which takes the slowest side state of each "
             f"arc, and the SDF column is a fresh OpenSTA on the written SDF. The longest of each design in that column is "
             f"marked as its worst path.", ""]
    for library in dict.fromkeys(result.library for result in results):
        chosen = [result for result in results if result.library == library]
        lines += [f"## `{library}`", "",
                  "| Design | Endpoint | Edge | From | Stages | OpenSTA (ps) | ngspice (ps) | Error | Worst state | "
                  "SDF (ps) | Worst stage |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        # each design's worst path, as OpenSTA times it without case analysis
        critical = {}
        for result in chosen:
            if result.status == "compared" and (result.design not in critical
                                               or result.worst.delay > critical[result.design].worst.delay):
                critical[result.design] = result
        for result in chosen:
            if not result.endpoint:
                continue
            if result.status != "compared":
                lines.append(f"| {result.design} | `{result.endpoint}` | {result.edge} | `{result.launch}` | "
                             f"{len(result.stages)} | | | {result.status} | | | |")
                continue
            name, delay_pct, slew_pct = result.worst_stage()
            mark = " (worst path)" if critical.get(result.design) is result else ""
            lines.append(f"| {result.design} | `{result.endpoint}`{mark} | {result.edge} | `{result.launch}` "
                         f"{result.launch_edge} | {len(result.stages)} | {result.case.delay * 1e12:.1f} | "
                         f"{result.spice.delay * 1e12:.1f} | {result.error_pct:+.2f} % | "
                         f"{result.worst_error_pct:+.2f} % | {result.sdf.delay * 1e12:.1f} | `{name}` "
                         f"{delay_pct:+.1f} % (slew {slew_pct:+.1f} %) |")
        lines.append("")
        lines += [f"{result.design}: {result.status}.\n" for result in chosen if not result.endpoint]
        margins = {result.design: result.margin for result in chosen if result.margin is not None}
        if margins:
            lines += ["Made legal by `repair_design` at a margin of " + ", ".join(
                f"{margin:g} % ({name})" for name, margin in margins.items()) + ".", ""]
        beyond = [result for result in chosen if result.status == "compared" and abs(result.error_pct) > GOAL_PCT]
        if beyond:
            lines += [f"Paths beyond the goal of {GOAL_PCT:g} %, with every stage's delay and output slew error:", ""]
            for result in beyond:
                stages_text = ", ".join(f"`{name}` {delay:+.1f} % ({slew:+.1f} %)"
                                        for name, delay, slew in result.stage_errors())
                lines.append(f"- {result.design} `{result.endpoint}` {result.edge}, {result.error_pct:+.2f} %: "
                             f"{stages_text}")
            lines.append("")
        passed = [(result, text) for result in chosen for text in result.tried]
        glitched = glitches(chosen)
        if passed or glitched:
            lines += ["Paths passed over, and held side inputs that moved:", ""]
            lines += [f"- {result.design} `{result.endpoint}` {result.edge}: {text}" for result, text in passed]
            lines += [f"- {result.design} `{result.endpoint}` {result.edge}: a side input in the launch cone moved "
                      f"by {max(result.spice.glitches) * 1e3:.0f} mV" for result in glitched]
            lines.append("")
    return "\n".join(lines)


# COMMAND

def conditions_of(supply: str, corner: str, temp: float | None) -> list[Condition]:
    points = characterise.supplies()
    if supply not in points:
        raise PathError(f"etlow/supplies.toml has no supply point '{supply}'")
    if corner == "typical":
        found = [Condition("tt", 25, points[supply])]
    else:
        found = characterise.corner_conditions(corner, points[supply])
    if temp is not None:
        found = [condition for condition in found if condition.temp == temp]
        if not found:
            raise PathError(f"no {corner} library at {temp:g} C")
    return found


def libraries_of(args) -> list[tuple[Path, Condition]]:
    if args.library:
        return [(Path(library), stage.condition_of(Path(library))) for library in args.library]
    if not args.supply:
        raise PathError("name a --supply or the --library files")
    return [(Path(args.lib) / f"etlow_{condition.name}.lib", condition)
            for condition in conditions_of(args.supply, args.corner, args.temp)]


def stage_rows(results: list[Compared]) -> list[dict]:
    """Every stage of every compared path, OpenSTA against ngspice."""
    made = []
    for result in results:
        if result.status != "compared":
            continue
        for item, (delay, slew), (spice_delay, spice_slew) in zip(result.stages, result.case.stage_figures(),
                                                                   result.spice.stages):
            made.append({"library": result.library, "design": result.design, "endpoint": result.endpoint,
                         "edge": result.edge, "stage": f"{item.instance}/{item.input}",
                         "sta_delay_ps": f"{delay * 1e12:.2f}", "spice_delay_ps": f"{spice_delay * 1e12:.2f}",
                         "sta_slew_ps": f"{slew * 1e12:.2f}", "spice_slew_ps": f"{spice_slew * 1e12:.2f}",
                         "delay_pct": f"{100 * (delay - spice_delay) / spice_delay:.2f}",
                         "slew_pct": f"{100 * (slew - spice_slew) / spice_slew:.2f}"})
    return made


def command(args) -> int:
    known = designs(Path(args.designs))
    chosen = args.design or list(known)
    unknown = sorted(set(chosen) - set(known))
    if unknown:
        raise PathError(f"{args.designs} has no design {unknown[0]}")
    results, failed = [], []
    for library, condition in libraries_of(args):
        if not library.is_file():
            raise PathError(f"{library} is missing")
        for name in chosen:
            # one design that fails must not hide the others, so it is named and the run goes on
            try:
                found = run_design(known[name], library, condition, Path(args.out) / condition.name / name,
                                   getattr(args, "output", None))
            except (PathError, legal.LegalError, sensitise.SensitiseError, spice.SpiceError, liberty.LibertyError,
                    characterise.CharacterisationError) as error:
                failed.append(f"{name} at {condition.name} failed: {error}")
                results.append(Compared(library.stem, name, "", "", f"failed: {error}"))
                print(f"{condition.name} {name}: failed: {error}")
                continue
            if found and found[0].margin is not None:
                print(f"{condition.name} {name}: legal after repair_design at a margin of {found[0].margin:g} %")
            for result in found:
                if result.status == "compared":
                    stage_name, delay_pct, _ = result.worst_stage()
                    print(f"{condition.name} {name} {result.endpoint} {result.edge}: OpenSTA "
                          f"{result.case.delay * 1e12:.1f} ps, ngspice {result.spice.delay * 1e12:.1f} ps, "
                          f"{result.error_pct:+.2f} % (worst state {result.worst_error_pct:+.2f} %), worst stage "
                          f"{stage_name} {delay_pct:+.1f} %")
                elif result.endpoint:
                    print(f"{condition.name} {name} {result.endpoint} {result.edge}: {result.status}")
                else:
                    print(f"{condition.name} {name}: {result.status}")
            results += found
    write_rows(rows(results), Path(args.rows or Path(args.out) / "paths.csv"))
    made = stage_rows(results)
    with open(Path(args.out) / "stages.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(made[0]) if made else ["library"])
        writer.writeheader()
        writer.writerows(made)
    if args.report:
        command_line = "etlow paths " + " ".join(sys.argv[2:]) if sys.argv[1:2] == ["paths"] else "etlow paths"
        Path(args.report).write_text(report(results, command_line))
    for line in goal_rows(results):
        print(f"pending row: {line}")
    misses = gate_misses(results) + failed
    if args.pending:
        try:
            listed, _ = pending.read(args.pending)
        except pending.PendingError as error:
            raise PathError(str(error)) from None
        misses += goal_misses(results, {row.key for row in listed}, getattr(args, "output", None))
    for miss in misses:
        print(f"etlow paths: {miss}", file=sys.stderr)
    worst = worst_result(results)
    if worst is not None:
        print(f"etlow paths: worst compared path {worst.library} {worst.design} {worst.endpoint} {worst.edge} "
              f"{worst.error_pct:+.2f} %, {len(misses)} misses")
    return 1 if misses else 0
