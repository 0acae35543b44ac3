import itertools
import math
import numbers
from dataclasses import dataclass, field
from typing import Callable, Iterable, Mapping

import numpy as np

FACTORS = ("vdd", "temp", "process", "slew", "load")
NUMERIC = ("vdd", "temp", "slew", "load")
ADAPTIVE_ORDER = ("vdd", "load", "slew", "process", "temp")
ADAPTIVE_LIMIT = 60
BAND_PCT = 0.5
BAND_ABS = 0.2e-12
DELAY_UNIT = 1e-12          # s; the surface works on asinh(delay / DELAY_UNIT)


class SearchError(Exception):
    pass


class LimitReached(Exception):
    pass


# LEVELS

@dataclass(frozen=True)
class Levels:
    vdd: tuple
    temp: tuple
    process: tuple
    slew: tuple
    load: tuple

    def __post_init__(self):
        for factor in FACTORS:
            values = tuple(getattr(self, factor))
            object.__setattr__(self, factor, values)
            if not values:
                raise SearchError(f"no levels of {factor}")
            if len(set(values)) != len(values):
                raise SearchError(f"repeated level of {factor}: {values}")
            if factor in NUMERIC:
                if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in values):
                    raise SearchError(f"levels of {factor} must be finite numbers: {values}")
                if any(later <= earlier for earlier, later in zip(values, values[1:])):
                    raise SearchError(f"levels of {factor} must rise: {values}")
            elif not all(isinstance(value, str) for value in values):
                raise SearchError(f"process levels must be names: {values}")
        for factor in ("vdd", "slew", "load"):
            if getattr(self, factor)[0] <= 0:
                raise SearchError(f"levels of {factor} must be positive: {getattr(self, factor)}")

    def of(self, factor: str) -> tuple:
        if factor not in FACTORS:
            raise SearchError(f"unknown factor {factor!r}")
        return getattr(self, factor)

    def grid(self) -> Iterable[tuple]:
        return itertools.product(*(self.of(factor) for factor in FACTORS))

    def size(self) -> int:
        return math.prod(len(self.of(factor)) for factor in FACTORS)

    def nominal(self) -> tuple:
        def middle(values):
            return values[len(values) // 2]
        temp = 25 if 25 in self.temp else middle(self.temp)
        process = "tt" if "tt" in self.process else self.process[0]
        return (middle(self.vdd), temp, process, middle(self.slew), middle(self.load))

    def check(self, corner) -> tuple:
        corner = _corner(corner)
        for factor, value in zip(FACTORS, corner):
            if value not in self.of(factor):
                raise SearchError(f"{factor} {value!r} of corner {corner} is not a level")
        return corner


def replace(corner: tuple, factor: str, level) -> tuple:
    position = FACTORS.index(factor)
    return corner[:position] + (level,) + corner[position + 1:]


# TABLES

def _corner(corner) -> tuple:
    if not isinstance(corner, tuple) or len(corner) != len(FACTORS):
        raise SearchError(f"a corner is a tuple of {', '.join(FACTORS)}, not {corner!r}")
    return corner


def _delay(value, corner) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SearchError(f"delay {value!r} at {corner} is not a number") from None
    # a slow input edge into a fast corner can move the output past 50 % first, so a delay may be negative
    if not math.isfinite(value):
        raise SearchError(f"delay {value!r} at {corner} is not finite")
    return value


def value_at(table: Mapping, corner) -> float:
    corner = _corner(corner)
    if corner not in table:
        raise SearchError(f"corner {corner} is missing from the table")
    return _delay(table[corner], corner)


def _corners(table: Mapping, levels: Levels | None) -> list:
    corners = list(table) if levels is None else list(levels.grid())
    if not corners:
        raise SearchError("empty table")
    return corners


def band(reference: float) -> float:
    if not math.isfinite(reference):
        raise SearchError(f"no tie band around {reference!r}")
    return max(BAND_PCT / 100 * abs(reference), BAND_ABS)


def _pick(table: Mapping, levels: Levels | None, choose) -> tuple[tuple, float]:
    corners = _corners(table, levels)
    values = [value_at(table, corner) for corner in corners]
    # list.index returns the first of exactly equal values, which keeps the pick in grid order
    index = values.index(choose(values))
    return corners[index], values[index]


def worst(table: Mapping, levels: Levels | None = None) -> tuple[tuple, float]:
    """Corner of the largest delay. Exact ties go to the first corner of the grid when levels are
    given, else to the first in the table."""
    return _pick(table, levels, max)


def best(table: Mapping, levels: Levels | None = None) -> tuple[tuple, float]:
    return _pick(table, levels, min)


def ties(table: Mapping, corner: tuple, levels: Levels | None = None) -> list[tuple]:
    reference = value_at(table, corner)
    width = band(reference)
    return [other for other in _corners(table, levels)
            if other != corner and abs(value_at(table, other) - reference) <= width]


def hit(table: Mapping, corner: tuple, levels: Levels | None = None) -> bool:
    value = value_at(table, corner)
    top = worst(table, levels)[1]
    return abs(top - value) <= band(top)


def hit_rate(table: Mapping, corners: Mapping) -> float:
    """Share of arcs whose picked corner is a hit. Table maps each arc to its factorial table and
    corners maps each arc to the corner picked for it."""
    if not corners:
        raise SearchError("no arcs to rate")
    hits = 0
    for arc, corner in corners.items():
        if arc not in table:
            raise SearchError(f"no table for arc {arc!r}")
        hits += hit(table[arc], corner)
    return hits / len(corners)


# LOOKUP

class Lookup:
    """Calls the simulation once per distinct corner. With a limit, a new corner past it raises
    LimitReached before anything is simulated."""

    def __init__(self, function: Callable[[tuple], float], limit: int | None = None):
        self.function = function
        self.limit = limit
        self.seen: dict[tuple, float] = {}

    @property
    def count(self) -> int:
        return len(self.seen)

    def __call__(self, corner) -> float:
        corner = _corner(corner)
        if corner in self.seen:
            return self.seen[corner]
        if self.limit is not None and self.count >= self.limit:
            raise LimitReached(corner)
        value = _delay(self.function(corner), corner)
        self.seen[corner] = value
        return value


# RESULTS

@dataclass(frozen=True)
class Pick:
    level: object
    values: dict                       # level -> delay, the others held


@dataclass(frozen=True)
class Proposal:
    corner: tuple
    predicted: float
    simulated: float | None            # None when the prediction already ended the search


@dataclass
class SearchResult:
    corner: tuple
    value: float
    count: int
    seen: dict
    picks: dict = field(default_factory=dict)
    passes: int = 0
    proposals: list = field(default_factory=list)
    stop: str = ""                     # grid, prediction, simulation or limit


def _sweep(simulate: Lookup, levels: Levels, corner: tuple, factor: str) -> Pick:
    values = {level: simulate(replace(corner, factor, level)) for level in levels.of(factor)}
    # the held level stays unless another is strictly slower, so passes cannot cycle on ties
    kept = corner[FACTORS.index(factor)]
    for level, value in values.items():
        if value > values[kept]:
            kept = level
    return Pick(kept, values)


# ONE FACTOR AT A TIME

def ofat(levels: Levels, lookup: Callable[[tuple], float]) -> SearchResult:
    simulate = Lookup(lookup)
    nominal = levels.nominal()
    simulate(nominal)

    picks = {factor: _sweep(simulate, levels, nominal, factor) for factor in FACTORS}

    corner = tuple(picks[factor].level for factor in FACTORS)
    value = simulate(corner)
    return SearchResult(corner, value, simulate.count, dict(simulate.seen), picks, passes=1)


# ADAPTIVE SEARCH

def adaptive(levels: Levels, lookup: Callable[[tuple], float], order: tuple = ADAPTIVE_ORDER,
             limit: int = ADAPTIVE_LIMIT) -> SearchResult:
    """Stepwise preordered OFAT (Weber and Duarte, Circuit Design: Anticipate, Analyze, Exploit
    Variations, section 2.8.2), then corners proposed by a quadratic surface over every corner seen."""
    order = tuple(order)
    if sorted(order) != sorted(FACTORS):
        raise SearchError(f"order must name each of {', '.join(FACTORS)} once, not {order}")
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise SearchError(f"limit is a count of corners, not {limit!r}")

    simulate = Lookup(lookup, limit)
    corner = levels.nominal()
    picks, proposals, passes, stop = {}, [], 0, ""
    try:
        simulate(corner)

        # PASSES
        changed = True
        while changed:
            passes += 1
            changed = False
            for factor in order:
                picks[factor] = _sweep(simulate, levels, corner, factor)
                if picks[factor].level != corner[FACTORS.index(factor)]:
                    corner = replace(corner, factor, picks[factor].level)
                    changed = True

        # SURFACE PROPOSALS
        surface = ResponseSurface(levels)
        while True:
            proposal = surface.fit(simulate.seen).propose(simulate.seen)
            if proposal is None:
                stop = "grid"
                break
            top = max(simulate.seen.values())
            if proposal[1] <= top:
                proposals.append(Proposal(*proposal, None))
                stop = "prediction"
                break
            value = simulate(proposal[0])
            proposals.append(Proposal(*proposal, value))
            if value <= top:
                stop = "simulation"
                break
    except LimitReached:
        stop = "limit"

    corner, value = worst(simulate.seen)
    return SearchResult(corner, value, simulate.count, dict(simulate.seen), picks, passes, proposals, stop)


# RESPONSE SURFACE

class ResponseSurface:
    """Least-squares quadratic in asinh(delay / 1 ps) over vdd, temp, ln(slew) and ln(load), each scaled
    to [-1, 1] over its levels, with one offset per process after the first.

    Above a few ps the response is ln(2 delay / 1 ps) to within a part in a thousand, and unlike ln it
    takes the negative delays of slow inputs at fast corners."""

    def __init__(self, levels: Levels):
        self.levels = levels
        self.spans = {}
        for factor in NUMERIC:
            values = [self._axis(factor, value) for value in levels.of(factor)]
            self.spans[factor] = (min(values), max(values))
        self.coefficients = None

    @staticmethod
    def _axis(factor: str, value: float) -> float:
        return math.log(value) if factor in ("slew", "load") else float(value)

    def scaled(self, corner: tuple) -> list[float]:
        corner = _corner(corner)
        found = []
        for factor in NUMERIC:
            low, high = self.spans[factor]
            value = self._axis(factor, corner[FACTORS.index(factor)])
            # a factor held at one level carries no information, so its column is left at zero
            found.append(0.0 if high == low else 2 * (value - low) / (high - low) - 1)
        return found

    def row(self, corner: tuple) -> np.ndarray:
        x = self.scaled(corner)
        process = corner[FACTORS.index("process")]
        if process not in self.levels.process:
            raise SearchError(f"process {process!r} is not a level")
        terms = [1.0] + x + [value * value for value in x]
        terms += [x[i] * x[j] for i, j in itertools.combinations(range(len(x)), 2)]
        terms += [float(process == name) for name in self.levels.process[1:]]
        return np.array(terms)

    def fit(self, table: Mapping) -> "ResponseSurface":
        if not table:
            raise SearchError("no corners to fit")
        corners = list(table)
        matrix = np.array([self.row(corner) for corner in corners])
        response = np.array([math.asinh(value_at(table, corner) / DELAY_UNIT) for corner in corners])
        self.coefficients = np.linalg.lstsq(matrix, response, rcond=None)[0]
        return self

    def response(self, corner: tuple) -> float:
        if self.coefficients is None:
            raise SearchError("surface used before a fit")
        return float(self.row(corner) @ self.coefficients)

    def predict(self, corner: tuple) -> float:
        return DELAY_UNIT * math.sinh(self.response(corner))

    def propose(self, seen: Mapping) -> tuple[tuple, float] | None:
        """Unsimulated grid corner of the largest predicted delay, first in grid order on equality."""
        found = None
        for corner in self.levels.grid():
            if corner in seen:
                continue
            predicted = self.predict(corner)
            if found is None or predicted > found[1]:
                found = (corner, predicted)
        return found
