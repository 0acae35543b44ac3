import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, characterise, kit, mc, provenance, sampling, spice
from .characterise import Condition

COMMAND = "etlow replay"
AGREE_PCT = 0.01                # a replayed delay against the reference's own
AGREE_S = 0.01e-12
LEAN_SE = 2.0                   # a block mean this many standard errors off zero is named in the report


class ReplayError(mc.MonteCarloError):
    pass


# DRAWS READ BACK FROM NGSPICE

def _probe_name(index: int) -> str:
    return f"m0_v{index}"


def probe_deck(run: mc.Run, condition: Condition, sample: int, variables: list) -> spice.Deck:
    """The reference deck of one sample up to its netlist, with the drawn values read back instead of a
    transient. ngspice draws every AGAUSS while it parses, and the probe sources draw nothing, so the
    values are those that the reference run of the same seed simulated."""
    subject = characterise.own_subjects([run.cell])[0]
    params, includes = kit.corner_section(condition.process)
    statistics = kit.reference_lines(condition.process, run.variation, run.seed + sample)
    inputs = [f"vin_{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in subject.inputs]
    steps, measures = [], []
    for index, variable in enumerate(variables):
        # a switch variable is a .func of the drawn .param, which a source can't call
        drawn = f"{kit.DRAW}_{variable.name}" if variable.origin == "switch" else variable.name
        inputs.append(f"vprobe_{index} probe_{index} 0 dc {{{drawn}}}")
        measures.append(_probe_name(index))
        steps += [f"let {measures[-1]} = @vprobe_{index}[dc]", f"print {measures[-1]}"]
    if run.variation != "process":
        for index, device in enumerate(cells.CELLS[run.cell].devices, start=len(variables)):
            measures.append(_probe_name(index))
            steps += [f"let {measures[-1]} = @m.xdut.{device.name.lower()}.m{device.model}[delvto]",
                      f"print {measures[-1]}"]
    values = characterise.cell_values(subject, condition)
    values.update(models="\n".join(list(params) + [f".include {path}" for path in includes]),
                  statistics="\n".join(statistics), control="", netlist=subject.netlist.strip(),
                  what=f"draws of sample {sample}", inputs="\n".join(inputs), steps="\n".join(steps))
    name = f"{subject.name}/{condition.name}/{run.name}/{sample}/draws"
    return spice.Deck(name, spice.render(spice.template("sample.sp"), values, name), tuple(includes), tuple(measures))


def _process_score(variable: kit.ProcessVariable, value: float) -> float:
    if not math.isfinite(value):
        raise ReplayError(f"{variable.name}: ngspice drew {value}")
    if variable.distribution == "lognormal":
        if value / variable.nominal <= 0:
            raise ReplayError(f"{variable.name}: a log-normal draw of {value} against the nominal {variable.nominal}")
        return math.log(value / variable.nominal) / variable.std
    if variable.percent:
        return (value / variable.nominal - 1) * 100 / variable.std
    return (value - variable.nominal) / variable.std


def _device_score(device: cells.Device, delvto: float, process_values: dict, process: str) -> float:
    # delvto is linear in mm_z, and the process variables of the sample move its offset
    low = kit.threshold_shift(device.model, device.w, device.l, device.fingers, {kit.SCORE: 0, **process_values},
                              process)
    high = kit.threshold_shift(device.model, device.w, device.l, device.fingers, {kit.SCORE: 1, **process_values},
                               process)
    return (delvto - low) / (high - low)


def drawn_scores(run: mc.Run, condition: Condition) -> tuple[list, np.ndarray]:
    """The process variables and the normal score of every column that the reference drew, one row a sample,
    in the column order of the samplers' decks."""
    variables = kit.process_variables(condition.process) if run.variation != "mismatch" else []
    devices = cells.CELLS[run.cell].devices
    decks = [probe_deck(run, condition, sample, variables) for sample in range(run.n)]
    rows = []
    for deck, found in zip(decks, spice.measure(decks)):
        values = [found[_probe_name(index)] for index in range(len(deck.measures))]
        process_values = {variable.name: value for variable, value in zip(variables, values)}
        row = [_process_score(variable, value) for variable, value in zip(variables, values)]
        if run.variation != "process":
            row += [_device_score(device, value, process_values, condition.process)
                    for device, value in zip(devices, values[len(variables):])]
        rows.append(row)
    scores = np.array(rows)
    if scores.shape != (run.n, mc.score_width(run.cell, run.variation, condition.process)):
        raise ReplayError(f"{run.name}: read back scores of shape {scores.shape}")
    if not np.all(np.isfinite(scores)):
        raise ReplayError(f"{run.name}: a read back score is not finite")
    return variables, scores


# REPLAY THROUGH THE SAMPLERS' DECKS

@dataclass(frozen=True)
class Replay:
    run: mc.Run
    columns: tuple              # names of the score columns
    scores: np.ndarray          # the reference's own draws, n x columns
    reference: dict             # (arc, edge) -> delays of the reference run
    replayed: dict              # (arc, edge) -> delays of the same scores through the samplers' decks

    def worst(self) -> tuple[float, tuple, int]:
        """Largest miss ratio against the agreement bound, with its arc and sample."""
        found = (-1.0, None, -1)
        for key in sorted(self.reference):
            first, second = self.reference[key], self.replayed[key]
            ratio = np.abs(second - first) / np.maximum(AGREE_PCT / 100 * np.abs(first), AGREE_S)
            index = int(np.argmax(ratio))
            if ratio[index] > found[0]:
                found = (float(ratio[index]), key, index)
        return found

    @property
    def agrees(self) -> bool:
        return self.worst()[0] <= 1

    def lean(self) -> list[tuple[str, float, float]]:
        """(column, mean score, mean in standard errors) of the block, largest lean first."""
        means = self.scores.mean(axis=0)
        found = [(name, float(mean), float(mean * math.sqrt(self.run.n))) for name, mean in zip(self.columns, means)]
        return sorted(found, key=lambda item: -abs(item[2]))


def replay(run: mc.Run, folder: Path, root=".") -> Replay:
    """Runs the reference, reads back what ngspice drew, and feeds those scores through the samplers' decks."""
    if run.sampler != mc.REFERENCE:
        raise ReplayError(f"{run.name} is not a reference run")
    condition = Condition("tt", 25, characterise.supplies()[run.supply])
    reference_path = mc.reference_run(run.cell, run.supply, run.variation, folder, run.n, run.seed, root)
    _, reference = mc.read_results(reference_path)
    variables, scores = drawn_scores(run, condition)
    devices = mc.devices_of(run.cell)
    columns = tuple([variable.name for variable in variables] + (devices if run.variation != "process" else []))
    draw = sampling.Draw(scores=scores, sampler=mc.REPLAY, n=run.n, d=scores.shape[1], seed=run.seed)
    replayed_run = mc.Run(run.cell, run.supply, run.variation, mc.REPLAY, run.n, run.seed)
    rows = mc._measure(replayed_run, condition, mc.sampled_decks(replayed_run, condition, variables, draw, devices),
                       root)
    _, replayed = mc.read_results(mc.write_results(replayed_run, rows, folder))
    if set(replayed) != set(reference):
        raise ReplayError(f"{run.name}: the replay holds other arcs than the reference")
    return Replay(run, columns, scores, reference, replayed)


# REPORT

def report(found: Replay, blocks: dict, command_line: str, commit: str) -> str:
    ratio, key, sample = found.worst()
    run = found.run
    first, second = found.reference[key][sample], found.replayed[key][sample]
    lines = [f"<!-- {command_line} wrote this report ({commit}, ngspice-{spice.ngspice_version()}) -->",
             "# Replay of a Monte Carlo reference", "",
             f"The reference `{run.name}` draws every variable with the kit's own AGAUSS, seeds {run.seed} to "
             f"{run.seed + run.n - 1}. Its draws were read back from ngspice (each process variable through a "
             "DC source, each transistor's threshold shift as its `delvto`), turned into normal scores, and run "
             f"through the samplers' own decks. Every one of the {sum(len(v) for v in found.reference.values())} "
             f"delays must agree within {AGREE_PCT:g} % or {AGREE_S * 1e12:g} ps.", "",
             f"- Largest difference: `{key[0]}` {key[1]}, sample {sample}, {first * 1e12:.6g} ps against "
             f"{second * 1e12:.6g} ps ({ratio:.3g} of the bound). The replay "
             + ("agrees." if found.agrees else "does not agree."), "",
             "## Lean of the seed block", "",
             f"The mean score of each column over the {run.n} samples, and that mean in standard errors "
             f"(mean times √{run.n}). A column beyond {LEAN_SE:g} standard errors is marked.", "",
             "| Column | Mean score | Standard errors |", "|---|---|---|"]
    for name, mean, errors in found.lean():
        lines.append(f"| `{name}` | {mean:+.3f} | {errors:+.2f}" + (" lean" if abs(errors) > LEAN_SE else "") + " |")
    if blocks:
        seeds = list(blocks)
        lines += ["", "## Sigma of each seed block", "",
                  f"Plain references of {run.n} samples in the {run.variation} mode on other seed blocks, each "
                  "with its own bootstrap standard error of sigma.", "",
                  "| Arc | Edge | " + " | ".join(f"seeds {seed} (ps)" for seed in seeds) + " | mean of the others (ps) |",
                  "|---|---|" + "---|" * (len(seeds) + 1)]
        for arc, edge in sorted(found.reference):
            sigmas = [sampling.sigma(blocks[seed][(arc, edge)]) for seed in seeds]
            errors = [100 * mc.bootstrap_se(blocks[seed][(arc, edge)]) / sigma for seed, sigma in zip(seeds, sigmas)]
            others = [sigma for seed, sigma in zip(seeds, sigmas) if seed != run.seed]
            lines.append(f"| `{arc}` | {edge} | " + " | ".join(f"{sigma * 1e12:.4g} ({error:.1f} %)"
                                                               for sigma, error in zip(sigmas, errors))
                         + f" | {np.mean(others) * 1e12:.4g} |")
    return "\n".join(lines) + "\n"


def command(args) -> int:
    folder = Path(args.out)
    run = mc.Run(args.cell, args.supply, args.variation, mc.REFERENCE, args.n, args.seed)
    found = replay(run, folder)
    blocks = {}
    for seed in sorted(set(args.blocks) | ({run.seed} if args.blocks else set())):
        path = mc.reference_run(run.cell, run.supply, run.variation, folder, run.n, seed)
        blocks[seed] = mc.read_results(path)[1]
    command_line = " ".join([COMMAND] + sys.argv[2:]) if sys.argv[1:2] == ["replay"] else COMMAND
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(found, blocks, command_line, provenance.commit_label()))
    ratio, key, sample = found.worst()
    print(f"{COMMAND}: wrote {path}; largest difference {ratio:.3g} of the bound ({key[0]} {key[1]}, sample {sample})")
    if not found.agrees:
        print(f"{COMMAND}: the replay of {run.name} does not agree with the reference", file=sys.stderr)
        return 1
    return 0
