import numbers
from dataclasses import dataclass

import numpy as np
from scipy import stats
from scipy.stats import qmc

SAMPLERS = ("random", "lhs", "sobol")
EDGE = 2.0 ** -53           # the inverse CDF then stays within about 8.3 sigma
LISTED_STRATA = 8


class SamplingError(Exception):
    pass


@dataclass(frozen=True)
class Draw:
    scores: np.ndarray
    sampler: str
    n: int
    d: int
    seed: int
    note: str = ""


# ARGUMENTS

def _whole(value, name: str, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise SamplingError(f"{name} must be an integer of at least {least}, got {value!r}")
    if value < least:
        raise SamplingError(f"{name} must be an integer of at least {least}, got {value}")
    return int(value)


def _check(sampler, n, d, seed) -> tuple[int, int, int]:
    if not isinstance(sampler, str) or sampler not in SAMPLERS:
        raise SamplingError(f"unknown sampler {sampler!r}, expected one of {', '.join(SAMPLERS)}")
    n = _whole(n, "n", 2)
    d = _whole(d, "d", 1)
    seed = _whole(seed, "seed", 0)
    if sampler == "sobol" and d > qmc.Sobol.MAXDIM:
        raise SamplingError(f"scrambled Sobol points go up to d = {qmc.Sobol.MAXDIM}, got {d}")
    return n, d, seed


# UNIFORM STAGE

def _lhs(n: int, d: int, seed: int) -> np.ndarray:
    return qmc.LatinHypercube(d, seed=seed).random(n)


def _sobol(n: int, d: int, seed: int) -> tuple[np.ndarray, str]:
    # Draw the next power of two and keep its head, because the balance of Sobol points only
    # holds in powers of two and scipy warns on any other count.
    size = 1 << (n - 1).bit_length()
    points = qmc.Sobol(d, scramble=True, seed=seed).random_base2(size.bit_length() - 1)
    note = "" if size == n else f"first {n} of {size} scrambled Sobol points"
    return points[:n], note


def _uniform(sampler: str, n: int, d: int, seed: int) -> tuple[np.ndarray, str]:
    if sampler == "lhs":
        return _lhs(n, d, seed), ""
    return _sobol(n, d, seed)


def uniform(sampler: str, n: int, d: int, seed: int) -> np.ndarray:
    n, d, seed = _check(sampler, n, d, seed)
    if sampler == "random":
        raise SamplingError("the random sampler draws normal scores directly and has no uniform stage")
    return _uniform(sampler, n, d, seed)[0]


# NORMAL SCORES

def normal_scores(sampler: str, n: int, d: int, seed: int) -> Draw:
    n, d, seed = _check(sampler, n, d, seed)
    if sampler == "random":
        scores, note = np.random.default_rng(seed).standard_normal((n, d)), ""
    else:
        points, note = _uniform(sampler, n, d, seed)
        scores = stats.norm.ppf(np.clip(points, EDGE, 1 - EDGE))
    return Draw(scores=scores, sampler=sampler, n=n, d=d, seed=seed, note=note)


# CHECKS

def sigma(values) -> float:
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SamplingError(f"values must be numbers, got {values!r}") from None
    if data.ndim != 1:
        raise SamplingError(f"values must be a flat sequence, got shape {data.shape}")
    if data.size < 2:
        raise SamplingError(f"sigma needs at least 2 values, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise SamplingError(f"values must be finite, got {data[~np.isfinite(data)].tolist()}")
    return float(np.std(data, ddof=1))


def strata_misses(u, names=None) -> list[str]:
    try:
        points = np.asarray(u, dtype=float)
    except (TypeError, ValueError):
        raise SamplingError("uniform matrix must hold numbers") from None
    if points.ndim != 2 or points.size == 0:
        raise SamplingError(f"uniform matrix must be n x d with n, d >= 1, got shape {points.shape}")
    if not np.all(np.isfinite(points)) or points.min() < 0 or points.max() >= 1:
        raise SamplingError("uniform values must lie in [0, 1)")
    n, d = points.shape

    if names is None:
        names = [f"column {column}" for column in range(d)]
    else:
        names = [str(name) for name in names]
        if len(names) != d:
            raise SamplingError(f"{len(names)} names for {d} columns")

    # Clamp to the top stratum because u * n can round up to n for u just below 1.
    strata = np.minimum(np.floor(points * n).astype(int), n - 1)

    misses = []
    for column, name in enumerate(names):
        counts = np.bincount(strata[:, column], minlength=n)
        off = np.flatnonzero(counts != 1)
        if off.size == 0:
            continue
        listed = ", ".join(f"stratum {stratum} holds {counts[stratum]}" for stratum in off[:LISTED_STRATA])
        if off.size > LISTED_STRATA:
            listed += f" and {off.size - LISTED_STRATA} more are off"
        misses.append(f"{name} of {n} strata: {listed}")
    return misses
