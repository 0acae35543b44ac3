import csv
import fnmatch
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from . import mc, provenance

COMMAND = "etlow boot"
RESAMPLES = 2000
SEED = 7
CONFIDENCE = 0.95
LEAST_SAMPLES = 20
SECOND_LOOK_SAMPLES = 1000    # a plain run this large gets its sampled quantile beside the reference
TAIL = 0.99865                  # the 3-sigma point of a Gaussian
Z = float(stats.norm.ppf(TAIL))
GAUSSIAN_SIGMAS = 3.0
MATCH_PCT = 1.0
MATCH_PS = 0.5
MATCH_SKEW = 0.02


class BootError(mc.MonteCarloError):
    # Derived from MonteCarloError so that the command line reports it with the other Monte Carlo faults
    pass


# STATISTICS

def _sigma(values, axis=-1):
    return np.std(values, ddof=1, axis=axis)


def _skewness(values, axis=-1):
    return stats.skew(values, axis=axis, bias=False)


def _kurtosis(values, axis=-1):
    return stats.kurtosis(values, axis=axis, fisher=True, bias=False)


def cornish_fisher(mean, sigma, skewness, kurtosis, z=Z):
    """Third-order Cornish-Fisher quantile from the mean, sigma, skewness and excess kurtosis."""
    w = (z + (z ** 2 - 1) * skewness / 6 + (z ** 3 - 3 * z) * kurtosis / 24
         - (2 * z ** 3 - 5 * z) * skewness ** 2 / 36)
    return mean + w * sigma


def _quantile(values, axis=-1):
    return cornish_fisher(np.mean(values, axis=axis), _sigma(values, axis), _skewness(values, axis),
                          _kurtosis(values, axis))


def checked(values, label: str = "values") -> np.ndarray:
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BootError(f"{label}: delays must be numbers") from None
    if data.ndim != 1:
        raise BootError(f"{label}: delays must be a flat sequence, got shape {data.shape}")
    if data.size < LEAST_SAMPLES:
        raise BootError(f"{label}: {data.size} samples, and the bootstrap needs at least {LEAST_SAMPLES}")
    bad = np.flatnonzero(~np.isfinite(data))
    if bad.size:
        raise BootError(f"{label}: sample {bad[0]} is {data[bad[0]]}, not a finite delay")
    if np.ptp(data) == 0:
        raise BootError(f"{label}: all {data.size} delays are equal, so sigma and skewness have no interval")
    return data


def interval(data: np.ndarray, statistic, label: str = "values") -> tuple[float, float]:
    """95 % BCa interval of a statistic, always from the same seed."""
    found = stats.bootstrap((data,), statistic, n_resamples=RESAMPLES, confidence_level=CONFIDENCE, method="BCa",
                            vectorized=True, rng=np.random.default_rng(SEED))
    low, high = (float(end) for end in found.confidence_interval)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise BootError(f"{label}: the BCa interval of {statistic.__name__.strip('_')} is [{low}, {high}]")
    return low, high


def flag_of(skewness_low: float, skewness_high: float, quantile_low: float, quantile_high: float,
            gaussian: float) -> tuple[str, ...]:
    reasons = []
    if skewness_low > 0 or skewness_high < 0:
        reasons.append("skew")
    if not quantile_low <= gaussian <= quantile_high:
        reasons.append("quantile")
    return tuple(reasons)


# ARCS

@dataclass(frozen=True)
class Tail:
    run: mc.Run
    arc: str
    edge: str
    n: int
    mean: float
    sigma: float
    sigma_low: float
    sigma_high: float
    skewness: float
    skewness_low: float
    skewness_high: float
    kurtosis: float
    quantile: float             # Cornish-Fisher, s
    quantile_low: float
    quantile_high: float

    @property
    def gaussian(self) -> float:
        return self.mean + GAUSSIAN_SIGMAS * self.sigma

    @property
    def gap(self) -> float:
        """Cornish-Fisher less Gaussian quantile, positive where the Gaussian falls short of the tail."""
        return self.quantile - self.gaussian

    @property
    def gap_pct(self) -> float:
        return 100 * self.gap / self.sigma

    @property
    def flag(self) -> tuple[str, ...]:
        return flag_of(self.skewness_low, self.skewness_high, self.quantile_low, self.quantile_high, self.gaussian)

    @property
    def label(self) -> str:
        return f"{self.run.name} {self.arc} {self.edge}"


def tail(values, run: mc.Run, arc: str, edge: str) -> Tail:
    label = f"{run.name} {arc} {edge}"
    data = checked(values, label)
    figures = []
    for statistic in (_sigma, _skewness, _quantile):
        figures += [float(statistic(data)), *interval(data, statistic, label)]
    return Tail(run, arc, edge, data.size, float(np.mean(data)), *figures[:6], float(_kurtosis(data)), *figures[6:])


# SAMPLED QUANTILE

def samples_needed(p: float = TAIL, confidence: float = CONFIDENCE) -> int:
    """Least n for which both order statistics of the interval exist."""
    half = (1 - confidence) / 2
    lower = math.floor(math.log(half) / math.log(1 - p)) + 1
    upper = math.ceil(math.log(half) / math.log(p))
    return max(lower, upper)


def order_ranks(n: int, p: float, confidence: float) -> tuple[int, int]:
    """Ranks (from 1) of the order statistics that bracket the p quantile with the given confidence."""
    half = (1 - confidence) / 2
    return int(stats.binom.ppf(half, n, p)), int(stats.binom.ppf(1 - half, n, p)) + 1


def sampled_quantile(values, p: float = TAIL, confidence: float = CONFIDENCE) -> tuple[float, float, float]:
    """The sampled p quantile and its order-statistic interval. Below samples_needed one end lies beyond
    the sample and is given as infinite, so a 1000-sample run still bounds the 3-sigma quantile from below."""
    if not 0 < p < 1 or not 0 < confidence < 1:
        raise BootError(f"p and confidence must lie between 0 and 1, got {p} and {confidence}")
    try:
        data = np.sort(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise BootError("delays must be numbers") from None
    if data.ndim != 1 or not np.all(np.isfinite(data)):
        raise BootError("delays must be a flat sequence of finite numbers")
    if data.size < LEAST_SAMPLES:
        raise BootError(f"{data.size} samples are fewer than {LEAST_SAMPLES}")
    low, high = order_ranks(data.size, p, confidence)
    lower = float(data[low - 1]) if low >= 1 else -math.inf
    upper = float(data[high - 1]) if high <= data.size else math.inf
    return float(np.quantile(data, p)), lower, upper


@dataclass(frozen=True)
class SecondLook:
    run: mc.Run
    arc: str
    edge: str
    estimate: float
    low: float
    high: float
    beside: Tail                # the reference's figures of the same arc and edge, or the run's own


def second_looks(runs: list[tuple[Path, mc.Run, dict]], tails: list[Tail]) -> list[SecondLook]:
    """A sampled quantile for every arc of every run with enough samples for its interval."""
    own = {(t.run, t.arc, t.edge): t for t in tails}
    references = {(t.run.cell, t.run.supply, t.run.variation, t.arc, t.edge): t for t in tails
                  if t.run.sampler == mc.REFERENCE}
    looks = []
    for _, run, delays in runs:
        if run.n < SECOND_LOOK_SAMPLES:
            continue
        for (arc, edge), values in sorted(delays.items()):
            beside = references.get((run.cell, run.supply, run.variation, arc, edge), own[(run, arc, edge)])
            looks.append(SecondLook(run, arc, edge, *sampled_quantile(values), beside))
    return looks


# INPUTS

def result_paths(inputs: list[str], pattern: str) -> list[Path]:
    found = {}
    for name in inputs:
        path = Path(name)
        if path.is_dir():
            matches = [item for item in sorted(path.glob("*.csv"))
                       if fnmatch.fnmatchcase(item.stem, pattern) or fnmatch.fnmatchcase(item.name, pattern)]
            if not matches:
                raise BootError(f"{path} holds no result file matching {pattern!r}; run etlow mc first")
        elif path.is_file():
            matches = [path]
        else:
            raise BootError(f"{path} is missing")
        for item in matches:
            found.setdefault(item.resolve(), item)
    return list(found.values())


def read(paths: list[Path]) -> tuple[list[Tail], list[tuple[Path, mc.Run, dict]]]:
    tails, runs, seen = [], [], {}
    for path in paths:
        run, delays = mc.read_results(path)
        if run in seen:
            # Two copies of one run (build/mc and a scratch folder, say) would share rows of the summary.
            raise BootError(f"{path} and {seen[run]} hold the same run {run.name}")
        seen[run] = path
        runs.append((path, run, delays))
        tails += [tail(delays[key], run, *key) for key in sorted(delays)]
    return tails, runs


# SUMMARY

KEY_FIELDS = ["cell", "supply", "variation", "sampler", "n", "seed", "arc", "edge"]
PS_FIELDS = ["mean_ps", "sigma_ps", "sigma_low_ps", "sigma_high_ps", "quantile_ps", "quantile_low_ps",
             "quantile_high_ps", "gaussian_ps", "gap_ps"]
SKEW_FIELDS = ["skewness", "skewness_low", "skewness_high"]
SUMMARY_FIELDS = KEY_FIELDS + PS_FIELDS + SKEW_FIELDS + ["flag"]


def flag_text(reasons: tuple[str, ...]) -> str:
    return "+".join(reasons) or "none"


FLAG_TEXTS = {flag_text(()), "skew", "quantile", "skew+quantile"}


def summary_rows(tails: list[Tail]) -> list[dict]:
    rows = []
    for t in tails:
        row = {"cell": t.run.cell, "supply": t.run.supply, "variation": t.run.variation, "sampler": t.run.sampler,
               "n": str(t.n), "seed": str(t.run.seed), "arc": t.arc, "edge": t.edge}
        seconds = (t.mean, t.sigma, t.sigma_low, t.sigma_high, t.quantile, t.quantile_low, t.quantile_high,
                   t.gaussian, t.gap)
        row.update({name: f"{value * 1e12:.6g}" for name, value in zip(PS_FIELDS, seconds)})
        row.update({name: f"{value:.6g}" for name, value in
                    zip(SKEW_FIELDS, (t.skewness, t.skewness_low, t.skewness_high))})
        row["flag"] = flag_text(t.flag)
        rows.append(row)
    return rows


def write_summary(path: Path, tails: list[Tail]) -> Path:
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, SUMMARY_FIELDS)
        writer.writeheader()
        writer.writerows(summary_rows(tails))
    return path


def read_summary(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise BootError(f"{path} is missing")
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        rows = list(reader)
        fields = reader.fieldnames
    if fields != SUMMARY_FIELDS or not rows:
        raise BootError(f"{path} holds no row or not the fields {', '.join(SUMMARY_FIELDS)}")
    found = {}
    for row in rows:
        if None in row or None in row.values():
            raise BootError(f"{path}: garbled row {row}")
        try:
            figures = [float(row[name]) for name in PS_FIELDS + SKEW_FIELDS]
        except ValueError:
            raise BootError(f"{path}: garbled row {row}") from None
        if not all(math.isfinite(value) for value in figures) or row["flag"] not in FLAG_TEXTS:
            raise BootError(f"{path}: garbled row {row}")
        key = tuple(row[name] for name in KEY_FIELDS)
        if key in found:
            raise BootError(f"{path}: {' '.join(key)} appears twice")
        found[key] = row
    return found


def compare_summaries(committed: Path, built: Path) -> list[str]:
    """Every row of a rerun against the committed summary, which may hold more runs: the same flags, times
    within 1 % or 0.5 ps and skewness within 0.02. Every committed arc of a run that the rerun covers must
    come again."""
    old, new = read_summary(committed), read_summary(built)
    misses = [f"{' '.join(key)}: not in {committed}" for key in new if key not in old]
    covered = {key[:6] for key in new}
    misses += [f"{' '.join(key)}: in {committed}, missing from the rerun" for key in old
               if key[:6] in covered and key not in new]
    for key in (key for key in new if key in old):
        label, row, before = " ".join(key), new[key], old[key]
        for name in PS_FIELDS + SKEW_FIELDS:
            first, second = float(row[name]), float(before[name])
            bound = MATCH_SKEW if name in SKEW_FIELDS else max(MATCH_PCT / 100 * abs(second), MATCH_PS)
            if abs(first - second) > bound:
                misses.append(f"{label}: {name} {row[name]}, committed {before[name]}")
        if row["flag"] != before["flag"]:
            misses.append(f"{label}: flag {row['flag']}, committed {before['flag']}")
    return misses


# REPORT

def _ps(seconds: float) -> str:
    """Four significant figures in ps, never in exponent form."""
    value = float(f"{seconds * 1e12:.4g}")
    if value == 0:
        return "0"
    return f"{value:.{max(0, 3 - math.floor(math.log10(abs(value))))}f}"


def _span(low: float, high: float, scale=_ps) -> str:
    lower = "below the smallest sample" if low == -math.inf else scale(low)
    upper = "above the largest sample" if high == math.inf else scale(high)
    return f"[{lower}, {upper}]"


def _skew(value: float) -> str:
    return f"{value:.3f}"


def _distance(t: Tail) -> str:
    side = "below" if t.gaussian < t.quantile else "above"
    text = (f"the Gaussian quantile {_ps(t.gaussian)} ps lies {_ps(abs(t.gap))} ps ({abs(t.gap_pct):.1f} % of sigma) "
            f"{side} the Cornish-Fisher quantile {_ps(t.quantile)} ps")
    if t.gaussian < t.quantile_low:
        return text + f" and {_ps(t.quantile_low - t.gaussian)} ps below its interval"
    if t.gaussian > t.quantile_high:
        return text + f" and {_ps(t.gaussian - t.quantile_high)} ps above its interval"
    return text + " but inside its interval"


def report(results: list[Tail], runs_read: list[Path], command_line: str, commit: str,
           looks: list[SecondLook] | None = None) -> str:
    lines = [f"<!-- {command_line} wrote this report ({commit}) -->",
             "# Tails of the Monte Carlo delays", "",
             "We bootstrap the delays of every arc and output edge of each result file of `etlow mc`, with "
             f"{RESAMPLES} resamples drawn from seed {SEED}, and give {100 * CONFIDENCE:g} % BCa intervals on "
             "sigma (ddof 1), on the skewness and on the 3-sigma quantile. The quantile is the third-order "
             f"Cornish-Fisher expansion at p = {TAIL} (z = {Z:.5f}) from the unbiased skewness and excess "
             "kurtosis. The Gaussian quantile is mean + 3 sigma, and the gap is the Cornish-Fisher quantile less "
             "the Gaussian one, so a positive gap means the Gaussian figure falls short of the tail.", "",
             "An arc is flagged for skew when the skewness interval excludes zero, and for its quantile when the "
             "Gaussian quantile lies outside the Cornish-Fisher interval. A flagged arc needs more than a sigma "
             "to describe its tail. Times are in ps.", "",
             "Result files read:", ""]
    lines += [f"- `{path}`" for path in runs_read] + [""]

    groups = {}
    for t in results:
        groups.setdefault((t.run.supply, t.run.variation), []).append(t)
    for (supply, variation), found in groups.items():
        lines += [f"## `{supply}`, {variation}", "",
                  "| Cell | Sampler | Arc | Edge | n | Sigma | Skewness | Cornish-Fisher | Gaussian | Gap "
                  "| Gap (% sigma) | Flag |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for t in found:
            lines.append(f"| {t.run.cell} | {t.run.sampler} | `{t.arc}` | {t.edge} | {t.n} | {_ps(t.sigma)} "
                         f"{_span(t.sigma_low, t.sigma_high)} | {_skew(t.skewness)} "
                         f"{_span(t.skewness_low, t.skewness_high, _skew)} | {_ps(t.quantile)} "
                         f"{_span(t.quantile_low, t.quantile_high)} | {_ps(t.gaussian)} | {_ps(t.gap)} | "
                         f"{t.gap_pct:+.1f} | {', '.join(t.flag) or '-'} |")
        flagged = [t for t in found if t.flag]
        lines += ["", f"Flagged: {len(flagged)} of {len(found)}.", ""]

    flagged = [t for t in results if t.flag]
    if flagged:
        lines += ["## Flagged arcs", ""]
        lines += [f"- `{t.arc}` {t.edge} of `{t.run.name}` ({', '.join(t.flag)}): {_distance(t)}." for t in flagged]
        lines.append("")

    if looks:
        lines += ["## Second looks", "",
                  f"Where a run holds {SECOND_LOOK_SAMPLES} samples or more, its sampled {TAIL} quantile and its "
                  f"{100 * CONFIDENCE:g} % order-statistic interval are set beside the Gaussian "
                  "and Cornish-Fisher quantiles of the reference of the same cell, supply and variation. Without a "
                  f"reference the run's own figures are given. Below {samples_needed()} samples the interval is "
                  "open above, because the quantile may lie beyond the largest sample.", "",
                  "| Arc | Edge | Run | n | Sampled quantile | Gaussian | Cornish-Fisher | From |",
                  "|---|---|---|---|---|---|---|---|"]
        for look in looks:
            lines.append(f"| `{look.arc}` | {look.edge} | `{look.run.name}` | {look.run.n} | {_ps(look.estimate)} "
                         f"{_span(look.low, look.high)} | {_ps(look.beside.gaussian)} | {_ps(look.beside.quantile)} "
                         f"{_span(look.beside.quantile_low, look.beside.quantile_high)} | `{look.beside.run.name}` |")
        lines.append("")
    return "\n".join(lines)


# COMMAND

def command(args) -> int:
    paths = result_paths(args.input, args.runs)
    tails, runs = read(paths)
    looks = second_looks(runs, tails)

    command_line = " ".join([COMMAND] + sys.argv[2:]) if sys.argv[1:2] == ["boot"] else COMMAND
    report_path = Path(args.report)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(tails, paths, command_line, provenance.commit_label(), looks))
    summary = write_summary(report_path.with_suffix(".csv"), tails)

    for t in tails:
        if t.flag:
            print(f"flagged: {t.label} ({', '.join(t.flag)}): Gaussian quantile {_ps(t.gaussian)} ps, "
                  f"Cornish-Fisher {_ps(t.quantile)} ps {_span(t.quantile_low, t.quantile_high)}, skewness "
                  f"{_skew(t.skewness)} {_span(t.skewness_low, t.skewness_high, _skew)}")

    failures = []
    if args.compare:
        try:
            failures = compare_summaries(Path(args.compare), summary)
        except BootError as error:
            failures = [str(error)]
    for line in failures:
        print(f"{COMMAND}: {line}", file=sys.stderr)
    print(f"{COMMAND}: wrote {report_path} and {summary}")
    return 1 if failures else 0
