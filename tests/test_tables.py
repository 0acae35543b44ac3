import math

import numpy as np
import pytest

from etlow import tables


def plane(x, y):
    return 3 * x + 5 * y + 0.7 * x * y + 1


XS, YS = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
GRID = np.array([[plane(x, y) for y in YS] for x in XS])


# BILINEAR

def test_bilinear_off_grid_in_both_axes():
    assert tables.bilinear(XS, YS, GRID, 1.5, 12.0) == pytest.approx(plane(1.5, 12.0), abs=1e-9)


def test_bilinear_in_the_last_interval():
    assert tables.bilinear(XS, YS, GRID, 3.1, 41.0) == pytest.approx(plane(3.1, 41.0), abs=1e-9)
    assert tables.bilinear(XS, YS, GRID, 4.0, 50.0) == pytest.approx(plane(4.0, 50.0), abs=1e-9)


def test_bilinear_corners_all_differ():
    assert len({GRID[0, 0], GRID[0, -1], GRID[-1, 0], GRID[-1, -1]}) == 4


def test_bilinear_is_not_exact_off_a_plane():
    values = np.array([[1.0, 2.0], [4.0, 16.0]])
    assert tables.bilinear([0, 1], [0, 1], values, 0.5, 0.5) == pytest.approx(23 / 4, abs=1e-9)


@pytest.mark.parametrize("x, y", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 50.1)])
def test_bilinear_refuses_extrapolation(x, y):
    with pytest.raises(ValueError):
        tables.bilinear(XS, YS, GRID, x, y)


def test_bilinear_refuses_a_garbled_table():
    with pytest.raises(ValueError):
        tables.bilinear(XS, YS, GRID[:, :2], 2.0, 20.0)
    with pytest.raises(ValueError):
        tables.bilinear([1.0, 1.0, 4.0], YS, GRID, 2.0, 20.0)


# REFINEMENT

def corner_cone(points, scale=1e-9):
    return [{"delay": scale * math.hypot(x, y)} for x, y in points]


def test_refinement_splits_centre_miss():
    """On sqrt(s^2 + C^2) over a x3 index, edge midpoints miss by 2.3 % and the centre by 5.9 %."""
    grid = tables.Grid([1.0, 3.0], [1.0, 3.0], corner_cone)
    found = grid.tables()
    grid.fill([(x, y) for _, _, _, x, y in tables.probes(grid.xs, grid.ys)])
    split_x, split_y = tables.split_choice(grid.xs, grid.ys, found, grid.seen)
    assert list(split_x) == [0] and list(split_y) == [0]
    centre = tables.bilinear(grid.xs, grid.ys, found["delay"], 2.0, 2.0)
    assert centre / (1e-9 * math.hypot(2, 2)) - 1 == pytest.approx(0.059, abs=0.001)

    refined = tables.refine(tables.Grid([1.0, 3.0], [1.0, 3.0], corner_cone), max_added=1)
    assert refined.xs == [1.0, 2.0, 3.0] and refined.ys == [1.0, 2.0, 3.0]


def test_refinement_edge_miss_names_its_axis():
    def steep(points):
        return [{"delay": 1e-9 * x ** 3 + 1e-9 * y} for x, y in points]
    grid = tables.refine(tables.Grid([1.0, 3.0], [1.0, 3.0], steep), max_added=1)
    assert grid.xs == [1.0, 2.0, 3.0] and grid.ys == [1.0, 3.0]


def test_refinement_stops_at_its_budget():
    grid = tables.refine(tables.Grid([1.0, 100.0], [1.0, 100.0], corner_cone), max_added=2)
    assert len(grid.xs) == 4 and len(grid.ys) == 4


def test_refinement_keeps_a_plane():
    def flat(points):
        return [{"delay": 1e-9 * plane(x, y)} for x, y in points]
    grid = tables.refine(tables.Grid(list(XS), list(YS), flat))
    assert grid.splits == []


def parabola(offset, scale=1e-9):
    def measure(points):
        return [{"delay": scale * (x * x + offset)} for x, y in points]
    return measure


@pytest.mark.parametrize("offset, split", [
    (0.0, True),            # 4.0 % at x = 1.25
    (0.85, True),           # 2.6 %
    (1.05, False),          # 2.4 %
])
def test_refinement_limit_of_two_and_a_half_percent(offset, split):
    grid = tables.refine(tables.Grid([1.0, 1.5], [1.0, 2.0], parabola(offset)), max_added=1)
    assert grid.xs == ([1.0, 1.25, 1.5] if split else [1.0, 1.5])
    assert grid.ys == [1.0, 2.0]


@pytest.mark.parametrize("scale, split", [(16.8e-12, True), (15.2e-12, False)])
def test_refinement_floor_of_one_picosecond(scale, split):
    """A 4 % miss of 1.05 ps and of 0.95 ps, where 2.5 % of the value is below the floor."""
    grid = tables.refine(tables.Grid([1.0, 1.5], [1.0, 2.0], parabola(0.0, scale)), max_added=1)
    assert grid.xs == ([1.0, 1.25, 1.5] if split else [1.0, 1.5])


def test_refinement_default_budget_is_six_points():
    grid = tables.refine(tables.Grid([1.0, 100.0], [1.0, 100.0], corner_cone))
    assert len(grid.xs) == 8 and len(grid.ys) == 8
    assert tables.refine(tables.Grid([1.0, 100.0], [1.0, 100.0], corner_cone), max_added=7).xs != grid.xs


@pytest.mark.parametrize("cube, split", [
    (lambda x: x ** 3, 1.5),                # 33 % in the first interval, 12 % in the second
    (lambda x: (4 - x) ** 3, 2.5),
])
def test_refinement_splits_the_worst_interval_first(cube, split):
    def measure(points):
        return [{"delay": 1e-9 * cube(x)} for x, y in points]
    grid = tables.refine(tables.Grid([1.0, 2.0, 3.0], [1.0, 2.0], measure), max_added=1)
    assert grid.splits == [("x", split)]


# UNSEEN-POINT GATE

def gate(table_value, simulated):
    xs, ys = [0.0, 1.0], [0.0, 1.0]
    found = {"delay": np.full((2, 2), table_value)}
    return tables.unseen_worst(xs, ys, found, [(0.5, 0.5)], [{"delay": simulated}])["delay"].ratio


def test_unseen_gate_limits():
    assert gate(105.1e-12, 100e-12) > 1
    assert gate(104.9e-12, 100e-12) <= 1
    assert gate(94.9e-12, 100e-12) > 1
    assert gate(12.01e-12, 10e-12) > 1
    assert gate(11.99e-12, 10e-12) <= 1
    assert gate(7.99e-12, 10e-12) > 1


def test_unseen_worst_in_both_orders():
    xs, ys = [0.0, 1.0], [0.0, 1.0]
    found = {"delay": np.full((2, 2), 100e-12)}
    points = [(0.3, 0.3), (0.6, 0.6)]
    results = [{"delay": 101e-12}, {"delay": 110e-12}]
    first = tables.unseen_worst(xs, ys, found, points, results)["delay"]
    second = tables.unseen_worst(xs, ys, found, points[::-1], results[::-1])["delay"]
    assert (first.x, first.simulated) == (second.x, second.simulated) == (0.6, 110e-12)


def test_unseen_points_are_thirds():
    points = tables.unseen_points([0.0, 3.0, 9.0], [0.0, 3.0])
    assert (1.0, 2.0) in points and (7.0, 1.0) in points and len(points) == 8


def test_unseen_gate_refuses_missing_input():
    xs, ys = [0.0, 1.0], [0.0, 1.0]
    found = {"delay": np.ones((2, 2))}
    with pytest.raises(ValueError):
        tables.unseen_worst(xs, ys, found, [(0.5, 0.5)], [{"slew": 1.0}])
    with pytest.raises(ValueError):
        tables.unseen_worst(xs, ys, found, [], [])
    with pytest.raises(ValueError):
        tables.unseen_worst(xs, ys, found, [(0.5, 0.5)], [{"delay": math.nan}])


# INDEX

def test_rounding_brackets_the_value():
    assert tables.round_down(7.83e-12) == pytest.approx(7.8e-12, rel=1e-9, abs=0)
    assert tables.round_up(7.83e-12) == pytest.approx(7.9e-12, rel=1e-9, abs=0)
    assert tables.round_up(7.8e-12) == pytest.approx(7.8e-12, rel=1e-9, abs=0)
    assert tables.round_down(7.8e-12) == pytest.approx(7.8e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("value", [1e-15, 1.2e-12, 1.1e-11, 1e-10])
def test_rounding_keeps_a_two_figure_value(value):
    # in floating point each of these lies a hair off a whole number of steps
    assert tables.round_down(value) == pytest.approx(value, rel=1e-9, abs=0)
    assert tables.round_up(value) == pytest.approx(value, rel=1e-9, abs=0)


def test_geometric_index():
    index = tables.geometric_index(1e-15, 100e-15, 3)
    assert index == pytest.approx([1e-15, 10e-15, 100e-15], rel=1e-9, abs=0)
    assert tables.geometric_index(1e-12, 2e-12, 3) == [1e-12, 1.414e-12, 2e-12]
    assert tables.midpoint(1e-12, 1.12345e-12) == 1.062e-12
    with pytest.raises(ValueError):
        tables.geometric_index(2.0, 1.0, 3)


def test_table_values_keep_six_figures():
    grid = tables.Grid([1.0, 2.0], [1.0, 2.0], lambda points: [{"delay": 1.23456789e-10} for _ in points])
    assert grid.tables()["delay"][0, 0] == 1.23457e-10
