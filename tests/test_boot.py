import argparse
import math
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest
from scipy import stats

from etlow import boot, mc, pending

ARC = "etlow_inv_1/A"
REFERENCE = mc.Run("etlow_inv_1", "near", "mismatch", "reference", 200, 1000)


def gaussian(n=200, seed=5, sigma=10e-12):
    return np.random.default_rng(seed).normal(400e-12, sigma, n)


def log_normal(n=200, seed=3):
    return 400e-12 * np.random.default_rng(seed).lognormal(0.0, 0.3, n)


def write(folder, run, rise, fall):
    rows = []
    for sample in range(run.n):
        rows += [{"sample": sample, "arc": ARC, "edge": "rise", "delay": repr(float(rise[sample])), "slew": "1e-10"},
                 {"sample": sample, "arc": ARC, "edge": "fall", "delay": repr(float(fall[sample])), "slew": "1e-10"}]
    return mc.write_results(run, rows, folder)


# TAIL FLAG

def test_log_normal_sample_is_flagged_for_skew():
    found = boot.tail(log_normal(), REFERENCE, ARC, "rise")
    assert "skew" in found.flag
    assert found.skewness_low > 0
    assert found.gap > 0


def test_gaussian_sigma_interval_against_chi_square():
    values = gaussian()
    found = boot.tail(values, REFERENCE, ARC, "rise")
    n, s = values.size, np.std(values, ddof=1)
    low = math.sqrt((n - 1) * s ** 2 / stats.chi2.ppf(0.975, n - 1))
    high = math.sqrt((n - 1) * s ** 2 / stats.chi2.ppf(0.025, n - 1))
    assert found.sigma_low <= (low + high) / 2 <= found.sigma_high
    assert found.sigma_high - found.sigma_low == pytest.approx(high - low, rel=0.2, abs=0)


def _mean(values, axis=-1):
    return np.mean(values, axis=axis)


def test_interval_of_a_gaussian_mean_is_ninety_five_percent():
    values = gaussian(1000, seed=2)
    low, high = boot.interval(values, _mean)
    half = stats.t.ppf(0.975, values.size - 1) * np.std(values, ddof=1) / math.sqrt(values.size)
    assert high - low == pytest.approx(2 * half, rel=0.05, abs=0)


def test_gaussian_sample_is_not_flagged_for_skew():
    # a miss stays a test case and must stand on the pending list under this key; a pass must not
    found = boot.tail(gaussian(), REFERENCE, ARC, "rise")
    interval = f"[{found.skewness_low:.3f}, {found.skewness_high:.3f}]"
    key = "test:boot:gaussian_skew_flag/seed5"
    rows = {row.key for row in pending.read(Path(__file__).resolve().parents[1] / "signoff" / "pending")[0]}
    if "skew" in found.flag:
        assert key in rows, f"skewness {found.skewness:.3f} {interval}, and {key} is not on signoff/pending"
    else:
        assert key not in rows, f"{key} passes now and must leave signoff/pending"


@pytest.mark.parametrize("skewness, gaussian_ps, reasons", [
    ((0.1, 0.6), 510.0, ("skew",)),                 # skew alone, both signs
    ((-0.6, -0.1), 510.0, ("skew",)),
    ((0.0, 0.6), 510.0, ()),                        # zero on the end of the interval is held
    ((-0.6, 0.0), 510.0, ()),
    ((-0.2, 0.4), 499.99, ("quantile",)),           # quantile alone, just past either end
    ((-0.2, 0.4), 520.01, ("quantile",)),
    ((-0.2, 0.4), 500.01, ()),                      # just inside either end
    ((-0.2, 0.4), 519.99, ()),
    ((0.1, 0.6), 499.99, ("skew", "quantile")),
])
def test_flag_reasons(skewness, gaussian_ps, reasons):
    assert boot.flag_of(*skewness, 500e-12, 520e-12, gaussian_ps * 1e-12) == reasons


@pytest.mark.parametrize("gaussian_s", [500e-12, 520e-12])
def test_quantile_on_either_end_of_its_interval_is_held(gaussian_s):
    assert boot.flag_of(-0.2, 0.4, 500e-12, 520e-12, gaussian_s) == ()


# CORNISH-FISHER

def test_cornish_fisher_by_hand():
    values = [3, 1, 4, 1, 5, 9, 2, 6, 5, 3, 5, 8, 9, 7, 9, 3, 2, 3, 8, 4]
    n = len(values)
    mean = sum(values) / n
    moments = [sum((value - mean) ** power for value in values) / n for power in (2, 3, 4)]
    sigma = math.sqrt(moments[0] * n / (n - 1))
    skewness = moments[1] / moments[0] ** 1.5 * math.sqrt(n * (n - 1)) / (n - 2)
    kurtosis = (n - 1) / ((n - 2) * (n - 3)) * ((n + 1) * (moments[2] / moments[0] ** 2 - 3) + 6)
    z = NormalDist().inv_cdf(0.99865)
    w = z + (z ** 2 - 1) * skewness / 6 + (z ** 3 - 3 * z) * kurtosis / 24 - (2 * z ** 3 - 5 * z) * skewness ** 2 / 36

    found = boot.tail(values, REFERENCE, ARC, "rise")
    assert found.sigma == pytest.approx(sigma, rel=1e-12, abs=0)
    assert found.skewness == pytest.approx(skewness, rel=1e-12, abs=0)
    assert found.kurtosis == pytest.approx(kurtosis, rel=1e-12, abs=0)
    assert found.quantile == pytest.approx(mean + w * sigma, rel=1e-12, abs=0)
    assert found.gaussian == pytest.approx(mean + 3 * sigma, rel=1e-12, abs=0)
    assert found.quantile_low < found.quantile < found.quantile_high


def test_cornish_fisher_without_skew_or_kurtosis_is_gaussian():
    assert boot.cornish_fisher(400e-12, 10e-12, 0.0, 0.0) == 400e-12 + boot.Z * 10e-12
    assert boot.Z == pytest.approx(3.0, abs=1e-4)


# REFUSALS

def test_twenty_samples_at_least():
    with pytest.raises(boot.BootError, match="19 samples, and the bootstrap needs at least 20"):
        boot.tail(gaussian(19), REFERENCE, ARC, "rise")
    assert boot.tail(gaussian(20), REFERENCE, ARC, "rise").n == 20


def test_short_result_file_is_refused(tmp_path):
    run = mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 19, 1)
    path = write(tmp_path, run, gaussian(19), gaussian(19, seed=6))
    with pytest.raises(boot.BootError, match="19 samples"):
        boot.read([path])


def test_garbled_delays_are_refused():
    with pytest.raises(boot.BootError, match="must be numbers"):
        boot.tail(["abc"] * 20, REFERENCE, ARC, "rise")
    with pytest.raises(boot.BootError, match="flat sequence"):
        boot.tail(gaussian(40).reshape(2, 20), REFERENCE, ARC, "rise")
    with pytest.raises(boot.BootError, match="must be numbers"):
        boot.sampled_quantile(["abc"] * 20)
    with pytest.raises(boot.BootError, match="flat sequence"):
        boot.sampled_quantile(gaussian(40).reshape(2, 20))
    values = gaussian(20)
    values[3] = np.inf
    with pytest.raises(boot.BootError, match="finite"):
        boot.sampled_quantile(values)
    for p, confidence in ((0.0, 0.95), (1.0, 0.95), (boot.TAIL, 0.0), (boot.TAIL, 1.0)):
        with pytest.raises(boot.BootError, match="between 0 and 1"):
            boot.sampled_quantile(gaussian(), p, confidence)


def test_non_finite_and_equal_delays_are_refused():
    values = gaussian()
    values[17] = np.nan
    with pytest.raises(boot.BootError, match="sample 17 is nan, not a finite delay"):
        boot.tail(values, REFERENCE, ARC, "rise")
    with pytest.raises(boot.BootError, match="all 20 delays are equal"):
        boot.tail(np.full(20, 4e-10), REFERENCE, ARC, "rise")


def test_missing_inputs_are_refused(tmp_path):
    with pytest.raises(boot.BootError, match="missing"):
        boot.result_paths([str(tmp_path / "etlow_inv_1_near_mismatch_reference_n200_s1000.csv")], "*_reference_n*")
    with pytest.raises(boot.BootError, match="missing"):
        boot.result_paths([str(tmp_path / "absent")], "*_reference_n*")
    write(tmp_path, mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 50, 1), gaussian(50), gaussian(50, seed=6))
    with pytest.raises(boot.BootError, match="no result file matching"):
        boot.result_paths([str(tmp_path)], "*_reference_n*")


def test_one_run_read_twice_is_refused(tmp_path):
    first = write(tmp_path / "one", REFERENCE, gaussian(), gaussian(seed=6))
    second = write(tmp_path / "two", REFERENCE, gaussian(), gaussian(seed=6))
    assert boot.result_paths([str(first), str(tmp_path / "one")], "*") == [first]
    with pytest.raises(boot.BootError, match="same run"):
        boot.read([first, second])


# SAMPLED QUANTILE

def test_sampled_quantile_of_a_standard_normal():
    estimate, low, high = boot.sampled_quantile(np.random.default_rng(2).standard_normal(20000))
    assert low <= 3.0 <= high
    assert low <= estimate <= high


def test_order_ranks_of_a_median():
    assert boot.order_ranks(100, 0.5, 0.95) == (40, 61)


def test_order_ranks_off_the_median_mirror():
    assert boot.order_ranks(100, 0.9, 0.95) == (84, 96)
    assert boot.order_ranks(100, 0.1, 0.95) == (101 - 96, 101 - 84)


@pytest.mark.parametrize("p, confidence, needed", [
    (0.5, 0.75, 4), (0.5, 0.95, 6), (0.9, 0.95, 36), (0.1, 0.95, 36), (1 - boot.TAIL, 0.95, 2731), (0.99, 0.9, 299),
])
def test_samples_needed_is_the_least_with_both_ranks(p, confidence, needed):
    assert boot.samples_needed(p, confidence) == needed
    low, high = boot.order_ranks(needed, p, confidence)
    assert 1 <= low and high <= needed
    low, high = boot.order_ranks(needed - 1, p, confidence)
    assert low < 1 or high > needed - 1


def test_sampled_quantile_interval_closes_at_enough_samples():
    needed = boot.samples_needed()
    assert needed == 2731
    values = np.random.default_rng(4).standard_normal(needed)
    estimate, low, high = boot.sampled_quantile(values[:-1])
    assert np.isfinite(low) and high == np.inf and low <= estimate
    estimate, low, high = boot.sampled_quantile(values)
    assert low < estimate < high < np.inf
    estimate, low, high = boot.sampled_quantile(values[:-1], 1 - boot.TAIL)
    assert low == -np.inf and np.isfinite(high)
    estimate, low, high = boot.sampled_quantile(values, 1 - boot.TAIL)
    assert -np.inf < low < estimate < high


def test_sampled_quantile_refuses_fewer_than_twenty():
    values = np.random.default_rng(4).standard_normal(20)
    assert np.isfinite(boot.sampled_quantile(values)[1])
    with pytest.raises(boot.BootError, match="fewer than 20"):
        boot.sampled_quantile(values[:-1])


# SUMMARY

@pytest.fixture(scope="module")
def tails():
    return [boot.tail(gaussian(), REFERENCE, ARC, "rise"), boot.tail(log_normal(), REFERENCE, ARC, "fall")]


def summary(path, tails, change=None):
    rows = boot.summary_rows(tails)
    if change:
        change(rows)
    with open(path, "w", newline="") as out:
        writer = boot.csv.DictWriter(out, boot.SUMMARY_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def setting(name, value):
    def change(rows):
        rows[0][name] = value
    return change


@pytest.mark.parametrize("name, committed, built, misses", [
    ("sigma_ps", "100", "101.01", 1), ("sigma_ps", "100", "100.99", 0),     # 1 %, both sides
    ("sigma_ps", "100", "98.99", 1), ("sigma_ps", "100", "99.01", 0),
    ("quantile_ps", "20", "20.51", 1), ("quantile_ps", "20", "20.49", 0),   # the 0.5 ps floor
    ("gap_ps", "0.2", "-0.31", 1), ("gap_ps", "0.2", "-0.29", 0),
    ("skewness", "0.5", "0.521", 1), ("skewness", "0.5", "0.519", 0),       # 0.02 absolute
    ("skewness_low", "0.1", "0.079", 1), ("skewness_low", "0.1", "0.081", 0),
])
def test_summary_figures_within_bounds(tmp_path, tails, name, committed, built, misses):
    found = boot.compare_summaries(summary(tmp_path / "committed.csv", tails, setting(name, committed)),
                                   summary(tmp_path / "built.csv", tails, setting(name, built)))
    assert len(found) == misses, found
    assert all(name in line for line in found)


def test_summary_flag_and_rows_must_match(tmp_path, tails):
    committed = summary(tmp_path / "committed.csv", tails)
    assert boot.compare_summaries(committed, summary(tmp_path / "same.csv", tails)) == []
    changed = summary(tmp_path / "changed.csv", tails, setting("flag", "skew+quantile"))
    assert boot.compare_summaries(committed, changed) == [
        f"etlow_inv_1 near mismatch reference 200 1000 etlow_inv_1/A rise: flag skew+quantile, committed "
        f"{boot.flag_text(tails[0].flag)}"]
    short = summary(tmp_path / "short.csv", tails, lambda rows: rows.pop())
    assert boot.compare_summaries(committed, short) == [
        f"etlow_inv_1 near mismatch reference 200 1000 etlow_inv_1/A fall: in {committed}, missing from the rerun"]
    assert boot.compare_summaries(short, committed) == [
        f"etlow_inv_1 near mismatch reference 200 1000 etlow_inv_1/A fall: not in {short}"]


def test_summary_may_hold_runs_that_the_rerun_leaves_out(tmp_path, tails):
    def another_seed(rows):
        rows += [dict(row, seed="2000") for row in rows]
    committed = summary(tmp_path / "committed.csv", tails, another_seed)
    assert boot.compare_summaries(committed, summary(tmp_path / "built.csv", tails)) == []


def test_garbled_or_missing_summary_fails(tmp_path, tails):
    committed = summary(tmp_path / "committed.csv", tails)
    for change in (setting("sigma_ps", "abc"), setting("skewness", "nan"), setting("flag", "maybe")):
        built = summary(tmp_path / "built.csv", tails, change)
        with pytest.raises(boot.BootError, match="garbled"):
            boot.compare_summaries(committed, built)
    header, first = committed.read_text().splitlines()[:2]
    built.write_text(f"{header}\n{first[:40]}\n")
    with pytest.raises(boot.BootError, match="garbled"):
        boot.compare_summaries(committed, built)
    built.write_text(",".join(boot.SUMMARY_FIELDS) + "\n")
    with pytest.raises(boot.BootError, match="no row"):
        boot.compare_summaries(committed, built)
    with pytest.raises(boot.BootError, match="missing"):
        boot.compare_summaries(tmp_path / "absent.csv", committed)


# REPORT AND COMMAND

@pytest.mark.parametrize("seconds, text", [
    (12345.6e-12, "12350"), (9.9996e-12, "10.00"), (486.04e-12, "486.0"), (0.012345e-12, "0.01235"),
    (-21.4638e-12, "-21.46"), (0.0, "0"),
])
def test_times_in_four_figures(seconds, text):
    assert boot._ps(seconds) == text


def test_command_writes_report_and_summary(tmp_path, capsys):
    folder = tmp_path / "mc"
    write(folder, REFERENCE, gaussian(), log_normal())
    write(folder, mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 50, 1), gaussian(50), gaussian(50, seed=6))
    report = tmp_path / "reports" / "boot.md"
    args = argparse.Namespace(input=[str(folder)], runs="*_reference_n*", report=str(report), compare=None)
    assert boot.command(args) == 0
    text = report.read_text()
    assert text.startswith("<!-- etlow boot wrote this report (")
    assert "etlow_inv_1_near_mismatch_reference_n200_s1000.csv" in text
    assert "lhs_n50" not in text
    assert "## `near`, mismatch" in text and "## Flagged arcs" in text
    assert f"flagged: etlow_inv_1_near_mismatch_reference_n200_s1000 {ARC} fall (skew" in capsys.readouterr().out

    summary = report.with_suffix(".csv")
    committed = tmp_path / "committed.csv"
    committed.write_text(summary.read_text())
    args.compare = str(committed)
    assert boot.command(args) == 0
    lines = summary.read_text().splitlines()
    head, flag = lines[1].rsplit(",", 1)
    lines[1] = f"{head},{'none' if flag != 'none' else 'skew'}"
    committed.write_text("\n".join(lines) + "\n")
    capsys.readouterr()
    assert boot.command(args) == 1
    assert f"{ARC} fall: flag {flag}, committed" in capsys.readouterr().err
    args.compare = str(tmp_path / "absent.csv")
    assert boot.command(args) == 1


def test_second_look_needs_a_thousand_samples():
    runs, tails = [], []
    for n in (999, 1000):
        run = mc.Run("etlow_inv_1", "near", "mismatch", "random", n, 1)
        values = gaussian(n, seed=8)
        runs.append((None, run, {(ARC, "rise"): values}))
        tails.append(boot.tail(values, run, ARC, "rise"))
    looks = boot.second_looks(runs, tails)
    assert [(look.run.n, look.beside.run.n) for look in looks] == [(1000, 1000)]


def test_second_look_beside_the_reference(tmp_path):
    folder = tmp_path / "mc"
    write(folder, REFERENCE, gaussian(), log_normal())
    large = mc.Run("etlow_inv_1", "near", "mismatch", "random", 1000, 1)
    write(folder, large, gaussian(1000, seed=8), log_normal(1000, seed=9))
    tails, runs = boot.read(boot.result_paths([str(folder)], "*"))
    looks = boot.second_looks(runs, tails)
    assert [(look.run, look.edge, look.beside.run) for look in looks] == [(large, "fall", REFERENCE),
                                                                          (large, "rise", REFERENCE)]
    text = boot.report(tails, [path for path, *_ in runs], "etlow boot", "no commit", looks)
    assert "## Second looks" in text
    assert f"| `{ARC}` | fall | `{large.name}` | 1000 |" in text
    assert "above the largest sample]" in text
