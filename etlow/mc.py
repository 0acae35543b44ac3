import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from . import cells, characterise, edges, kit, liberty, provenance, sampling, spice
from .characterise import Condition

COMMAND = "etlow mc"
VARIATIONS = ("mismatch", "process", "both")
REFERENCE = "reference"
REPLAY = "replay"               # a reference's own draws read back and run through the samplers' decks
REFERENCE_SAMPLES = 200
REFERENCE_SEED = 1000           # the reference's samples take seeds from here up, apart from any sampler's
BOUND_PCT = 20.0                # a sampled sigma against the reference
BOUND_S = 1e-12
BOOTSTRAP_RESAMPLES = 2000
BOOTSTRAP_SEED = 7
SE_LIMIT_PCT = 5.0              # the reference's own standard error of sigma that the bound rests on
FIELDS = ["sample", "arc", "edge", "delay", "slew"]
NAME = re.compile(r"^(?P<cell>\w+?)_(?P<supply>nom|mid|near)_(?P<variation>mismatch|process|both)_"
                  r"(?P<sampler>random|lhs|sobol|reference|replay)_n(?P<n>\d+)_s(?P<seed>\d+)$")


class MonteCarloError(Exception):
    pass


# RUNS AND THEIR FILES

@dataclass(frozen=True)
class Run:
    cell: str
    supply: str
    variation: str
    sampler: str
    n: int
    seed: int

    def __post_init__(self):
        if self.variation not in VARIATIONS:
            raise MonteCarloError(f"unknown variation {self.variation!r}: etlow knows {', '.join(VARIATIONS)}")
        if self.sampler not in sampling.SAMPLERS + (REFERENCE, REPLAY):
            raise MonteCarloError(f"unknown sampler {self.sampler!r}")

    @property
    def name(self) -> str:
        return f"{self.cell}_{self.supply}_{self.variation}_{self.sampler}_n{self.n}_s{self.seed}"

    def header(self) -> str:
        return (f"# cell={self.cell} supply={self.supply} variation={self.variation} sampler={self.sampler} "
                f"n={self.n} seed={self.seed}")


def run_of_name(stem: str) -> Run:
    match = NAME.match(stem)
    if not match:
        raise MonteCarloError(f"{stem} is not a result name CELL_SUPPLY_VARIATION_SAMPLER_nN_sSEED")
    found = match.groupdict()
    return Run(found["cell"], found["supply"], found["variation"], found["sampler"], int(found["n"]),
               int(found["seed"]))


def write_results(run: Run, rows: list[dict], folder: Path, note: str = "") -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{run.name}.csv"
    with open(path, "w", newline="") as out:
        out.write(run.header() + "\n")
        if note:
            out.write(f"# {note}\n")
        writer = csv.DictWriter(out, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def read_results(path: Path) -> tuple[Run, dict]:
    """Delays by (arc, edge), one per sample in sample order; the name and the header must agree."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing")
    run = run_of_name(path.stem)
    lines = path.read_text().splitlines()
    if not lines or lines[0] != run.header():
        raise MonteCarloError(f"{path}: the first line {lines[0] if lines else ''!r} does not say {run.header()!r}")
    body = [line for line in lines[1:] if not line.startswith("#")]
    found = {}
    for row in csv.DictReader(body):
        try:
            sample, value = int(row["sample"]), float(row["delay"])
        except (KeyError, TypeError, ValueError):
            raise MonteCarloError(f"{path}: garbled row {row}") from None
        if not math.isfinite(value):
            raise MonteCarloError(f"{path}: delay {row['delay']} of sample {sample} is not finite")
        found.setdefault((row["arc"], row["edge"]), {})[sample] = value
    if not found:
        raise MonteCarloError(f"{path} holds no row")
    delays = {}
    for key, samples in found.items():
        if sorted(samples) != list(range(run.n)):
            raise MonteCarloError(f"{path}: {key[0]} {key[1]} has {len(samples)} samples, not {run.n}")
        delays[key] = np.array([samples[index] for index in range(run.n)])
    return run, delays


# POINTS

@dataclass(frozen=True)
class SamplePoint(characterise.Point):
    sample: int = 0


def typical_pilot(arcs, supply: str, condition: Condition, root=".") -> characterise.Pilot:
    """The pilot of the arcs, with each input driven by the edge of the typical library, as there. At sf
    and fs it starts from the corner study's slow guess, as the library's own pilot does."""
    guide, _ = characterise.pilot(sorted(arcs, key=lambda arc: arc.key), condition,
                                  characterise.first_guess(supply, condition, root))
    # from the edge rows, so a cell left out of the typical library keeps its measured edge
    guide.drives = edges.library_drives(characterise.typical_library(supply, root))
    return guide


def middle_points(subject: characterise.Subject, supply: str, root=".") -> list[tuple]:
    """(arc, edge, slew, load) of every arc and edge at the middle of its index in the typical library."""
    index = liberty.timing_index(characterise.typical_library(supply, root), subject.name)
    found = []
    for arc in characterise.arcs_of(subject):
        slews, loads = index[arc.pin]
        slew, load = slews[liberty.middle_position(slews)], loads[liberty.middle_position(loads)]
        found += [(arc, edge, slew, load) for edge in ("rise", "fall")]
    return found


# DECKS

def device_netlist(cell: cells.Cell, scores: dict) -> str:
    """The cell's subcircuit with each transistor's mismatch score as its mm_z."""
    lines = []
    for line in cell.netlist().splitlines():
        name = line.split()[0] if line.strip() else ""
        lines.append(f"{line} mm_z={spice.spice_number(scores[name])}" if name in scores else line)
    missing = set(scores) - {line.split()[0] for line in cell.netlist().splitlines() if line.strip()}
    if missing:
        raise MonteCarloError(f"{cell.name} has no device {sorted(missing)[0]}")
    return "\n".join(lines) + "\n"


def _deck(subject, condition, points, tag, models, statistics, control, netlist) -> spice.Deck:
    steps, measures = characterise._steps(points, condition.vdd, 1.0, drive_sides=True)
    inputs = [f"vin_{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in subject.inputs]
    values = characterise.cell_values(subject, condition)
    values.update(models="\n".join(models[0] + [f".include {path}" for path in models[1]]),
                  statistics="\n".join(statistics), control="\n".join(control), netlist=netlist.strip(),
                  what=f"sample {points[0].sample}, {len(points)} points", inputs="\n".join(inputs),
                  steps="\n".join(steps))
    name = f"{subject.name}/{condition.name}/{tag}"
    return spice.Deck(name, spice.render(spice.template("sample.sp"), values, name), tuple(models[1]), tuple(measures))


def sampled_decks(run: Run, condition: Condition, variables: list, draw, devices: list):
    """make_deck for the samples of a sampler: the derived models, the sample's process .params and
    each transistor's mm_z."""
    cell = cells.CELLS[run.cell]
    subject = characterise.own_subjects([run.cell])[0]
    params, includes = kit.derived_section(condition.process, spice.build_dir() / "models")
    if run.variation in ("mismatch", "both"):
        # AGAUSS became mm_z in the derived copy, so the switch only lets each instance's score through
        params = [re.sub(r"MC_MM_SWITCH\s*=\s*0", "MC_MM_SWITCH=1", line) for line in params]
    process_columns = len(variables) if run.variation in ("process", "both") else 0

    def make(points, tag):
        sample = points[0].sample
        scores = draw.scores[sample]
        statistics = kit.process_params(variables, scores[:process_columns]) if process_columns else []
        mismatch = scores[process_columns:] if run.variation != "process" else np.zeros(len(devices))
        netlist = device_netlist(cell, dict(zip(devices, mismatch)))
        return _deck(subject, condition, points, f"{run.name}/{sample}/{tag}", (list(params), list(includes)),
                     statistics, [], netlist)
    return make


def reference_decks(run: Run, condition: Condition):
    """make_deck for the plain reference: the kit's own models, drawn by its own AGAUSS with a fixed seed
    per sample."""
    subject = characterise.own_subjects([run.cell])[0]
    params, includes = kit.corner_section(condition.process)

    def make(points, tag):
        sample = points[0].sample
        before, control = kit.reference_lines(condition.process, run.variation, run.seed + sample), []
        return _deck(subject, condition, points, f"{run.name}/{sample}/{tag}", (list(params), list(includes)),
                     before, control, subject.netlist)
    return make


# RUNNING

def _measure(run: Run, condition: Condition, make_deck, root=".") -> list[dict]:
    subject = characterise.own_subjects([run.cell])[0]
    wanted = middle_points(subject, run.supply, root)
    guide = typical_pilot({arc for arc, *_ in wanted}, run.supply, condition, root)
    points = []
    for sample in range(run.n):
        for arc, edge, slew, load in wanted:
            base = guide.point(arc, slew, load, edge)
            points.append(SamplePoint(arc, slew, load, edge, base.stop, resolve=base.resolve, drive=base.drive,
                                      sample=sample))
    results = spice.measure_points(points, make_deck, per_deck=len(wanted), group=lambda point: point.sample)
    return [{"sample": point.sample, "arc": point.arc.key, "edge": point.edge, "delay": repr(values["delay"]),
             "slew": repr(values["slew"])} for point, values in zip(points, results)]


def devices_of(cell_name: str) -> list[str]:
    return [device.name for device in cells.CELLS[cell_name].devices]


def score_width(cell: str, variation: str, process: str = "tt") -> int:
    """Columns of a sample's scores: the process variables first, then one a transistor."""
    variables = len(kit.process_variables(process)) if variation != "mismatch" else 0
    return variables + (len(devices_of(cell)) if variation != "process" else 0)


def sampled_run(cell: str, supply: str, variation: str, sampler: str, n: int, seed: int, folder: Path,
                root=".") -> Path:
    run = Run(cell, supply, variation, sampler, n, seed)
    condition = Condition("tt", 25, characterise.supplies()[supply])
    variables = kit.process_variables(condition.process) if variation != "mismatch" else []
    devices = devices_of(cell)
    draw = sampling.normal_scores(sampler, n, score_width(cell, variation, condition.process), seed)
    rows = _measure(run, condition, sampled_decks(run, condition, variables, draw, devices), root)
    return write_results(run, rows, folder, draw.note)


def reference_run(cell: str, supply: str, variation: str, folder: Path, n: int = REFERENCE_SAMPLES,
                  seed: int = REFERENCE_SEED, root=".") -> Path:
    run = Run(cell, supply, variation, REFERENCE, n, seed)
    condition = Condition("tt", 25, characterise.supplies()[supply])
    return write_results(run, _measure(run, condition, reference_decks(run, condition), root), folder)


# COMPARISON

def bootstrap_se(values: np.ndarray, seed: int = BOOTSTRAP_SEED) -> float:
    """Bootstrap standard error of the sample standard deviation."""
    found = stats.bootstrap((np.asarray(values),), lambda x, axis: np.std(x, ddof=1, axis=axis),
                            n_resamples=BOOTSTRAP_RESAMPLES, method="percentile",
                            random_state=np.random.default_rng(seed))
    return float(found.standard_error)


@dataclass(frozen=True)
class Comparison:
    run: Run
    arc: str
    edge: str
    sigma: float
    reference: float
    reference_se_pct: float

    @property
    def error_pct(self) -> float:
        return 100 * (self.sigma - self.reference) / self.reference

    @property
    def passed(self) -> bool:
        return abs(self.sigma - self.reference) <= max(BOUND_PCT / 100 * self.reference, BOUND_S)

    @property
    def key(self) -> str:
        corner = Condition("tt", 25, characterise.supplies()[self.run.supply]).name
        return f"study:{self.run.sampler}:{self.arc}/{self.edge}/{corner}/{self.run.variation}"


def compare(sampled: Path, reference: Path) -> list[Comparison]:
    run, delays = read_results(sampled)
    base, reference_delays = read_results(reference)
    if base.sampler != REFERENCE:
        raise MonteCarloError(f"{reference} is not a reference run")
    for field in ("cell", "supply", "variation"):
        if getattr(run, field) != getattr(base, field):
            raise MonteCarloError(f"{sampled.name} and {reference.name} differ in {field} "
                                  f"({getattr(run, field)} against {getattr(base, field)}), so they are not compared")
    if set(delays) != set(reference_delays):
        raise MonteCarloError(f"{sampled.name} and {reference.name} hold different arcs")
    found = []
    for key in sorted(delays):
        sigma, reference_sigma = sampling.sigma(delays[key]), sampling.sigma(reference_delays[key])
        if not reference_sigma > 0 or not sigma > 0:
            raise MonteCarloError(f"{key[0]} {key[1]}: a sigma of zero ({sigma:.3g} s against {reference_sigma:.3g} s)")
        se = 100 * bootstrap_se(reference_delays[key]) / reference_sigma
        found.append(Comparison(run, key[0], key[1], sigma, reference_sigma, se))
    return found


# PELGROM HAND CHECK

PELGROM_PCT = 30.0
GATE_STEP = 5e-3            # V in series with one gate for the finite difference


def gate_shifted(subject: characterise.Subject, device: str, volts: float) -> characterise.Subject:
    """The subject with a DC source in series with one transistor's gate."""
    lines, found = [], False
    for line in subject.netlist.splitlines():
        words = line.split()
        if words and words[0] == device:
            gate = words[2]
            words[2] = f"shifted_{device.lower()}"
            lines += [" ".join(words), f"vshift_{device.lower()} shifted_{device.lower()} {gate} dc {spice.spice_number(volts)}"]
            found = True
        else:
            lines.append(line)
    if not found:
        raise MonteCarloError(f"{subject.name} has no device {device}")
    return characterise.Subject(subject.name, subject.inputs, subject.output, subject.function, "\n".join(lines) + "\n",
                                subject.area, subject.max_capacitance)


@dataclass(frozen=True)
class Pelgrom:
    arc: str
    edge: str
    hand: float                 # s, quadrature sum of derivative times threshold sigma
    sampled: float              # s, Monte Carlo sigma
    terms: tuple                # (device, derivative s/V, threshold sigma V)

    @property
    def error_pct(self) -> float:
        return 100 * (self.sampled - self.hand) / self.hand

    @property
    def passed(self) -> bool:
        return (math.isfinite(self.hand) and math.isfinite(self.sampled) and self.hand > 0 and self.sampled > 0
                and abs(self.sampled - self.hand) <= PELGROM_PCT / 100 * self.hand)


def pelgrom_hand(cell_name: str, supply: str, root=".") -> dict:
    """Delay sigma of every arc and edge from the threshold sigma of each transistor and the delay's
    derivative, taken through a gate source on the kit's own models and never through mm_z."""
    cell = cells.CELLS[cell_name]
    subject = characterise.own_subjects([cell_name])[0]
    condition = Condition("tt", 25, characterise.supplies()[supply])
    wanted = middle_points(subject, supply, root)
    guide = typical_pilot({arc for arc, *_ in wanted}, supply, condition, root)

    def delays(shifted):
        arcs = {arc.key: arc for arc in characterise.arcs_of(shifted)}
        points = [guide.point(arcs[arc.key], slew, load, edge) for arc, edge, slew, load in wanted]
        # the pilot belongs to the unshifted cell, so its stop times are only a first guess here
        return [values["delay"] for values in characterise.run_points(points, condition)]

    terms = {(arc.key, edge): [] for arc, edge, *_ in wanted}
    for device in cell.devices:
        up, down = delays(gate_shifted(subject, device.name, GATE_STEP)), delays(gate_shifted(subject, device.name, -GATE_STEP))
        sigma = kit.threshold_sigma(device.model, device.w, device.l, device.fingers)
        for (arc, edge, *_), high, low in zip(wanted, up, down):
            terms[(arc.key, edge)].append((device.name, (high - low) / (2 * GATE_STEP), sigma))
    return terms


def pelgrom(cell_name: str, supply: str, sampled: Path, root=".") -> list[Pelgrom]:
    run, found = read_results(sampled)
    if run.variation != "mismatch" or run.cell != cell_name or run.supply != supply:
        raise MonteCarloError(f"{sampled.name} is no mismatch run of {cell_name} at {supply}")
    checks = []
    for key, terms in pelgrom_hand(cell_name, supply, root).items():
        hand = math.sqrt(sum((slope * sigma) ** 2 for _, slope, sigma in terms))
        checks.append(Pelgrom(key[0], key[1], hand, sampling.sigma(found[key]), tuple(terms)))
    return checks


# SHARED SCORES

def shared_scores(runs: list[Run]) -> list[str]:
    """Cells of one draw whose scores are not independent, because every cell takes the same seed.

    Cells with as many columns get one score matrix under every sampler. Between other widths the
    largest correlation of a leading column is given per sampler, beside 1/sqrt(n) for independent columns.
    """
    groups = {}
    for run in runs:
        if run.sampler != REFERENCE:
            group = groups.setdefault((run.variation, run.n, run.seed), {})
            group.setdefault(run.sampler, []).append(run.cell)
    lines = []
    for (variation, n, seed), samplers in groups.items():
        names = list(dict.fromkeys(cell for found in samplers.values() for cell in found))
        by_width = {}
        for cell in names:
            by_width.setdefault(score_width(cell, variation), []).append(cell)
        shared = [" and ".join(f"`{cell}`" for cell in group) for group in by_width.values() if len(group) > 1]
        text = f"{variation}, n = {n}, seed {seed}: "
        text += (", ".join(shared) + " take one score matrix a pair") if shared else "no two cells take one score matrix"
        widths = sorted(by_width)
        if len(widths) > 1:
            figures = []
            for sampler in samplers:
                scores = {width: sampling.normal_scores(sampler, n, width, seed).scores for width in widths}
                largest = max(abs(float(np.corrcoef(scores[first][:, j], scores[second][:, j])[0, 1]))
                              for index, first in enumerate(widths) for second in widths[index + 1:]
                              for j in range(first))
                figures.append(f"{largest:.2f} ({sampler})")
            text += (f". Between cells of other widths the largest correlation of a leading column is "
                     f"{', '.join(figures)}, against {1 / math.sqrt(n):.2f} (1/√n) for independent columns")
        lines.append(text + ".")
    return lines


# REPORT

SUMMARY_FIELDS = ["cell", "supply", "variation", "sampler", "n", "seed", "arc", "edge", "sigma_ps", "reference_ps",
                  "reference_se_pct", "error_pct", "passed"]
MATCH_PCT = 1.0
MATCH_PS = 0.5


def summary_rows(comparisons: list[Comparison]) -> list[dict]:
    return [{"cell": c.run.cell, "supply": c.run.supply, "variation": c.run.variation, "sampler": c.run.sampler,
             "n": str(c.run.n), "seed": str(c.run.seed), "arc": c.arc, "edge": c.edge,
             "sigma_ps": f"{c.sigma * 1e12:.6g}", "reference_ps": f"{c.reference * 1e12:.6g}",
             "reference_se_pct": f"{c.reference_se_pct:.3f}", "error_pct": f"{c.error_pct:.3f}",
             "passed": "yes" if c.passed else "no"} for c in comparisons]


def read_summary(path: Path) -> dict:
    if not Path(path).is_file():
        raise MonteCarloError(f"{path} is missing")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows or list(rows[0]) != SUMMARY_FIELDS:
        raise MonteCarloError(f"{path} holds no row or not the fields {', '.join(SUMMARY_FIELDS)}")
    found = {}
    for row in rows:
        try:
            float(row["sigma_ps"]), float(row["reference_ps"]), float(row["reference_se_pct"])
        except (TypeError, ValueError):
            raise MonteCarloError(f"{path}: garbled row {row}") from None
        if row["passed"] not in ("yes", "no"):
            raise MonteCarloError(f"{path}: garbled passed {row['passed']!r}")
        found[tuple(row[name] for name in SUMMARY_FIELDS[:8])] = row
    return found


def compare_summaries(committed: Path, built: Path) -> list[str]:
    """A rerun's sigmas against the committed ones, within 1 % or 0.5 ps, with the same verdicts. Every committed
    arc of a run that the rerun covers must come again."""
    old, new = read_summary(committed), read_summary(built)
    misses = []
    for key, row in new.items():
        label = " ".join(key)
        if key not in old:
            misses.append(f"{label}: not in {committed}")
            continue
        for name in ("sigma_ps", "reference_ps"):
            first, second = float(row[name]), float(old[key][name])
            if abs(first - second) > max(MATCH_PCT / 100 * abs(second), MATCH_PS):
                misses.append(f"{label}: {name} {row[name]}, committed {old[key][name]}")
        if row["passed"] != old[key]["passed"]:
            misses.append(f"{label}: passed {row['passed']}, committed {old[key]['passed']}")
    covered = {key[:6] for key in new}
    misses += [f"{' '.join(key)}: in {committed}, missing from the rerun" for key in old
               if key[:6] in covered and key not in new]
    return misses


def report(comparisons: list[Comparison], notes: list[str], command_line: str, commit: str,
           shared: list[str] = ()) -> str:
    lines = [f"<!-- {command_line} wrote this report ({commit}, ngspice-{spice.ngspice_version()}) -->",
             "# Monte Carlo samplers against the reference", "",
             "Each sampler's sigma (sample standard deviation, ddof 1) of every arc and output edge, at the middle of "
             "the arc's index in the typical library, is compared with a plain Monte Carlo reference of "
             f"{REFERENCE_SAMPLES} samples drawn by the kit's own AGAUSS in the same variation mode. The bound is "
             f"{BOUND_PCT:g} % or {BOUND_S * 1e12:g} ps, whichever is larger. SE is the reference's own bootstrap "
             f"standard error of sigma ({BOOTSTRAP_RESAMPLES} resamples), on which the bound rests while it stays "
             f"near {SE_LIMIT_PCT:g} %. One draw of 50 samples per sampler ranks nothing, and a miss here is a "
             "finding of this draw.", ""]
    lines += [f"- {note}" for note in notes] + ([""] if notes else [])
    if shared:
        lines += ["Every cell takes the same seed, so the scores of different cells are not independent draws, and "
                  "neither are their misses in one draw:", ""]
        lines += [f"- {line}" for line in shared] + [""]
    lines += [f"The references of every cell take the seeds from {REFERENCE_SEED} up, one a sample, and ngspice draws "
              "the process variables before any transistor and the transistors in netlist order. In the process and "
              "both modes sample k of every cell's reference therefore sees the same process, and its first "
              "transistors the same mismatch scores, as `tests/test_replay.py` shows for `etlow_inv_1` and "
              "`etlow_a21oi_1`. A lean of the reference's seed block moves every cell alike (`reports/replay.md`).",
              ""]
    groups = {}
    for c in comparisons:
        groups.setdefault((c.run.supply, c.run.variation), []).append(c)
    for (supply, variation), found in groups.items():
        samplers = list(dict.fromkeys(c.run.sampler for c in found))
        lines += [f"## `{supply}`, {variation}", "",
                  "| Arc | Edge | Reference (ps) | SE | " + " | ".join(f"{s} n={next(c.run.n for c in found if c.run.sampler == s)} (ps) | error" for s in samplers) + " |",
                  "|---|---|---|---|" + "---|---|" * len(samplers)]
        keys = list(dict.fromkeys((c.arc, c.edge) for c in found))
        for arc, edge in keys:
            row = [c for c in found if (c.arc, c.edge) == (arc, edge)]
            reference = row[0]
            cells_text = []
            for sampler in samplers:
                match = [c for c in row if c.run.sampler == sampler][0]
                cells_text += [f"{match.sigma * 1e12:.4g}", f"{match.error_pct:+.1f} %" + ("" if match.passed else " miss")]
            se = f"{reference.reference_se_pct:.1f} %" + (" high" if reference.reference_se_pct > SE_LIMIT_PCT else "")
            lines.append(f"| `{arc}` | {edge} | {reference.reference * 1e12:.4g} | {se} | " + " | ".join(cells_text) + " |")
        misses = [c for c in found if not c.passed]
        lines += ["", f"Misses: {len(misses)} of {len(found)}.", ""]
    return "\n".join(lines) + "\n"


# COMMANDS

def command(args) -> int:
    folder = Path(args.out)
    comparisons, notes, runs = [], [], []
    for variation in args.variation:
        for cell in args.cell:
            for supply in args.supply:
                reference = reference_run(cell, supply, variation, folder, args.reference_n)
                for sampler in args.sampler:
                    path = sampled_run(cell, supply, variation, sampler, args.n, args.seed, folder)
                    note = [line[2:] for line in path.read_text().splitlines()[1:2] if line.startswith("# ")]
                    notes += [f"{path.stem}: {line}" for line in note]
                    comparisons += compare(path, reference)
                    runs.append(run_of_name(path.stem))
    command_line = " ".join([COMMAND] + sys.argv[2:]) if sys.argv[1:2] == ["mc"] else COMMAND
    report_path = Path(args.report)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(comparisons, notes, command_line, provenance.commit_label(),
                                  shared_scores(runs)))
    summary = report_path.with_suffix(".csv")
    with open(summary, "w", newline="") as out:
        writer = csv.DictWriter(out, SUMMARY_FIELDS)
        writer.writeheader()
        writer.writerows(summary_rows(comparisons))
    for c in comparisons:
        if not c.passed:
            print(f"pending row: {c.key}  {c.run.sampler} at n = {c.run.n} (seed {c.run.seed}, {c.run.variation}) "
                  f"gives sigma {c.sigma * 1e12:.4g} ps against the reference {c.reference * 1e12:.4g} ps "
                  f"({c.error_pct:+.1f} %, bound {BOUND_PCT:g} % or {BOUND_S * 1e12:g} ps; reference SE "
                  f"{c.reference_se_pct:.1f} %), in {report_path}.")
    failures = compare_summaries(Path(args.compare), summary) if args.compare else []
    for line in failures:
        print(f"{COMMAND}: {line}", file=sys.stderr)
    print(f"{COMMAND}: wrote {report_path} and {summary}")
    return 1 if failures else 0


def pelgrom_command(args) -> int:
    path = sampled_run(args.cell, args.supply, "mismatch", args.sampler, args.n, args.seed, Path(args.out))
    checks = pelgrom(args.cell, args.supply, path)
    for check in checks:
        terms = ", ".join(f"{device} {slope * 1e12 / 1e3:.4g} ps/mV x {sigma * 1e3:.3g} mV" for device, slope, sigma in check.terms)
        print(f"{check.arc} {check.edge}: hand sigma {check.hand * 1e12:.4g} ps, Monte Carlo sigma "
              f"{check.sampled * 1e12:.4g} ps ({path.stem}), {check.error_pct:+.1f} % "
              f"({'pass' if check.passed else 'FAIL'}, bound {PELGROM_PCT:g} %) [{terms}]")
    failed = [check for check in checks if not check.passed]
    if failed:
        print(f"etlow pelgrom: {len(failed)} of {len(checks)} sigmas miss the hand calculation, or a sigma is "
              "zero or not finite", file=sys.stderr)
    return 1 if failed else 0
