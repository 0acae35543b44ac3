import math

import numpy as np
import pytest

from etlow import sampling
from etlow.sampling import SAMPLERS, SamplingError

SEED = 7


def stratified(n, d):
    # one point in the middle of every stratum, columns reversed against each other
    middles = (np.arange(n) + 0.5) / n
    return np.column_stack([middles if column % 2 == 0 else middles[::-1] for column in range(d)])


# REPEATABILITY

@pytest.mark.parametrize("sampler", SAMPLERS)
def test_shape_and_seed(sampler):
    draw = sampling.normal_scores(sampler, 50, 12, SEED)
    assert draw.scores.shape == (50, 12)
    assert (draw.sampler, draw.n, draw.d, draw.seed) == (sampler, 50, 12, SEED)
    assert np.all(np.isfinite(draw.scores))
    assert np.array_equal(draw.scores, sampling.normal_scores(sampler, 50, 12, SEED).scores)
    assert not np.allclose(draw.scores, sampling.normal_scores(sampler, 50, 12, SEED + 1).scores)


@pytest.mark.parametrize("sampler", ["lhs", "sobol"])
def test_uniform_stage(sampler):
    points = sampling.uniform(sampler, 50, 12, SEED)
    assert points.shape == (50, 12)
    assert points.min() > 0 and points.max() < 1
    assert np.array_equal(points, sampling.uniform(sampler, 50, 12, SEED))
    assert not np.allclose(points, sampling.uniform(sampler, 50, 12, SEED + 1))


def test_random_has_no_uniform_stage():
    with pytest.raises(SamplingError, match="no uniform stage"):
        sampling.uniform("random", 50, 3, SEED)


# LATIN HYPERCUBE

@pytest.mark.parametrize("n, d", [(50, 12), (200, 3)])
def test_lhs_every_stratum_holds_one_point(n, d):
    assert sampling.strata_misses(sampling.uniform("lhs", n, d, SEED)) == []


def test_strata_clean_matrix_passes():
    assert sampling.strata_misses(stratified(10, 4)) == []


@pytest.mark.parametrize("column", [0, 3])
def test_strata_two_points_in_one_stratum(column):
    points = stratified(10, 4)
    row = int(np.flatnonzero(points[:, column] == 0.45)[0])
    points[row, column] = 0.55
    assert sampling.strata_misses(points) == [
        f"column {column} of 10 strata: stratum 4 holds 0, stratum 5 holds 2"]


def test_strata_edges():
    points = stratified(4, 1)
    points[0, 0], points[3, 0] = 0.0, 1 - 2.0 ** -53
    assert sampling.strata_misses(points) == []
    points[1, 0] = 0.25 - 2.0 ** -53
    assert sampling.strata_misses(points) == ["column 0 of 4 strata: stratum 0 holds 2, stratum 1 holds 0"]


def test_strata_names_and_long_lists():
    points = stratified(20, 2)
    points[:, 1] = 0.99
    assert sampling.strata_misses(points, names=["vth0", "m1"]) == [
        "m1 of 20 strata: stratum 0 holds 0, stratum 1 holds 0, stratum 2 holds 0, stratum 3 holds 0, "
        "stratum 4 holds 0, stratum 5 holds 0, stratum 6 holds 0, stratum 7 holds 0 and 12 more are off"]


@pytest.mark.parametrize("matrix", [
    [0.1, 0.6], [[]], [[0.5], [1.0]], [[0.5], [-0.1]], [[0.5], [math.nan]], [["a"], ["b"]], None])
def test_strata_refuse_garbled(matrix):
    with pytest.raises(SamplingError):
        sampling.strata_misses(matrix)


def test_strata_refuse_wrong_names():
    with pytest.raises(SamplingError, match="1 names for 2 columns"):
        sampling.strata_misses(stratified(4, 2), names=["vth0"])


# SOBOL

def test_sobol_power_of_two_has_no_note():
    assert sampling.normal_scores("sobol", 64, 5, SEED).note == ""
    assert sampling.normal_scores("sobol", 2, 5, SEED).note == ""


def test_sobol_other_counts_take_the_head():
    short = sampling.normal_scores("sobol", 50, 5, SEED)
    full = sampling.normal_scores("sobol", 64, 5, SEED)
    assert short.note == "first 50 of 64 scrambled Sobol points"
    assert np.array_equal(short.scores, full.scores[:50])
    assert sampling.normal_scores("sobol", 65, 5, SEED).note == "first 65 of 128 scrambled Sobol points"


# NORMAL SCORES

@pytest.mark.parametrize("sampler", ["lhs", "sobol"])
def test_scores_are_standard_normal(sampler):
    scores = sampling.normal_scores(sampler, 200, 12, SEED).scores
    assert np.all(np.abs(scores.mean(axis=0)) < 0.05)
    assert np.all(np.abs(scores.std(axis=0, ddof=1) - 1) < 0.05)


def test_scores_stay_finite_at_the_edges(monkeypatch):
    monkeypatch.setattr(sampling, "_lhs", lambda n, d, seed: np.array([[0.0], [0.5], [1.0]]))
    scores = sampling.normal_scores("lhs", 3, 1, SEED).scores[:, 0]
    assert np.all(np.isfinite(scores))
    assert scores[0] < -8 and scores[1] == 0 and scores[2] > 8


# SIGMA

def test_sigma_of_a_known_spread():
    values = 3 + 0.7 * sampling.normal_scores("random", 20_000, 1, SEED).scores[:, 0]
    assert sampling.sigma(values) == pytest.approx(0.7, rel=0.02, abs=0)


def test_sigma_spread_matches_standard_error():
    n = 200
    repetitions = sampling.normal_scores("random", n, 2000, SEED).scores
    estimates = [sampling.sigma(repetitions[:, column]) for column in range(repetitions.shape[1])]
    assert np.std(estimates, ddof=1) == pytest.approx(1 / math.sqrt(2 * (n - 1)), rel=0.10, abs=0)


def test_sigma_of_two_values_in_both_orders():
    assert sampling.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2), abs=1e-9)
    assert sampling.sigma([3.0, 1.0]) == pytest.approx(math.sqrt(2), abs=1e-9)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan], [math.inf, 1.0], [[1.0, 2.0]], ["a", "b"], None])
def test_sigma_refuses(values):
    with pytest.raises(SamplingError):
        sampling.sigma(values)


# REFUSED ARGUMENTS

@pytest.mark.parametrize("sampler", SAMPLERS)
def test_smallest_arguments_pass(sampler):
    assert sampling.normal_scores(sampler, 2, 1, 0).scores.shape == (2, 1)


@pytest.mark.parametrize("sampler, n, d, seed, message", [
    ("halton", 50, 3, SEED, "unknown sampler"),
    (None, 50, 3, SEED, "unknown sampler"),
    ("lhs", 1, 3, SEED, "n must be"),
    ("lhs", 50.0, 3, SEED, "n must be"),
    ("sobol", 50, 0, SEED, "d must be"),
    ("sobol", 50, 21202, SEED, "Sobol points go up to"),
    ("random", 50, 3, -1, "seed must be"),
    ("random", 50, 3, 1.5, "seed must be"),
    ("random", 50, 3, "7", "seed must be"),
    ("random", 50, 3, None, "seed must be"),
    ("random", 50, 3, True, "seed must be"),
])
def test_refused_arguments(sampler, n, d, seed, message):
    with pytest.raises(SamplingError, match=message):
        sampling.normal_scores(sampler, n, d, seed)
    if sampler != "random":
        with pytest.raises(SamplingError, match=message):
            sampling.uniform(sampler, n, d, seed)
