"""Two-dimensional tables: indexes, bilinear interpolation, refinement and the unseen-point gate."""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REFINE_PCT = 2.5
REFINE_ABS = 1e-12
UNSEEN_PCT = 5.0
UNSEEN_ABS = 2e-12
INDEX_DIGITS = 4
VALUE_DIGITS = 6


def round_sig(value: float, digits: int) -> float:
    if value == 0 or not math.isfinite(value):
        return value
    return float(f"{value:.{digits}g}")


def round_down(value: float, digits: int = 2) -> float:
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale * (1 + 1e-12)) * scale


def round_up(value: float, digits: int = 2) -> float:
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.ceil(value / scale * (1 - 1e-12)) * scale


def geometric_index(low: float, high: float, count: int) -> list[float]:
    if not (0 < low < high) or count < 2:
        raise ValueError(f"cannot space {count} points from {low} to {high}")
    return [round_sig(value, INDEX_DIGITS) for value in np.geomspace(low, high, count)]


def bilinear(xs, ys, values, x: float, y: float) -> float:
    """Bilinear interpolation inside the grid, as a timing tool reads a table; no extrapolation."""
    xs, ys, values = np.asarray(xs, float), np.asarray(ys, float), np.asarray(values, float)
    if values.shape != (len(xs), len(ys)):
        raise ValueError(f"table of shape {values.shape} on an index of {len(xs)} by {len(ys)}")
    if len(xs) < 2 or len(ys) < 2 or np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise ValueError("an index must hold at least two rising values")
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"point ({x:g}, {y:g}) lies outside the table")
    i = min(int(np.searchsorted(xs, x, side="right")) - 1, len(xs) - 2)
    j = min(int(np.searchsorted(ys, y, side="right")) - 1, len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def miss_ratio(table: float, simulated: float, pct: float, absolute: float) -> float:
    """Error over its bound: above 1 is a miss."""
    if not (math.isfinite(table) and math.isfinite(simulated)):
        raise ValueError(f"non-finite value: table {table}, simulation {simulated}")
    return abs(table - simulated) / max(pct / 100 * abs(simulated), absolute)


def read_csv(path, fields: list, numeric: list, error=ValueError) -> list[dict]:
    """The rows of a CSV file that holds every field, each numeric field a finite number."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    with open(path, newline="") as source:
        found = list(csv.DictReader(source))
    if not found or set(fields) - set(found[0]):
        raise error(f"{path} holds no row or lacks a field")
    for row in found:
        for name in numeric:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise error(f"{path}: garbled {name} {row[name]!r}") from None
            if not math.isfinite(value):
                raise error(f"{path}: {name} is not finite")
    return found


def midpoint(low: float, high: float) -> float:
    return round_sig((low + high) / 2, INDEX_DIGITS)


@dataclass
class Grid:
    """An index pair and the tables filled on it, one per figure name."""
    xs: list
    ys: list
    measure: object                       # callable: list of (x, y) -> list of {name: value}
    gated: object = None                  # callable: name -> True where refinement and gates apply
    seen: dict = field(default_factory=dict)
    splits: list = field(default_factory=list)

    def fill(self, points):
        todo = [point for point in dict.fromkeys(points) if point not in self.seen]
        for point, values in zip(todo, self.measure(todo) if todo else []):
            self.seen[point] = {name: round_sig(value, VALUE_DIGITS) for name, value in values.items()}
        return [self.seen[point] for point in points]

    def names(self):
        return sorted(next(iter(self.seen.values())))

    def tables(self) -> dict:
        self.fill([(x, y) for x in self.xs for y in self.ys])
        return {name: np.array([[self.seen[(x, y)][name] for y in self.ys] for x in self.xs])
                for name in self.names()}

    def gated_tables(self) -> dict:
        return {name: table for name, table in self.tables().items() if self.gated is None or self.gated(name)}


def probes(xs, ys) -> list[tuple]:
    """Both edge midpoints and the centre of every grid cell, the last interval of each axis included."""
    found = []
    for i in range(len(xs) - 1):
        for j in range(len(ys)):
            found.append(("x", i, j, midpoint(xs[i], xs[i + 1]), ys[j]))
    for i in range(len(xs)):
        for j in range(len(ys) - 1):
            found.append(("y", i, j, xs[i], midpoint(ys[j], ys[j + 1])))
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            found.append(("c", i, j, midpoint(xs[i], xs[i + 1]), midpoint(ys[j], ys[j + 1])))
    return found


def split_choice(xs, ys, tables: dict, seen: dict, pct=REFINE_PCT, absolute=REFINE_ABS):
    """Intervals to split, each with its worst miss ratio: an edge midpoint names its own axis,
    a centre that misses while its edges hold names both."""
    found = probes(xs, ys)
    ratio = {}
    for kind, i, j, x, y in found:
        ratio[(kind, i, j)] = max(miss_ratio(bilinear(xs, ys, tables[name], x, y), seen[(x, y)][name], pct, absolute)
                                  for name in tables)
    split_x, split_y = {}, {}
    for (kind, i, j), worst in ratio.items():
        if worst <= 1:
            continue
        if kind == "x":
            split_x[i] = max(split_x.get(i, 0), worst)
        elif kind == "y":
            split_y[j] = max(split_y.get(j, 0), worst)
    for (kind, i, j), worst in ratio.items():
        if kind != "c" or worst <= 1:
            continue
        edges = [ratio[("x", i, j)], ratio[("x", i, j + 1)], ratio[("y", i, j)], ratio[("y", i + 1, j)]]
        if max(edges) <= 1:
            split_x[i] = max(split_x.get(i, 0), worst)
            split_y[j] = max(split_y.get(j, 0), worst)
    return split_x, split_y


def refine(grid: Grid, max_added: int = 6, pct=REFINE_PCT, absolute=REFINE_ABS) -> Grid:
    """Splits the intervals whose probes miss bilinear interpolation, worst first, up to max_added points an axis."""
    added_x = added_y = 0
    while True:
        tables = grid.gated_tables()
        grid.fill([(x, y) for _, _, _, x, y in probes(grid.xs, grid.ys)])
        split_x, split_y = split_choice(grid.xs, grid.ys, tables, grid.seen, pct, absolute)
        new_x = [midpoint(grid.xs[i], grid.xs[i + 1]) for i in sorted(split_x, key=split_x.get, reverse=True)]
        new_y = [midpoint(grid.ys[j], grid.ys[j + 1]) for j in sorted(split_y, key=split_y.get, reverse=True)]
        new_x = [x for x in new_x if x not in grid.xs][:max_added - added_x]
        new_y = [y for y in new_y if y not in grid.ys][:max_added - added_y]
        if not new_x and not new_y:
            return grid
        grid.splits += [("x", x) for x in new_x] + [("y", y) for y in new_y]
        added_x += len(new_x)
        added_y += len(new_y)
        grid.xs = sorted(grid.xs + new_x)
        grid.ys = sorted(grid.ys + new_y)


def unseen_points(xs, ys) -> list[tuple]:
    """Points at one and two thirds of every interval in both axes."""
    found = []
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            for a in (1 / 3, 2 / 3):
                for b in (1 / 3, 2 / 3):
                    found.append((xs[i] + a * (xs[i + 1] - xs[i]), ys[j] + b * (ys[j + 1] - ys[j])))
    return found


@dataclass
class Worst:
    name: str
    ratio: float
    table: float
    simulated: float
    x: float
    y: float

    @property
    def error_pct(self) -> float:
        return 100 * (self.table - self.simulated) / abs(self.simulated) if self.simulated else math.inf


def unseen_worst(xs, ys, tables: dict, points, simulated: list[dict],
                 pct=UNSEEN_PCT, absolute=UNSEEN_ABS) -> dict:
    """Worst miss of each table at fresh points; a ratio above 1 fails the gate."""
    if len(points) != len(simulated) or not points:
        raise ValueError(f"{len(points)} unseen points against {len(simulated)} results")
    worst = {}
    for (x, y), values in zip(points, simulated):
        for name, table in tables.items():
            if name not in values:
                raise ValueError(f"unseen point ({x:g}, {y:g}) has no figure {name}")
            interpolated = bilinear(xs, ys, table, x, y)
            ratio = miss_ratio(interpolated, values[name], pct, absolute)
            if name not in worst or ratio > worst[name].ratio:
                worst[name] = Worst(name, ratio, interpolated, values[name], x, y)
    return worst
