from dataclasses import dataclass

from . import characterise, kit, spice
from .drive import RAMP, Drive

PER_DECK = 12


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class ChainPoint:
    """A source edge through cells in series. Stage k drives node nk, and node n0 is the source."""
    stages: tuple            # characterise.Arc of each stage
    fanout: tuple            # arcs of receivers hung on the last node, their outputs open
    slew: float              # s, 20 to 80 % time of the source edge
    loads: tuple             # F, lumped on the output of each stage
    edge: str                # source edge
    stop: float              # s
    resolve: float           # s, the fastest edge expected; the step stays well below it
    watch: str               # "edge" for crossing times, "stage" for the last stage's delay and slews
    levels: tuple = ()       # shares of the swing whose crossing times "edge" measures
    node: int = 0            # the node that "edge" measures; 0 is the last
    drive: Drive = RAMP
    tap: int = 0             # the node that the fanout hangs on; 0 is the last
    fanout_load: float = 0.0     # F on each fanout output; 0 leaves them open

    def node_edges(self) -> list[str]:
        edges = [self.edge]
        for arc in self.stages:
            inverting = arc.sense == "negative_unate"
            edges.append(("fall" if edges[-1] == "rise" else "rise") if inverting else edges[-1])
        return edges


TAIL = (0.5, 0.9, 0.95)      # shares of the swing whose crossing times "pair" takes at the receiver's input


def topology(point: ChainPoint) -> tuple:
    return point.stages, point.fanout, point.watch, point.levels, point.node, point.tap, point.fanout_load


def _instance(name: str, arc, input_node: str, output_node: str) -> str:
    nodes = {arc.pin: input_node, arc.subject.output: output_node}
    nodes.update({pin: "VPWR" if level else "VGND" for pin, level in arc.side})
    ports = [nodes.get(port, port) for port in arc.subject.ports]
    return f"{name} {' '.join(ports)} {arc.subject.name}"


def _measures(point: ChainPoint, j: int, vdd: float) -> tuple[list[str], list[str]]:
    edges = point.node_edges()
    last = len(point.stages)
    lines, names = [], []
    if point.watch == "edge":
        node = point.node or last
        edge = edges[node]
        for k, share in enumerate(point.levels):
            level = share * vdd if edge == "rise" else (1 - share) * vdd
            lines.append(f"meas tran m{j}_t{k} when v(n{node})={level:.6g} {edge}=last")
            names.append(f"m{j}_t{k}")
        return lines, names
    if point.watch not in ("stage", "pair"):
        raise ChainError(f"no chain measurement {point.watch!r}")
    half = vdd / 2

    def slew_line(name: str, node: int) -> str:
        edge = edges[node]
        first, second = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        return (f"meas tran m{j}_{name} trig v(n{node}) val={first:.6g} {edge}=1 "
                f"targ v(n{node}) val={second:.6g} {edge}=1")

    def delay_line(name: str, node: int) -> str:
        return (f"meas tran m{j}_{name} trig v(n{node - 1}) val={half:.6g} {edges[node - 1]}=1 "
                f"targ v(n{node}) val={half:.6g} {edges[node]}=1")

    if point.watch == "stage":
        lines = [slew_line("in", last - 1), delay_line("delay", last), slew_line("out", last)]
        return lines, [f"m{j}_in", f"m{j}_delay", f"m{j}_out"]

    # the driver is the stage before the last, the receiver the last
    if last < 3:
        raise ChainError("a pair needs a stage that feeds the driver")
    lines = [slew_line("driver_in", last - 2), delay_line("driver_delay", last - 1), slew_line("in", last - 1),
             delay_line("delay", last), slew_line("out", last)]
    names = [f"m{j}_driver_in", f"m{j}_driver_delay", f"m{j}_in", f"m{j}_delay", f"m{j}_out"]
    edge = edges[last - 1]
    for k, share in enumerate(TAIL):
        level = share * vdd if edge == "rise" else (1 - share) * vdd
        lines.append(f"meas tran m{j}_tail{k} when v(n{last - 1})={level:.6g} {edge}=1")
        names.append(f"m{j}_tail{k}")
    return lines, names


def chain_deck(points: list[ChainPoint], condition, tag: str) -> spice.Deck:
    first = points[0]
    if any(topology(point) != topology(first) for point in points):
        raise ChainError("a chain deck holds points of one chain only")
    vdd = condition.vdd
    subjects = {arc.subject.name: arc.subject for arc in first.stages + first.fanout}
    stages = []
    for k, arc in enumerate(first.stages, 1):
        stages += [_instance(f"xs{k}", arc, f"n{k - 1}", f"n{k}"), f"cl{k} n{k} 0 1f"]
    last = len(first.stages)
    stages += [_instance(f"xf{k}", arc, f"n{first.tap or last}", f"f{k}") for k, arc in enumerate(first.fanout, 1)]
    if first.fanout_load:
        stages += [f"cf{k} f{k} 0 {spice.spice_number(first.fanout_load)}" for k in range(1, len(first.fanout) + 1)]

    steps, measures = [], []
    for j, point in enumerate(points):
        if len(point.loads) != len(point.stages):
            raise ChainError(f"{len(point.loads)} loads for {len(point.stages)} stages")
        start, _ = characterise.edge_window(point.drive, point.slew)
        step = min(point.stop / 400, point.resolve / 25)
        steps.append(f"alter @vin[pwl] = [ {characterise.edge_pwl(point.drive, point.slew, point.edge, vdd, start)} ]")
        steps += [f"alter cl{k} = {spice.spice_number(load)}" for k, load in enumerate(point.loads, 1)]
        steps.append(f"tran {spice.spice_number(step / 4)} {spice.spice_number(point.stop)} 0 "
                     f"{spice.spice_number(step)}")
        lines, names = _measures(point, j, vdd)
        steps += lines + ["destroy all"]
        measures += names

    cells = " ".join(arc.subject.name for arc in first.stages)
    values = {
        "name": cells,
        "what": f"{len(points)} points, {first.watch}",
        **spice.corner_values(condition, subjects.values()),
        "stages": "\n".join(stages),
        "steps": "\n".join(steps),
    }
    name = f"chain/{cells.replace(' ', '+')}/{condition.name}/{first.watch}/{tag}"
    text = spice.render(spice.template("chain.sp"), values, name)
    return spice.Deck(name, text, kit.corner_section(condition.process)[1], tuple(measures))


def run(points: list[ChainPoint], condition) -> list[dict]:
    return spice.measure_points(points, lambda chunk, tag: chain_deck(chunk, condition, tag),
                                per_deck=PER_DECK, group=topology)
