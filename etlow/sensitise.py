import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from .liberty import read_library

EDGES = ("rise", "fall")
CHUNK = 4096              # vectors simulated at once, one bit each


class SensitiseError(Exception):
    pass


# NETLIST AND PATH

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict            # pin -> net


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: dict       # name -> Instance


@dataclass(frozen=True)
class Stage:
    instance: str
    input: str
    output: str


@dataclass(frozen=True)
class CellFunction:
    inputs: tuple
    output: str
    expression: str       # Liberty syntax


@dataclass(frozen=True)
class SideInput:
    instance: str
    pin: str
    net: str
    level: int


class ConeInput(NamedTuple):
    instance: str
    pin: str
    level: int


@dataclass(frozen=True)
class SensitisedStage:
    stage: Stage
    input_edge: str
    output_edge: str
    sides: tuple          # SideInput in the order of the cell's inputs

    @property
    def positive(self) -> bool:
        return self.input_edge == self.output_edge


@dataclass
class Sensitised:
    launch: str
    launch_edge: str
    endpoint: str
    endpoint_edge: str
    held: dict            # every other primary input -> 0 or 1
    stages: list          # SensitisedStage
    in_cone: list = field(default_factory=list)       # ConeInput
    tried: int = 0        # vectors tried, the accepted one included

    @property
    def edges(self) -> list:
        return [(stage.input_edge, stage.output_edge) for stage in self.stages]


# LIBERTY FUNCTIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|(\d+)|(\S))")
STARTS_OPERAND = {"name", "constant", "(", "!"}


def _tokens(expression: str) -> list:
    tokens = []
    for match in TOKEN.finditer(expression):
        name, digits, symbol = match.groups()
        position = match.start(match.lastindex) if match.lastindex else match.end()
        if name:
            tokens.append(("name", name, position))
        elif digits:
            if digits not in ("0", "1"):
                raise SensitiseError(f"function {expression!r} holds the constant {digits}, "
                                     "and only 0 and 1 exist")
            tokens.append(("constant", int(digits), position))
        elif symbol:
            if symbol not in "!'&*|+^()":
                raise SensitiseError(f"function {expression!r} holds {symbol!r} at {position}")
            tokens.append((symbol, symbol, position))
    return tokens


class _Parser:
    """Liberty precedence, loosest first: | and +, then & * and space, then ^, then ! and '."""

    def __init__(self, expression: str):
        self.expression = expression
        self.tokens = _tokens(expression)
        self.index = 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def fail(self, what: str):
        if self.index < len(self.tokens):
            _, value, position = self.tokens[self.index]
            where = f"{value!r} at {position}"
        else:
            where = "the end"
        raise SensitiseError(f"function {self.expression!r} does not parse: {what} before {where}")

    def whole(self):
        if not self.tokens:
            raise SensitiseError(f"function {self.expression!r} is empty")
        tree = self.either()
        if self.index != len(self.tokens):
            self.fail("an operator is missing")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif self.peek() not in STARTS_OPERAND:
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind = self.peek()
        if kind == "name":
            return ("pin", self.take()[1])
        if kind == "constant":
            return ("constant", self.take()[1])
        if kind == "(":
            self.take()
            tree = self.either()
            if self.peek() != ")":
                self.fail("')' is missing")
            self.take()
            return tree
        self.fail("an operand is missing")


@lru_cache(maxsize=None)
def parse(expression: str) -> tuple:
    return _Parser(expression).whole()


def pins_of(tree) -> set:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def value(tree, pins: dict, ones: int = 1) -> int:
    """Evaluate a parsed function on 0/1 levels, or bitwise on many vectors when ones is a mask."""
    kind = tree[0]
    if kind == "pin":
        return pins[tree[1]]
    if kind == "constant":
        return ones if tree[1] else 0
    if kind == "not":
        return ones ^ value(tree[1], pins, ones)
    left = value(tree[1], pins, ones)
    right = value(tree[2], pins, ones)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def compile_function(cell: str, function: CellFunction) -> tuple:
    try:
        tree = parse(function.expression)
    except SensitiseError as error:
        raise SensitiseError(f"{cell}: {error}") from None
    unknown = pins_of(tree) - set(function.inputs)
    if unknown:
        raise SensitiseError(f"{cell}: function {function.expression!r} names "
                             f"{', '.join(sorted(unknown))}, which is not an input")
    return tree


def _text(item) -> str:
    return str(getattr(item, "value", item)).strip('"')


def functions(liberty) -> dict[str, CellFunction]:
    path = Path(liberty)
    library = read_library(path, SensitiseError)

    found = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])

        # Sequential and bus cells have no single combinational function
        if any(cell.get_groups(kind) for kind in ("ff", "latch", "ff_bank", "latch_bank",
                                                  "statetable", "bus", "bundle")):
            continue

        inputs, outputs = [], []
        for pin in cell.get_groups("pin"):
            direction = _text(pin.get("direction", ""))
            for pin_name in (_text(argument) for argument in pin.args):
                if direction == "input":
                    inputs.append(pin_name)
                elif direction in ("output", "inout"):
                    outputs.append((pin_name, pin.get("function")))
        if len(outputs) != 1 or outputs[0][1] is None:
            continue

        output, expression = outputs[0]
        function = CellFunction(tuple(inputs), output, _text(expression))
        compile_function(name, function)
        found[name] = function
    return found


# EVALUATION ORDER

@dataclass
class _Gate:
    instance: str
    tree: tuple
    inputs: dict          # function pin -> net
    output: str | None    # net, None when the output is left open


def _gates(netlist: Netlist, cells: dict) -> list:
    """Check the netlist and put its instances in evaluation order."""
    gates, drivers = {}, {}
    primary = set(netlist.inputs)
    trees = {}
    for name, instance in netlist.instances.items():
        if instance.cell not in cells:
            raise SensitiseError(f"instance {name} is a {instance.cell}, which has no function")
        function = cells[instance.cell]
        if instance.cell not in trees:
            trees[instance.cell] = compile_function(instance.cell, function)
        open_pins = [pin for pin in function.inputs if pin not in instance.pins]
        if open_pins:
            raise SensitiseError(f"instance {name} leaves input {', '.join(open_pins)} open")
        output = instance.pins.get(function.output)
        if output is not None:
            if output in primary:
                raise SensitiseError(f"instance {name} drives the primary input {output}")
            if output in drivers:
                raise SensitiseError(f"net {output} is driven by both {drivers[output]} and {name}")
            drivers[output] = name
        gates[name] = _Gate(name, trees[instance.cell],
                            {pin: instance.pins[pin] for pin in function.inputs}, output)

    for gate in gates.values():
        for net in gate.inputs.values():
            if net not in primary and net not in drivers:
                raise SensitiseError(f"net {net} (into {gate.instance}) has no driver")
    for net in netlist.outputs:
        if net not in primary and net not in drivers:
            raise SensitiseError(f"primary output {net} has no driver")

    # Depth-first with an explicit stack, so a deep netlist cannot hit the recursion limit
    ordered, state = [], {}
    for root in gates:
        if root in state:
            continue
        stack = [(root, iter(gates[root].inputs.values()))]
        state[root] = "open"
        while stack:
            name, pending = stack[-1]
            for net in pending:
                source = drivers.get(net)
                if source is None or state.get(source) == "done":
                    continue
                if state.get(source) == "open":
                    loop = [entry[0] for entry in stack]
                    loop = loop[loop.index(source):]
                    raise SensitiseError("combinational loop through " + ", ".join(loop))
                state[source] = "open"
                stack.append((source, iter(gates[source].inputs.values())))
                break
            else:
                stack.pop()
                state[name] = "done"
                ordered.append(gates[name])
    return ordered


def _simulate(gates: list, levels: dict, ones: int = 1) -> dict:
    nets = dict(levels)
    for gate in gates:
        result = value(gate.tree, {pin: nets[net] for pin, net in gate.inputs.items()}, ones)
        if gate.output is not None:
            nets[gate.output] = result
    return nets


def evaluate(netlist: Netlist, functions: dict, levels: dict) -> dict:
    missing = [name for name in netlist.inputs if name not in levels]
    if missing:
        raise SensitiseError(f"no level for primary input {', '.join(missing)}")
    bad = {name: level for name, level in levels.items() if level not in (0, 1)}
    if bad:
        raise SensitiseError(f"levels must be 0 or 1, not {bad}")
    gates = _gates(netlist, functions)
    return _simulate(gates, {name: int(levels[name]) for name in netlist.inputs})


# PATH CHECKS

def _path_nets(netlist: Netlist, cells: dict, launch: str, stages: list) -> list:
    """Check the path and give the input net, output net and side pins of each stage."""
    if launch not in netlist.inputs:
        raise SensitiseError(f"{launch} is not a primary input of {netlist.top}")
    if not stages:
        raise SensitiseError("the path has no stage")

    found = []
    for number, stage in enumerate(stages):
        instance = netlist.instances.get(stage.instance)
        if instance is None:
            raise SensitiseError(f"stage {number}: {netlist.top} has no instance {stage.instance}")
        function = cells.get(instance.cell)
        if function is None:
            raise SensitiseError(f"stage {number}: {instance.cell} of {stage.instance} has no function")
        if stage.input not in function.inputs or stage.input not in instance.pins:
            raise SensitiseError(f"stage {number}: {stage.instance} ({instance.cell}) "
                                 f"has no input pin {stage.input}")
        if stage.output != function.output or stage.output not in instance.pins:
            raise SensitiseError(f"stage {number}: {stage.instance} ({instance.cell}) "
                                 f"has no output pin {stage.output}")
        sides = [pin for pin in function.inputs if pin != stage.input]
        found.append((instance.pins[stage.input], instance.pins[stage.output], sides))

    if found[0][0] != launch:
        raise SensitiseError(f"stage 0: {stages[0].instance}/{stages[0].input} is on net "
                             f"{found[0][0]}, not on the launching input {launch}")
    for number in range(1, len(stages)):
        if found[number - 1][1] != found[number][0]:
            raise SensitiseError(f"stage {number}: {stages[number].instance}/{stages[number].input} "
                                 f"is on net {found[number][0]}, and the stage before drives "
                                 f"{found[number - 1][1]}")
    if found[-1][1] not in netlist.outputs:
        raise SensitiseError(f"the last stage drives {found[-1][1]}, which is not a primary output")
    return found


def _fan_in(gates: list, targets: set) -> list:
    by_output = {gate.output: gate for gate in gates if gate.output is not None}
    needed, stack = set(), list(targets)
    while stack:
        gate = by_output.get(stack.pop())
        if gate is None or gate.instance in needed:
            continue
        needed.add(gate.instance)
        stack.extend(gate.inputs.values())
    return [gate for gate in gates if gate.instance in needed]


def _fan_out(gates: list, launch: str) -> set:
    cone = {launch}
    for gate in gates:
        if gate.output is not None and any(net in cone for net in gate.inputs.values()):
            cone.add(gate.output)
    return cone


# VECTOR ORDER

def _phases(free: list, prefer: dict) -> list:
    """(fixed levels, counted inputs) of each pass, the first counted input being the top bit."""
    preferred = {name: level for name, level in prefer.items() if name in free}
    if not preferred:
        return [({}, free)]
    return [(preferred, [name for name in free if name not in preferred]), ({}, free)]


def _vector(counted: list, count: int) -> dict:
    width = len(counted)
    return {name: count >> (width - 1 - place) & 1 for place, name in enumerate(counted)}


def _patterns(counted: list, start: int, size: int) -> dict:
    """Bit j of each input's pattern is that input's level in vector start + j."""
    width = len(counted)
    patterns = {}
    for place, name in enumerate(counted):
        bit = width - 1 - place
        pattern = 0
        for offset in range(size):
            if (start + offset) >> bit & 1:
                pattern |= 1 << offset
        patterns[name] = pattern
    return patterns


# SENSITISATION

def sensitise(netlist: Netlist, functions: dict, launch: str, stages: list, endpoint_edge: str,
              prefer: dict | None = None, limit: int = 65536) -> Sensitised | None:
    if endpoint_edge not in EDGES:
        raise SensitiseError(f"endpoint edge {endpoint_edge!r} is neither rise nor fall")
    for name, level in (prefer or {}).items():
        if name not in netlist.inputs:
            raise SensitiseError(f"prefer sets {name}, which is not a primary input")
        if level not in (0, 1):
            raise SensitiseError(f"prefer sets {name} to {level}, not 0 or 1")

    # A design's preferences may name the launching input, whose level the edge sets
    prefer = {name: int(level) for name, level in (prefer or {}).items() if name != launch}

    gates = _gates(netlist, functions)
    path = _path_nets(netlist, functions, launch, stages)
    endpoint = path[-1][1]
    side_nets = [netlist.instances[stage.instance].pins[pin]
                 for stage, (_, _, sides) in zip(stages, path) for pin in sides]
    switching = [launch] + [output for _, output, _ in path]
    watched = set(switching) | set(side_nets)

    # Only the inputs that reach a watched net are counted, and the others stay low (or at their
    # preferred level in the first pass). The accepted vector is still the one that a count over
    # every input reaches first, and the limit is not spent on inputs that cannot matter.
    cone_gates = _fan_in(gates, watched)
    reaching = {net for gate in cone_gates for net in gate.inputs.values()} | watched
    free = sorted(name for name in netlist.inputs if name != launch and name in reaching)

    tried = 0
    for number, (fixed, counted) in enumerate(_phases(free, prefer)):
        total = 1 << len(counted)
        start = 0
        while start < total and tried < limit:
            size = min(CHUNK, total - start, limit - tried)
            ones = (1 << size) - 1
            levels = {name: ones if level else 0 for name, level in fixed.items()}
            levels.update(_patterns(counted, start, size))
            low = _simulate(cone_gates, {**levels, launch: 0}, ones)
            high = _simulate(cone_gates, {**levels, launch: ones}, ones)

            # Both launch edges are covered at once, because a vector that moves the path one
            # way with a rising launch moves it the other way with a falling one.
            accepted = ones
            for net in switching:
                accepted &= low[net] ^ high[net]
            for net in side_nets:
                accepted &= ones ^ (low[net] ^ high[net])

            if accepted:
                offset = (accepted & -accepted).bit_length() - 1
                held = {name: 0 for name in netlist.inputs if name != launch}
                if number == 0:
                    held.update(prefer)
                held.update(fixed)
                held.update(_vector(counted, start + offset))
                return _describe(netlist, gates, launch, stages, path, endpoint, endpoint_edge,
                                 held, tried + offset + 1)
            tried += size
            start += size
        if tried >= limit:
            break
    return None


def _describe(netlist, gates, launch, stages, path, endpoint, endpoint_edge, held, tried):
    low = _simulate(gates, {**held, launch: 0})
    high = _simulate(gates, {**held, launch: 1})

    # The endpoint edge picks the launch edge
    launch_edge = "rise" if (high[endpoint] == 1) == (endpoint_edge == "rise") else "fall"
    before, after = (low, high) if launch_edge == "rise" else (high, low)

    def edge(net):
        return "rise" if after[net] else "fall"

    cone = _fan_out(gates, launch)
    described, in_cone = [], []
    for stage, (input_net, output_net, side_pins) in zip(stages, path):
        pins = netlist.instances[stage.instance].pins
        sides = tuple(SideInput(stage.instance, pin, pins[pin], before[pins[pin]]) for pin in side_pins)
        in_cone.extend(ConeInput(side.instance, side.pin, side.level) for side in sides if side.net in cone)
        described.append(SensitisedStage(stage, edge(input_net), edge(output_net), sides))

    return Sensitised(launch=launch, launch_edge=launch_edge, endpoint=endpoint,
                      endpoint_edge=endpoint_edge, held=held, stages=described,
                      in_cone=in_cone, tried=tried)
