import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, kit, spice

COMMAND = "etlow vth"
PACKAGE = Path(__file__).parent

CRITERION = 100e-9         # A per square of W/L
VDS_LINEAR = 0.05          # V
VDS_SATURATION = 1.8       # V
SWING = 1.8                # V of gate sweep from the source
STEP = 0.001               # V, extraction sweep
GM_STEP = 0.005            # V, gm sweep
PFET_RAIL = 1.8            # V on the pfet source and body

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 25.0, 125.0)
MODEL_TEMPS = (-40.0, 125.0)   # C, the range the kit's models cover
REFERENCE = ("tt", 25.0)

CURRENT_PCT = 2.0
GM_LIMIT = 0.150           # V

NOMINAL = 1.80             # V
GRAIN = 0.05               # V

REGIONS = (("m0_lin", "linear", VDS_LINEAR), ("m0_sat", "saturation", VDS_SATURATION))


class VthError(spice.SpiceError):
    pass


# DEVICES

@dataclass(frozen=True, order=True)
class Transistor:
    type: str
    model: str
    w: float           # um
    l: float           # um

    def __post_init__(self):
        if self.type not in ("nfet", "pfet"):
            raise VthError(f"device type {self.type!r} is neither nfet nor pfet")
        if not (math.isfinite(self.w) and math.isfinite(self.l) and self.w > 0 and self.l > 0):
            raise VthError(f"{self.model}: w={self.w} l={self.l} is no device size")

    @property
    def sign(self) -> int:
        return 1 if self.type == "nfet" else -1

    @property
    def rail(self) -> float:
        return 0.0 if self.type == "nfet" else PFET_RAIL

    @property
    def criterion(self) -> float:
        return CRITERION * self.w / self.l

    @property
    def name(self) -> str:
        return self.model.removeprefix("sky130_fd_pr__")

    @property
    def size(self) -> str:
        return f"{self.w:.2f}/{self.l:.2f}"

    @property
    def label(self) -> str:
        return f"{self.name} {self.size}"


def cell_devices(table: dict | None = None) -> list[Transistor]:
    """Every distinct (type, model, W, L) of the cells; fingers are instances of one size."""
    table = cells.CELLS if table is None else table
    found = {Transistor(d.type, d.model, d.w, d.l) for cell in table.values() for d in cell.devices}
    if not found:
        raise VthError("the cell table holds no devices")
    return sorted(found)


def corner(process: str, temp: float) -> str:
    return f"{process}, {temp:g} C"


# DECKS

def _number(value: float) -> str:
    return spice.spice_number(value)


def _sweep(device: Transistor, vds: float, end: float, step: float) -> list[str]:
    sign = device.sign
    return [
        f"alter vds dc={_number(sign * vds)}",
        f"dc vgs 0 {_number(sign * end)} {_number(sign * step)}",
        # i(vds) flows into the positive terminal of the source, so an nfet drain current reads negative there
        f"let id = {_number(-sign)} * i(vds)",
        "let vgate = v(g) - v(s)",
    ]


def _deck(device: Transistor, process: str, temp: float, what: str, name: str, vgs: float, vds: float,
          steps: list[str], measures: list[str], kit_name: str) -> spice.Deck:
    values = {
        "model": device.model, "w": _number(device.w), "l": _number(device.l), "what": what,
        "process": process, "temp": _number(temp), "models": kit.model_block(process, kit_name),
        "options": spice.OPTIONS, "rail": _number(device.rail), "vgs": _number(device.sign * vgs),
        "vds": _number(device.sign * vds), "steps": "\n".join(steps),
    }
    text = spice.render(spice.template("vth.sp"), values, name)
    return spice.Deck(name, text, kit.corner_section(process, kit_name)[1], tuple(measures))


def _deck_name(kind: str, device: Transistor, process: str, temp: float) -> str:
    return f"{kind}_{device.name}_{device.w:g}x{device.l:g}_{process}_{temp:g}C"


def extraction_deck(device: Transistor, process: str, temp: float, swing: float = SWING,
                    kit_name: str = "sky130") -> spice.Deck:
    """Both sweeps of one device at one corner, each measuring the gate voltage at the criterion current."""
    steps, measures = [], []
    for name, _, vds in REGIONS:
        steps += _sweep(device, vds, swing, STEP)
        steps.append(f"meas dc {name} find vgate when id={_number(device.criterion)}")
        measures.append(name)
    return _deck(device, process, temp, "constant-current threshold", _deck_name("vth", device, process, temp),
                 0.0, VDS_LINEAR, steps, measures, kit_name)


def gm_grid() -> list[float]:
    return [k * GM_STEP for k in range(round(SWING / GM_STEP) + 1)]


def gm_deck(device: Transistor, process: str, temp: float, kit_name: str = "sky130") -> spice.Deck:
    """The linear-region ID(VGS) curve, one measure a grid point."""
    # the sweep runs one step past the grid, because a find at the last sweep point fails as out of interval
    steps = _sweep(device, VDS_LINEAR, SWING + GM_STEP, GM_STEP)
    measures = []
    for k, volts in enumerate(gm_grid()):
        steps.append(f"meas dc m{k}_id find id at={_number(device.sign * volts)}")
        measures.append(f"m{k}_id")
    return _deck(device, process, temp, "linear-region ID(VGS) for gm", _deck_name("gm", device, process, temp),
                 0.0, VDS_LINEAR, steps, measures, kit_name)


def current_deck(device: Transistor, vgs: float, process: str, temp: float,
                 kit_name: str = "sky130") -> spice.Deck:
    """An operating point at |VGS| = vgs and the linear-region drain voltage."""
    steps = ["op", f"let m0_id = {_number(-device.sign)} * i(vds)", "print m0_id"]
    return _deck(device, process, temp, f"drain current at |VGS| = {vgs:.4f} V",
                 _deck_name("op", device, process, temp), vgs, VDS_LINEAR, steps, ["m0_id"], kit_name)


# READING

@dataclass(frozen=True)
class Threshold:
    device: Transistor
    process: str
    temp: float
    linear: float      # V, magnitude
    saturation: float  # V, magnitude

    def __post_init__(self):
        for region, volts in (("linear", self.linear), ("saturation", self.saturation)):
            if not math.isfinite(volts) or volts <= 0:
                raise VthError(f"{self.device.label} at {corner(self.process, self.temp)}: {region} "
                               f"threshold {volts!r} V is not a positive magnitude")


def read_threshold(device: Transistor, process: str, temp: float, result: spice.Result,
                   swing: float = SWING) -> Threshold:
    where = f"{device.label} at {corner(process, temp)}"
    found = {}
    for name, region, vds in REGIONS:
        if name in result.failed or name not in result.values:
            raise VthError(f"{where}: the drain current never reaches {device.criterion * 1e9:.4g} nA in the "
                           f"{region} sweep (|VDS| = {vds:g} V, |VGS| from 0 to {swing:g} V)")
        # a pfet gate sits below its source, so a positive reading there is a sign error
        volts = device.sign * result.values[name]
        if volts <= 0:
            raise VthError(f"{where}: the {region} gate voltage {result.values[name]:.4g} V has the wrong sign")
        found[region] = volts
    return Threshold(device, process, temp, found["linear"], found["saturation"])


def read_sweep(deck_name: str, values: dict, grid: list[float]) -> tuple[list[float], list[float]]:
    currents = []
    for k, volts in enumerate(grid):
        name = f"m{k}_id"
        if name not in values:
            raise VthError(f"deck {deck_name}: sweep point {k} (|VGS| = {volts:g} V) is missing")
        currents.append(values[name])
    extra = set(values) - {f"m{k}_id" for k in range(len(grid))}
    if extra:
        raise VthError(f"deck {deck_name}: points {sorted(extra)} are off the sweep grid")
    return list(grid), currents


# CHECKS

@dataclass(frozen=True)
class GmFit:
    vgs: float         # V at the gm maximum
    gm: float          # S
    current: float     # A at the gm maximum
    threshold: float   # V, tangent intercept less VDS/2


def gm_threshold(vgs, current, vds: float) -> GmFit:
    """The tangent of ID(VGS) at maximum gm, extrapolated to ID = 0, less VDS/2."""
    if vgs is None or current is None or len(vgs) == 0 or len(current) == 0:
        raise VthError("the gm sweep is empty")
    if len(vgs) != len(current):
        raise VthError(f"the gm sweep has {len(vgs)} voltages against {len(current)} currents")
    if len(vgs) < 5:
        raise VthError(f"the gm sweep has {len(vgs)} points, too few for a gm maximum")
    if any(value is None for value in list(vgs) + list(current)):
        raise VthError("the gm sweep has missing points")
    x, y = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise VthError("the gm sweep holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise VthError("the gm sweep voltages do not rise monotonically")
    if np.any(y <= 0) or np.any(np.diff(y) <= 0):
        raise VthError("the gm sweep current is not positive and rising throughout")
    gm = np.gradient(y, x)
    peak = int(np.argmax(gm))
    if peak in (0, len(x) - 1):
        raise VthError(f"the gm maximum lies at the end of the sweep (|VGS| = {x[peak]:g} V)")
    intercept = x[peak] - y[peak] / gm[peak]
    return GmFit(float(x[peak]), float(gm[peak]), float(y[peak]), float(intercept - vds / 2))


def _positive(what: str, value: float):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise VthError(f"{what} is {value!r}, not a positive number")


@dataclass(frozen=True)
class CurrentCheck:
    device: str
    vgs: float         # V
    criterion: float   # A
    measured: float    # A

    def __post_init__(self):
        _positive(f"{self.device}: criterion current", self.criterion)
        _positive(f"{self.device}: drain current at {self.vgs:.4f} V", self.measured)

    @property
    def error_pct(self) -> float:
        return (self.measured / self.criterion - 1) * 100

    @property
    def passed(self) -> bool:
        return abs(self.error_pct) <= CURRENT_PCT


@dataclass(frozen=True)
class GmCheck:
    device: str
    constant: float    # V, constant-current threshold
    fit: GmFit

    def __post_init__(self):
        _positive(f"{self.device}: constant-current threshold", self.constant)
        if not math.isfinite(self.fit.threshold):
            raise VthError(f"{self.device}: gm-maximum threshold {self.fit.threshold!r} is not finite")

    @property
    def difference(self) -> float:
        return self.fit.threshold - self.constant

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= GM_LIMIT


# PROPOSAL

def round_up(volts: float) -> float:
    # the inner round keeps a value already on the grid from stepping up by float noise
    return round(math.ceil(round(volts / GRAIN, 6)) * GRAIN, 3)


def round_nearest(volts: float) -> float:
    return round(math.floor(volts / GRAIN + 0.5) * GRAIN, 3)


@dataclass(frozen=True)
class Proposal:
    nom: float
    mid: float
    near: float
    highest: Threshold  # the device that sets near

    @property
    def points(self) -> dict:
        return {"nom": self.nom, "mid": self.mid, "near": self.near}


def propose(thresholds, devices) -> Proposal:
    """near from the highest linear-region threshold of the cell devices at tt, 25 C; mid between nom and near."""
    devices = list(devices)
    if not devices:
        raise VthError("no cell devices to propose supply points from")
    reference = {t.device: t for t in thresholds if (t.process, t.temp) == REFERENCE}
    missing = [device.label for device in devices if device not in reference]
    if missing:
        raise VthError(f"no threshold at {corner(*REFERENCE)} for {', '.join(missing)}")
    highest = max((reference[device] for device in devices), key=lambda t: t.linear)
    near = round_up(highest.linear)
    if near >= NOMINAL:
        raise VthError(f"near would be {near:.2f} V, not below nom at {NOMINAL:.2f} V "
                       f"({highest.device.label}, {highest.linear:.4f} V)")
    mid = round_nearest(math.sqrt(NOMINAL * near))
    return Proposal(NOMINAL, mid, near, highest)


# STUDY

@dataclass
class Study:
    devices: list          # every cell device
    processes: tuple
    temps: tuple
    thresholds: list       # the requested grid
    reference: list        # every cell device at tt, 25 C
    currents: list
    gms: list
    proposal: Proposal

    @property
    def extrapolated(self) -> list[float]:
        return [temp for temp in self.temps if not MODEL_TEMPS[0] <= temp <= MODEL_TEMPS[1]]

    @property
    def misses(self) -> list[str]:
        found = [f"{c.device}: .op current {c.measured * 1e9:.4g} nA against {c.criterion * 1e9:.4g} nA "
                 f"({c.error_pct:+.2f} %, bound {CURRENT_PCT:g} %)" for c in self.currents if not c.passed]
        found += [f"{g.device}: gm-maximum threshold {g.fit.threshold:.4f} V against {g.constant:.4f} V "
                  f"({g.difference * 1e3:+.1f} mV, bound {GM_LIMIT * 1e3:g} mV)" for g in self.gms if not g.passed]
        return found


def run(temps=TEMPS, processes=PROCESSES, devices=None, kit_name: str = "sky130") -> Study:
    """Thresholds over the requested grid, plus tt, 25 C of every cell device for the checks and the proposal."""
    everyone = cell_devices()
    chosen = everyone if devices is None else list(devices)
    temps = tuple(dict.fromkeys(float(temp) for temp in temps))
    processes = tuple(dict.fromkeys(processes))
    if not temps or not processes or not chosen:
        raise VthError("etlow vth needs at least one temperature, one process and one device")
    for temp in temps:
        if not math.isfinite(temp):
            raise VthError(f"temperature {temp!r} is not a number")

    # extraction and gm sweeps in one batch
    grid = [(device, process, temp) for device in chosen for process in processes for temp in temps]
    points = list(dict.fromkeys(grid + [(device, *REFERENCE) for device in everyone]))
    decks = [extraction_deck(*point, kit_name=kit_name) for point in points]
    sweeps = [gm_deck(device, *REFERENCE, kit_name=kit_name) for device in everyone]
    results = spice.simulate(decks + sweeps)
    found = {point: read_threshold(*point, result) for point, result in zip(points, results)}
    reference = [found[(device, *REFERENCE)] for device in everyone]

    gms = []
    for threshold, result in zip(reference, results[len(points):]):
        if result.failed:
            raise VthError(f"deck {result.deck.name}: sweep point {sorted(result.failed)[0]} failed")
        vgs, current = read_sweep(result.deck.name, result.values, gm_grid())
        gms.append(GmCheck(threshold.device.label, threshold.linear, gm_threshold(vgs, current, VDS_LINEAR)))

    # operating point at each extracted voltage
    checks = [current_deck(t.device, t.linear, *REFERENCE, kit_name=kit_name) for t in reference]
    currents = [CurrentCheck(t.device.label, t.linear, t.device.criterion, values["m0_id"])
                for t, values in zip(reference, spice.measure(checks))]

    return Study(everyone, processes, temps, [found[point] for point in grid], reference, currents, gms,
                 propose(found.values(), everyone))


# FILES

def provenance() -> str:
    def git(*args):
        return subprocess.run(["git", "-C", str(PACKAGE.parent), *args], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--", str(PACKAGE))
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "no commit"
    return f"commit {head}" + (", with uncommitted changes to etlow/" if dirty else "")


def supplies_text(proposal: Proposal, command_line: str = COMMAND) -> str:
    lines = [f"# {command_line} wrote this file: near is the highest linear-region threshold at tt, 25 C "
             f"({proposal.highest.device.label}, {proposal.highest.linear:.4f} V) rounded up to 50 mV, "
             f"mid the geometric middle of nom and near rounded to 50 mV."]
    for name, volts in proposal.points.items():
        lines += [f"[supply.{name}]", f"vdd = {volts:.2f}", ""]
    return "\n".join(lines[:-1]) + "\n"


def report(study: Study, command_line: str = COMMAND, origin: str = "no commit") -> str:
    proposal = study.proposal
    version = spice.ngspice_version()
    lines = [
        f"<!-- {command_line} wrote this report ({origin}, ngspice-{version}) -->",
        "# Device thresholds and supply points",
        "",
        f"The threshold of every distinct device of the cells is the gate voltage at which the drain current "
        f"reaches {CRITERION * 1e9:g} nA × W/L (constant-current method). Source and body are held at their "
        f"rail (0 V for nfet, {PFET_RAIL:g} V for pfet). The gate is swept from the source voltage over "
        f"{SWING:g} V in {STEP * 1e3:g} mV steps, with |VDS| = {VDS_LINEAR * 1e3:g} mV for the linear region "
        f"and {VDS_SATURATION:g} V for saturation. The pfet voltages are negative with respect to its source, "
        f"and every table gives magnitudes. One deck (template `etlow/decks/vth.sp`) holds both sweeps of one "
        f"device at one process corner and temperature.",
        "",
        f"`{command_line}` wrote these figures with ngspice-{version} ({origin}).",
        "",
    ]
    if study.extrapolated:
        outside = ", ".join(f"{temp:g} C" for temp in study.extrapolated)
        lines += [f"Note that the kit's models cover {MODEL_TEMPS[0]:g} to {MODEL_TEMPS[1]:g} C. The models "
                  f"extrapolate at {outside}, so the thresholds there rest on models outside their range.", ""]

    lines += [
        "## Supply points",
        "",
        "| Name | VDD (V) | Rule |",
        "|---|---|---|",
        f"| nom | {proposal.nom:.2f} | fixed |",
        f"| mid | {proposal.mid:.2f} | geometric middle of nom and near "
        f"({math.sqrt(proposal.nom * proposal.near):.4f} V), rounded to the nearest {GRAIN * 1e3:g} mV |",
        f"| near | {proposal.near:.2f} | highest linear-region threshold of the cell devices at "
        f"{corner(*REFERENCE)} ({proposal.highest.device.label}, {proposal.highest.linear:.4f} V), "
        f"rounded up to the next {GRAIN * 1e3:g} mV |",
        "",
        f"Linear-region thresholds of the cell devices at {corner(*REFERENCE)}:",
        "",
        "| Device | W/L (um) | Criterion (nA) | Linear (V) |",
        "|---|---|---|---|",
    ]
    for t in study.reference:
        lines.append(f"| {t.device.name} | {t.device.size} | {t.device.criterion * 1e9:.1f} | {t.linear:.4f} |")

    lines += [
        "",
        f"## Cross-check at {corner(*REFERENCE)}",
        "",
        f"Two separate runs check the linear-region extraction of every cell device. An `.op` at the extracted "
        f"gate voltage must give the criterion current within {CURRENT_PCT:g} %. A second sweep in "
        f"{GM_STEP * 1e3:g} mV steps gives gm by central differences, and the tangent at the gm maximum, "
        f"extrapolated to zero current, less VDS/2, must lie within {GM_LIMIT * 1e3:g} mV of the "
        f"constant-current value. The two definitions differ by design.",
        "",
        "| Device | W/L (um) | Vth (V) | Criterion (nA) | .op current (nA) | Error (%) | VGS at gm max (V) "
        "| gm max (uS) | Vth gm (V) | Difference (mV) | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for t, current, gm in zip(study.reference, study.currents, study.gms):
        result = "pass" if current.passed and gm.passed else "miss"
        lines.append(f"| {t.device.name} | {t.device.size} | {t.linear:.4f} | {current.criterion * 1e9:.1f} | "
                     f"{current.measured * 1e9:.2f} | {current.error_pct:+.3f} | {gm.fit.vgs:.3f} | "
                     f"{gm.fit.gm * 1e6:.2f} | {gm.fit.threshold:.4f} | {gm.difference * 1e3:+.1f} | {result} |")
    misses = study.misses
    lines += ["", "Misses: " + ("; ".join(misses) if misses else "none") + "."]

    lines += [
        "",
        "## Thresholds",
        "",
        "| Device | W/L (um) | Process | Temperature (C) | Linear (V) | Saturation (V) |",
        "|---|---|---|---|---|---|",
    ]
    for t in study.thresholds:
        lines.append(f"| {t.device.name} | {t.device.size} | {t.process} | {t.temp:g} | {t.linear:.4f} | "
                     f"{t.saturation:.4f} |")
    return "\n".join(lines) + "\n"


def write(study: Study, root=".", command_line: str = COMMAND) -> list[Path]:
    """Writes the report, and the supply points only when every cross-check passes."""
    root = Path(root)
    origin = provenance()
    path = root / "reports" / "vth.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(study, command_line, origin))
    written = [path]
    if study.misses:
        raise VthError(f"cross-check missed ({path}): " + "; ".join(study.misses))
    supplies = root / "etlow" / "supplies.toml"
    supplies.parent.mkdir(parents=True, exist_ok=True)
    supplies.write_text(supplies_text(study.proposal, command_line))
    written.append(supplies)
    return written


def command(args) -> int:
    temps = tuple(args.temps) if getattr(args, "temps", None) else TEMPS
    root = Path(getattr(args, "out", None) or ".")
    words = [COMMAND]
    if temps != TEMPS:
        words.append("--temps " + " ".join(f"{temp:g}" for temp in temps))
    if root != Path("."):
        words.append(f"--out {root}")
    command_line = " ".join(words)

    study = run(temps)
    for temp in study.extrapolated:
        print(f"{COMMAND}: {temp:g} C lies outside the {MODEL_TEMPS[0]:g} to {MODEL_TEMPS[1]:g} C of the "
              f"models, which extrapolate there", file=sys.stderr)
    written = write(study, root, command_line)
    for t in study.reference:
        print(f"{t.device.label} at {corner(*REFERENCE)}: linear {t.linear:.4f} V, saturation {t.saturation:.4f} V")
    print(" ".join(f"{name} {volts:.2f} V" for name, volts in study.proposal.points.items()))
    print("wrote " + ", ".join(str(path) for path in written))
    return 0
