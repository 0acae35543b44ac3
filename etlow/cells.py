import itertools
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit, spice

COMMAND = "etlow cells build"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MODELS = {"nfet": NFET, "pfet": PFET}
BODIES = {"nfet": "VNB", "pfet": "VPB"}
POWER = ("VGND", "VNB", "VPB", "VPWR")
RAILS = {"VPWR": 1, "VGND": 0}

L_NFET = 0.30              # um, against mismatch (doc/cells.md)
L_PFET = 0.15              # um, the long PMOS barely pulls up near threshold
W_MIN = 0.42               # um
GRID = 0.05                # um, sizes are multiples of this

# SIZING POINT
# Widths balance the worst pull-up against the worst pull-down on-current at this point, after
# Liu, Pineda de Gyvez and Ashouei, "Sub-Threshold Standard Cell Sizing Methodology and Library Comparison".
SIZING_VDD = 0.80          # V, the provisional near supply
SIZING_PROCESS = "tt"
SIZING_TEMP = 25           # C
BALANCE_LIMIT = 1.2        # greater over lesser of the worst pull-up and pull-down currents

# drive and area rules
LOAD_PER_DRIVE = 20e-15    # F of max_capacitance per unit of drive
SITE_WIDTH = 0.46          # um, sky130_fd_sc_hd placement site
ROW_HEIGHT = 2.72          # um, sky130_fd_sc_hd row
FINGER_MAX = {"nfet": 0.65, "pfet": 1.00}   # um, widest finger of each type in a sky130_fd_sc_hd row

# logic check
LOGIC_PERIOD = 20e-9       # s per input vector
LOGIC_RAMP = 0.1e-9        # s, input edge
LOGIC_SAMPLE = 1e-9        # s before the end of each vector at which the output is read
LOGIC_MARGIN = 0.10        # fraction of the supply by which the output may miss its rail


class CellError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str          # "nfet" or "pfet"
    drain: str
    gate: str
    source: str
    body: str
    w: float           # um
    l: float           # um
    fingers: int = 1

    @property
    def model(self) -> str:
        return MODELS[self.type]

    def line(self) -> str:
        # m multiplies the fingers; mult scales the kit's mismatch term by 1/sqrt(fingers), as for
        # independent fingers in parallel
        multiple = f" m={self.fingers} mult={self.fingers}" if self.fingers > 1 else ""
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.w:g} l={self.l:g}{multiple}")

    def conducts(self, gate: int) -> bool:
        return gate == (1 if self.type == "nfet" else 0)


def _n(drain, gate, source, w, fingers=1):
    """An NMOS of `fingers` parallel fingers of width w each."""
    return [Device("", "nfet", drain, gate, source, "VNB", w, L_NFET, fingers)]


def _p(drain, gate, source, w, fingers=1):
    """A PMOS of `fingers` parallel fingers of width w each."""
    return [Device("", "pfet", drain, gate, source, "VPB", w, L_PFET, fingers)]


def _devices(*groups) -> tuple:
    """Flattens the groups and names the instances X0, X1, ... in order."""
    flat = [device for group in groups for device in group]
    return tuple(Device(f"X{i}", d.type, d.drain, d.gate, d.source, d.body, d.w, d.l, d.fingers)
                 for i, d in enumerate(flat))


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str      # Liberty syntax
    twin: str
    devices: tuple
    drive: int = 1
    stages: tuple = ()  # nodes whose pull-up and pull-down are balanced; the output if empty

    def __post_init__(self):
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise CellError(f"{self.name}: device names repeat")
        for device in self.devices:
            where = f"{self.name} {device.name}"
            if device.type not in MODELS:
                raise CellError(f"{where}: unknown device type {device.type!r}")
            if device.body != BODIES[device.type]:
                raise CellError(f"{where}: body on {device.body}, expected {BODIES[device.type]}")
            if not W_MIN <= device.w <= FINGER_MAX[device.type]:
                raise CellError(f"{where}: w={device.w} is outside {W_MIN} to {FINGER_MAX[device.type]} um")
            if not _on_grid(device.w) or not _on_grid(device.l):
                raise CellError(f"{where}: w={device.w} l={device.l} is off the {GRID} um grid")
            channel = {device.drain, device.source}
            if len(channel) == 1:
                raise CellError(f"{where}: drain and source on one node")
            if channel & set(self.inputs):
                raise CellError(f"{where}: a cell input on a channel terminal")
            if channel & {"VNB", "VPB"}:
                raise CellError(f"{where}: a body pin on a channel")
        nodes = {n for d in self.devices for n in (d.drain, d.gate, d.source)}
        for pin in self.inputs + (self.output,) + ("VGND", "VPWR"):
            if pin not in nodes:
                raise CellError(f"{self.name}: pin {pin} connects to no device")

    @property
    def ports(self) -> tuple:
        """Subcircuit pin order of the kit: inputs, VGND, VNB, VPB, VPWR, output."""
        return tuple(self.inputs) + POWER + (self.output,)

    @property
    def max_capacitance(self) -> float:
        return self.drive * LOAD_PER_DRIVE

    @property
    def sites(self) -> int:
        """One site per finger column (NMOS and PMOS fingers share columns), plus one."""
        return max(sum(d.fingers for d in self.devices if d.type == kind) for kind in MODELS) + 1

    @property
    def area(self) -> float:
        return round(self.sites * SITE_WIDTH * ROW_HEIGHT, 4)

    @property
    def balanced_nodes(self) -> tuple:
        return self.stages or (self.output,)

    def netlist(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6


# SIZING TABLE
# Each _n or _p call is one transistor, written as `fingers` instances of width w (um), none wider
# than FINGER_MAX. A transistor in a series chain of n transistors of its type (a stack, or a data
# inverter and its transmission gate) gets n times the fingers of a single one. The numbers balance
# the worst pull-up against the worst pull-down at 0.80 V, tt, 25 C (reports/sizing.md, doc/cells.md).

CELLS = {cell.name: cell for cell in [
    Cell("etlow_inv_1", ("A",), "Y", "(!A)", "sky130_fd_sc_hd__inv_1", _devices(
        _n("Y", "A", "VGND", 0.50, 2),
        _p("Y", "A", "VPWR", 1.00, 3),
    )),
    Cell("etlow_inv_4", ("A",), "Y", "(!A)", "sky130_fd_sc_hd__inv_4", _devices(
        _n("Y", "A", "VGND", 0.50, 8),
        _p("Y", "A", "VPWR", 1.00, 12),
    ), drive=4),
    Cell("etlow_buf_1", ("A",), "X", "(A)", "sky130_fd_sc_hd__buf_1", _devices(
        _n("ab", "A", "VGND", 0.50, 2),
        _p("ab", "A", "VPWR", 1.00, 3),
        _n("X", "ab", "VGND", 0.50, 2),
        _p("X", "ab", "VPWR", 1.00, 3),
    ), stages=("X", "ab")),
    Cell("etlow_nand2_1", ("A", "B"), "Y", "(!(A&B))", "sky130_fd_sc_hd__nand2_1", _devices(
        _n("Y", "A", "n0", 0.50, 4),
        _n("n0", "B", "VGND", 0.50, 4),
        _p("Y", "A", "VPWR", 0.85, 3),
        _p("Y", "B", "VPWR", 0.85, 3),
    )),
    Cell("etlow_nor3_1", ("A", "B", "C"), "Y", "(!((A|B)|C))", "sky130_fd_sc_hd__nor3_1", _devices(
        _n("Y", "A", "VGND", 0.65, 1),
        _n("Y", "B", "VGND", 0.65, 1),
        _n("Y", "C", "VGND", 0.65, 1),
        _p("Y", "A", "p0", 1.00, 10),
        _p("p0", "B", "p1", 1.00, 10),
        _p("p1", "C", "VPWR", 1.00, 10),
    )),
    Cell("etlow_a21oi_1", ("A1", "A2", "B1"), "Y", "(!((A1&A2)|B1))", "sky130_fd_sc_hd__a21oi_1", _devices(
        _n("Y", "A1", "n0", 0.65, 2),
        _n("n0", "A2", "VGND", 0.65, 2),
        _n("Y", "B1", "VGND", 0.65, 1),
        _p("Y", "B1", "p0", 1.00, 5),
        _p("p0", "A1", "VPWR", 1.00, 5),
        _p("p0", "A2", "VPWR", 1.00, 5),
    )),
    Cell("etlow_mux2_1", ("A0", "A1", "S"), "X", "((A0&!S)|(A1&S))", "sky130_fd_sc_hd__mux2_1", _devices(
        # select complement
        _n("sb", "S", "VGND", 0.50, 2),
        _p("sb", "S", "VPWR", 1.00, 3),
        # data inverters, each in series with a transmission gate
        _n("a0b", "A0", "VGND", 0.50, 4),
        _p("a0b", "A0", "VPWR", 1.00, 6),
        _n("a1b", "A1", "VGND", 0.50, 4),
        _p("a1b", "A1", "VPWR", 1.00, 6),
        # transmission gates onto m: the A0 side conducts for S=0, the A1 side for S=1
        _n("m", "sb", "a0b", 0.50, 4),
        _p("m", "S", "a0b", 1.00, 6),
        _n("m", "S", "a1b", 0.50, 4),
        _p("m", "sb", "a1b", 1.00, 6),
        # output inverter
        _n("X", "m", "VGND", 0.50, 2),
        _p("X", "m", "VPWR", 1.00, 3),
    ), stages=("X", "m", "sb")),
]}


def cell(name: str) -> Cell:
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}': etlow has {', '.join(CELLS)}")
    return CELLS[name]


def netlist(name: str) -> str:
    return cell(name).netlist()


# LOGIC

def function_value(function: str, vector: dict) -> int:
    """Value of a Liberty function with the operators !, & and | and parentheses."""
    tokens = list(_tokens(function))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise CellError(f"function {function!r} ends early")
        position += 1
        return token

    def expr():
        value = term()
        while peek() == "|":
            take()
            value = term() | value
        return value

    def term():
        value = factor()
        while peek() == "&":
            take()
            value = factor() & value
        return value

    def factor():
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = expr()
            if take() != ")":
                raise CellError(f"function {function!r}: unbalanced parenthesis")
            return value
        if token not in vector:
            raise CellError(f"function {function!r}: no value for pin {token}")
        if vector[token] not in (0, 1):
            raise CellError(f"function {function!r}: pin {token} is {vector[token]!r}, not 0 or 1")
        return vector[token]

    value = expr()
    if peek() is not None:
        raise CellError(f"function {function!r}: unexpected {peek()!r}")
    return value


def _tokens(function: str):
    word = ""
    for char in function:
        if char.isalnum() or char == "_":
            word += char
            continue
        if word:
            yield word
            word = ""
        if char in "!&|()":
            yield char
        elif not char.isspace():
            raise CellError(f"function {function!r}: unknown character {char!r}")
    if word:
        yield word


def vectors(cell: Cell) -> list[dict]:
    """Every input vector, the first input as the most significant bit."""
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def _check_vector(cell: Cell, vector: dict):
    if set(vector) != set(cell.inputs):
        raise CellError(f"{cell.name}: vector {vector} does not give exactly the pins {cell.inputs}")
    for pin, value in vector.items():
        if value not in (0, 1):
            raise CellError(f"{cell.name}: pin {pin} is {value!r}, not 0 or 1")


def node_values(cell: Cell, vector: dict) -> dict:
    """Switch-level values of every node: a node takes the rail that on-devices connect it to."""
    _check_vector(cell, vector)
    known = dict(RAILS, **vector)
    nodes = {n for d in cell.devices for n in (d.drain, d.gate, d.source)}
    for _ in range(len(nodes) + 1):   # each pass settles at least one more node, or stops
        components = _components(cell, known)
        values = dict(RAILS, **vector)
        for component in components:
            rails = {RAILS[n] for n in component if n in RAILS}
            if len(rails) > 1:
                raise CellError(f"{cell.name}: {vector} connects VPWR to VGND through {sorted(component)}")
            if rails:
                (value,) = rails
                values.update({node: value for node in component if node not in RAILS})
        if values == known:
            return values
        known = values
    raise CellError(f"{cell.name}: node values for {vector} do not settle")


def _components(cell: Cell, known: dict) -> list[set]:
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in cell.devices:
        find(device.drain)
        find(device.source)
        if device.gate in known and device.conducts(known[device.gate]):
            parent[find(device.drain)] = find(device.source)
    groups = {}
    for node in parent:
        groups.setdefault(find(node), set()).add(node)
    return list(groups.values())


def evaluate(cell: Cell, vector: dict) -> int:
    """Output of the cell for one input vector, from its devices at switch level."""
    values = node_values(cell, vector)
    if cell.output not in values:
        raise CellError(f"{cell.name}: output {cell.output} floats for {vector}")
    return values[cell.output]


def paths(cell: Cell, vector: dict, node: str, rail: str) -> list[frozenset]:
    """Conducting paths from node to rail, each as the set of its switches (sets of device names).

    A switch is the on-devices between two nodes that one signal controls: fingers with the same
    gate, or the two halves of a transmission gate (gates complementary for every input vector).
    """
    values = node_values(cell, vector)
    hops = {}
    for device in cell.devices:
        if device.gate in values and device.conducts(values[device.gate]):
            hops.setdefault(frozenset((device.drain, device.source)), []).append(device)
    switches = {}
    for pair, devices in hops.items():
        switches[pair] = _switches(cell, devices)
    found = []

    def walk(at, seen, taken):
        if at == rail:
            found.append(frozenset(taken))
            return
        if at in RAILS:
            return
        for pair, groups in switches.items():
            if at in pair:
                (other,) = pair - {at}
                if other not in seen:
                    for group in groups:
                        walk(other, seen | {other}, taken | {group})

    walk(node, {node}, frozenset())
    return found


def _switches(cell: Cell, devices: list) -> list[frozenset]:
    groups = [{device} for device in devices]
    merged = True
    while merged:
        merged = False
        for first, second in itertools.combinations(groups, 2):
            if any(a.gate == b.gate or _complementary(cell, a, b) for a in first for b in second):
                first |= second
                groups.remove(second)
                merged = True
                break
    return [frozenset(device.name for device in group) for group in groups]


def _complementary(cell: Cell, a: Device, b: Device) -> bool:
    if a.type == b.type:
        return False
    for vector in vectors(cell):
        values = node_values(cell, vector)
        if a.gate not in values or b.gate not in values or values[a.gate] == values[b.gate]:
            return False
    return True


# ON-CURRENTS

@dataclass(frozen=True)
class OnState:
    node: str
    network: str       # "up" or "down"
    vector: tuple      # ((pin, value), ...)

    def label(self) -> str:
        return " ".join(f"{pin}={value}" for pin, value in self.vector)


def onstates(cell: Cell, node: str) -> list[OnState]:
    """One input vector for each single conducting path of the pull-up and of the pull-down of node."""
    states = []
    for network, rail in (("up", "VPWR"), ("down", "VGND")):
        seen = set()
        for vector in vectors(cell):
            found = paths(cell, vector, node, rail)
            if len(found) == 1 and found[0] not in seen:
                seen.add(found[0])
                states.append(OnState(node, network, tuple(vector.items())))
        if not seen:
            raise CellError(f"{cell.name}: node {node} has no single conducting path to {rail}")
    return states


def _hold_node(cell: Cell, node: str) -> str:
    if node in cell.ports:
        return node
    return f"xdut.{node}"


def _input_sources(cell: Cell, value: float) -> str:
    return "\n".join(f"vin_{pin.lower()} {pin} 0 {spice.spice_number(value)}" for pin in cell.inputs)


def onstate_deck(cell: Cell, node: str, vdd: float = SIZING_VDD, process: str = SIZING_PROCESS,
                 temp: float = SIZING_TEMP, kit_name: str = "sky130") -> tuple[spice.Deck, list[OnState]]:
    """One deck per node: each state sets the inputs, holds the node at the opposite rail and runs .op."""
    states = onstates(cell, node)
    steps, measures = [], []
    for j, state in enumerate(states):
        for pin, value in state.vector:
            steps.append(f"alter vin_{pin.lower()} dc={spice.spice_number(value * vdd)}")
        # the pull-up is measured against 0 V, the pull-down against vdd; both print as positive currents
        hold, sign = (0.0, "") if state.network == "up" else (vdd, "-")
        name = f"m{j}_{state.network}"
        steps += [f"alter vhold dc={spice.spice_number(hold)}", "op",
                  f"let {name} = {sign}i(vhold)", f"print {name}", "destroy all"]
        measures.append(name)
    deck_name = f"onstate_{cell.name}_{node}"
    corner = kit.corner_name(process, temp, vdd)
    values = {
        "cell": cell.name, "node": node, "corner": corner,
        "models": kit.model_block(process, kit_name), "temp": spice.spice_number(temp),
        "options": spice.OPTIONS, "netlist": cell.netlist(), "ports": " ".join(cell.ports),
        "vdd": spice.spice_number(vdd), "inputs": _input_sources(cell, 0.0),
        "hold": _hold_node(cell, node), "steps": "\n".join(steps),
    }
    text = spice.render(spice.template("onstate.sp"), values, deck_name)
    includes = kit.corner_section(process, kit_name)[1]
    return spice.Deck(deck_name, text, includes, tuple(measures)), states


@dataclass(frozen=True)
class Balance:
    cell: str
    node: str
    up: tuple          # (OnState, current in A) of the least pull-up current
    down: tuple        # (OnState, current in A) of the least pull-down current
    currents: tuple    # every (OnState, current)

    @property
    def ratio(self) -> float:
        return self.up[1] / self.down[1]

    @property
    def within(self) -> bool:
        return max(self.ratio, 1 / self.ratio) <= BALANCE_LIMIT


def read_currents(deck_name: str, states: list[OnState], values: dict) -> list[tuple]:
    """Pairs each state with its printed current; a missing, extra, non-finite or non-positive value fails."""
    expected = [f"m{j}_{state.network}" for j, state in enumerate(states)]
    extra = set(values) - set(expected)
    if extra:
        raise CellError(f"deck {deck_name}: unexpected measures {sorted(extra)}")
    currents = []
    for name, state in zip(expected, states):
        if name not in values:
            raise CellError(f"deck {deck_name}: measure {name} is missing")
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CellError(f"deck {deck_name}: {name} ({state.network}, {state.label()}) is {value!r}, "
                            f"not a positive on-current")
        currents.append((state, float(value)))
    return currents


def balance(cell_name: str, node: str, currents: list[tuple]) -> Balance:
    """The least pull-up and the least pull-down current of one node."""
    ups = [pair for pair in currents if pair[0].network == "up"]
    downs = [pair for pair in currents if pair[0].network == "down"]
    if not ups or not downs:
        raise CellError(f"{cell_name} {node}: needs pull-up and pull-down currents, got "
                        f"{len(ups)} and {len(downs)}")
    return Balance(cell_name, node, min(ups, key=lambda pair: pair[1]), min(downs, key=lambda pair: pair[1]),
                   tuple(currents))


def balance_misses(balances: list[Balance]) -> list[str]:
    return [f"{b.cell} {b.node}: worst pull-up {b.up[1]:.4g} A against worst pull-down {b.down[1]:.4g} A, "
            f"ratio {b.ratio:.3f} outside 1/{BALANCE_LIMIT} to {BALANCE_LIMIT}"
            for b in balances if not b.within]


def onstate_currents(cells=None) -> list[Balance]:
    """Measures every balanced node of every cell in one batch of decks."""
    cells = [cell(name) if isinstance(name, str) else name for name in (cells or CELLS)]
    plans = [(c, node, *onstate_deck(c, node)) for c in cells for node in c.balanced_nodes]
    results = spice.measure([deck for _, _, deck, _ in plans])
    return [balance(c.name, node, read_currents(deck.name, states, values))
            for (c, node, deck, states), values in zip(plans, results)]


# TRANSIENT LOGIC CHECK

def logic_deck(cell: Cell, vdd: float = SIZING_VDD, process: str = SIZING_PROCESS, temp: float = SIZING_TEMP,
               kit_name: str = "sky130") -> tuple[spice.Deck, list[dict]]:
    """Applies every input vector in turn and reads the output shortly before the next vector."""
    vecs = vectors(cell)
    sources = []
    for pin in cell.inputs:
        points = [0.0, vecs[0][pin] * vdd]
        for k in range(1, len(vecs)):
            start = k * LOGIC_PERIOD
            points += [start, vecs[k - 1][pin] * vdd, start + LOGIC_RAMP, vecs[k][pin] * vdd]
        text = " ".join(spice.spice_number(p) for p in points)
        sources.append(f"vin_{pin.lower()} {pin} 0 pwl({text})")
    stop = len(vecs) * LOGIC_PERIOD
    steps = [f"tran 1e-11 {spice.spice_number(stop)} 0 2e-10"]
    measures = []
    for k in range(len(vecs)):
        name = f"m{k}_out"
        at = (k + 1) * LOGIC_PERIOD - LOGIC_SAMPLE
        steps.append(f"meas tran {name} find v({cell.output.lower()}) at={spice.spice_number(at)}")
        measures.append(name)
    deck_name = f"logic_{cell.name}"
    values = {
        "cell": cell.name, "what": "every input vector in turn",
        "corner": kit.corner_name(process, temp, vdd),
        "models": kit.model_block(process, kit_name), "temp": spice.spice_number(temp),
        "options": spice.OPTIONS, "netlist": cell.netlist(), "ports": " ".join(cell.ports),
        "vdd": spice.spice_number(vdd), "inputs": "\n".join(sources), "output": cell.output,
        "steps": "\n".join(steps),
    }
    text = spice.render(spice.template("arc.sp"), values, deck_name)
    includes = kit.corner_section(process, kit_name)[1]
    return spice.Deck(deck_name, text, includes, tuple(measures)), vecs


def logic_misses(cell: Cell, vecs: list[dict], values: dict, vdd: float = SIZING_VDD) -> list[str]:
    """Vectors whose output is not within LOGIC_MARGIN of the supply from the rail of the function."""
    misses = []
    for k, vector in enumerate(vecs):
        name = f"m{k}_out"
        if name not in values:
            raise CellError(f"{cell.name}: logic measure {name} is missing")
        volts = values[name]
        if not math.isfinite(volts):
            raise CellError(f"{cell.name}: logic measure {name} is {volts!r}")
        want = function_value(cell.function, vector)
        error = abs(volts - want * vdd)
        if error > LOGIC_MARGIN * vdd:
            misses.append(f"{cell.name} {vector}: {cell.output} = {volts:.4g} V, expected {want * vdd:g} V")
    return misses


def _commit(root: Path) -> str:
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no", "--", "etlow")
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "no commit"
    untracked = git("ls-files", "--others", "--exclude-standard", "--", "etlow/cells.py", "etlow/decks/onstate.sp")
    return f"commit {head}" + (", with uncommitted changes to etlow/" if dirty or untracked else "")


def report(balances: list[Balance], root=".") -> str:
    ua = 1e6
    lines = [
        f"<!-- {COMMAND} wrote this report ({_commit(Path(root))}, ngspice-{spice.ngspice_version()}) -->",
        "# On-current balance of the etlow cells",
        "",
        f"Each node held at the opposite rail by a voltage source, inputs at one single conducting path, "
        f"`.op` at {SIZING_VDD:.2f} V, {SIZING_PROCESS}, {SIZING_TEMP} C (deck `etlow/decks/onstate.sp`). "
        f"Ratio is the worst pull-up over the worst pull-down current; the bound is 1/{BALANCE_LIMIT} "
        f"to {BALANCE_LIMIT}.",
        "",
        "| Cell | Node | Worst pull-up (uA) | at | Worst pull-down (uA) | at | Ratio |",
        "|---|---|---|---|---|---|---|",
    ]
    for b in balances:
        lines.append(f"| {b.cell} | {b.node} | {b.up[1] * ua:.3f} | {b.up[0].label()} | "
                     f"{b.down[1] * ua:.3f} | {b.down[0].label()} | {b.ratio:.3f} |")
    lines += ["", "Every measured state:", "", "| Cell | Node | Network | Inputs | Current (uA) |",
              "|---|---|---|---|---|"]
    for b in balances:
        for state, current in b.currents:
            lines.append(f"| {b.cell} | {b.node} | {state.network} | {state.label()} | {current * ua:.3f} |")
    misses = balance_misses(balances)
    lines += ["", "Outside the bound: " + ("; ".join(misses) if misses else "none") + "."]
    return "\n".join(lines) + "\n"
