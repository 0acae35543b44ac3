import math

import numpy as np
import pytest

from etlow import search
from etlow.search import SearchError

LEVELS = search.Levels(vdd=(0.45, 0.5, 0.55), temp=(-40, 25, 125), process=("tt", "ss", "ff", "sf", "fs"),
                       slew=(20e-12, 100e-12, 500e-12), load=(1e-15, 5e-15, 25e-15))
NOMINAL = (0.5, 25, "tt", 100e-12, 5e-15)
PROCESS_SHIFT = {"tt": 0.0, "ss": 0.25, "ff": -0.2, "sf": 0.05, "fs": 0.1}


def step(corner, factor):
    return LEVELS.of(factor).index(corner[search.FACTORS.index(factor)]) - 1


def additive(corner):
    vdd, temp, process, slew, load = corner
    effects = {0.45: 0.3, 0.5: 0.0, 0.55: -0.2}[vdd] + {-40: -0.05, 25: 0.0, 125: 0.08}[temp]
    effects += PROCESS_SHIFT[process] + 0.2 * step(corner, "slew") + 0.35 * step(corner, "load")
    return 100e-12 * (2 + effects)


def inversion(corner):
    # cold is slower at low vdd and hot is slower at high vdd
    v, t = step(corner, "vdd"), step(corner, "temp")
    exponent = -0.5 * v + 0.2 * v * t + 0.05 * t + PROCESS_SHIFT[corner[2]]
    exponent += 0.2 * step(corner, "slew") + 0.3 * step(corner, "load")
    return 100e-12 * math.exp(exponent)


def table_of(function):
    return {corner: function(corner) for corner in LEVELS.grid()}


ADDITIVE = table_of(additive)
INVERSION = table_of(inversion)
A = (0.5, 25, "tt", 100e-12, 5e-15)
B = (0.45, 25, "tt", 100e-12, 5e-15)
C = (0.55, 25, "tt", 100e-12, 5e-15)


# LEVELS

def test_grid_and_nominal():
    grid = list(LEVELS.grid())
    assert len(grid) == LEVELS.size() == 405
    assert grid[0] == (0.45, -40, "tt", 20e-12, 1e-15)
    assert grid[-1] == (0.55, 125, "fs", 500e-12, 25e-15)
    assert LEVELS.nominal() == NOMINAL


def test_nominal_temp_without_25():
    levels = search.Levels((0.5,), (-40, 0, 125), ("ss", "tt"), (1e-11,), (1e-15, 2e-15))
    assert levels.nominal() == (0.5, 0, "tt", 1e-11, 2e-15)


def test_nominal_prefers_25_c_and_tt_over_the_middle():
    levels = search.Levels((0.5,), (-40, 25, 85, 125), ("ss", "ff", "tt"), (1e-11,), (1e-15,))
    assert levels.nominal() == (0.5, 25, "tt", 1e-11, 1e-15)
    levels = search.Levels((0.5,), (-40, 25, 85, 125), ("ss", "ff"), (1e-11,), (1e-15,))
    assert levels.nominal()[2] == "ss"


@pytest.mark.parametrize("changes", [{"vdd": (0.55, 0.5)}, {"process": ("tt", "tt")}, {"slew": (0.0, 1e-11)},
                                     {"temp": ()}, {"load": (1e-15, math.nan)}, {"vdd": (0.0, 0.5)},
                                     {"load": (0.0, 1e-15)}, {"temp": (25, 25)}, {"temp": (125, -40)},
                                     {"vdd": ("0.45", "0.5")}, {"process": ("tt", 3)}, {"slew": (1e-11, math.inf)}])
def test_garbled_levels_fail(changes):
    fields = {factor: LEVELS.of(factor) for factor in search.FACTORS} | changes
    with pytest.raises(SearchError):
        search.Levels(**fields)


def test_negative_temperature_and_small_levels_pass():
    levels = search.Levels((1e-3,), (-40,), ("tt",), (1e-15,), (1e-18,))
    assert levels.size() == 1


def test_check_refuses_a_corner_off_the_grid():
    assert LEVELS.check(NOMINAL) == NOMINAL
    with pytest.raises(SearchError, match="not a level"):
        LEVELS.check(search.replace(NOMINAL, "temp", 85))
    with pytest.raises(SearchError):
        LEVELS.check(NOMINAL[:4])
    with pytest.raises(SearchError):
        LEVELS.of("corner")


# PICKS AND TIES

def test_worst_pick_in_both_orders():
    for first, second in [(2e-9, 1e-9), (1e-9, 2e-9)]:
        table = {A: first, B: second}
        larger, smaller = (A, B) if first > second else (B, A)
        assert search.worst(table) == (larger, max(first, second))
        assert search.best(table) == (smaller, min(first, second))


def test_exact_equality_goes_to_grid_order():
    table = dict(reversed(list(ADDITIVE.items())))
    table[B] = table[search.replace(B, "temp", 125)] = 1e-9
    table[NOMINAL] = table[C] = 1e-12
    assert search.worst(table, LEVELS) == (B, 1e-9)
    assert search.worst(table)[0] != B
    assert search.best(table, LEVELS) == (NOMINAL, 1e-12)
    assert search.best(table) == (C, 1e-12)          # without levels, the table order rules


def test_band_changes_over_at_40_ps():
    assert search.band(1e-9) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert search.band(39e-12) == pytest.approx(0.2e-12, rel=1e-9, abs=0)
    assert search.band(40e-12) == pytest.approx(0.2e-12, rel=1e-9, abs=0)
    assert search.band(41e-12) == pytest.approx(0.205e-12, rel=1e-9, abs=0)


def test_band_of_a_negative_delay_is_its_magnitude():
    assert search.band(-1e-9) == search.band(1e-9)
    assert search.band(-41e-12) == search.band(41e-12)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_band_refuses_a_garbled_reference(bad):
    with pytest.raises(SearchError):
        search.band(bad)


# 4.99 ps lies inside the band of the worst and outside the band of the tied corner
@pytest.mark.parametrize("top, gap, tied", [(1e-9, 5.1e-12, False), (1e-9, 4.9e-12, True), (1e-9, 4.99e-12, True),
                                            (10e-12, 0.21e-12, False), (10e-12, 0.19e-12, True)])
def test_tie_band_edges(top, gap, tied):
    table = {A: top, B: top - gap, C: top / 2}
    assert search.ties(table, A) == ([B] if tied else [])
    assert search.hit(table, B) is tied
    assert search.hit(table, A)
    assert not search.hit(table, C)


def test_tie_band_includes_its_edge():
    # twice the floor less the floor is exact in binary, so the gap equals the band
    table = {A: 0.4e-12, B: 0.2e-12}
    assert table[A] - table[B] == 0.2e-12 == search.band(table[A])
    assert search.ties(table, A) == [B]
    assert search.hit(table, B)


def test_missing_corner_fails():
    table = dict(ADDITIVE)
    del table[C]
    with pytest.raises(SearchError, match="missing"):
        search.worst(table, LEVELS)
    with pytest.raises(SearchError, match="missing"):
        search.hit(table, C)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "fast"])
def test_garbled_value_fails(bad):
    with pytest.raises(SearchError):
        search.worst({A: 1e-9, B: bad})
    with pytest.raises(SearchError):
        search.ofat(LEVELS, lambda corner: bad if corner == C else additive(corner))


def test_negative_delay_is_kept_and_never_the_worst():
    table = dict(ADDITIVE)
    table[C] = -35e-12
    assert search.value_at(table, C) == -35e-12
    assert search.worst(table, LEVELS)[0] != C
    assert search.best(table, LEVELS) == (C, -35e-12)


def test_garbled_corner_fails():
    with pytest.raises(SearchError):
        search.worst({(0.5, 25, "tt"): 1e-9})
    with pytest.raises(SearchError):
        search.worst({})


# LOOKUP

def test_lookup_simulates_each_corner_once():
    calls = []
    simulate = search.Lookup(lambda corner: calls.append(corner) or 1e-9, limit=2)
    for corner in (A, B, A, B):
        simulate(corner)
    assert calls == [A, B] and simulate.count == 2
    with pytest.raises(search.LimitReached):
        simulate(C)
    assert calls == [A, B]


# ONE FACTOR AT A TIME

def test_ofat_keeps_the_nominal_level_on_ties():
    result = search.ofat(LEVELS, lambda corner: 1e-10)
    assert result.corner == NOMINAL
    assert all(pick.level == NOMINAL[search.FACTORS.index(factor)] for factor, pick in result.picks.items())


@pytest.mark.parametrize("slower", [0.45, 0.55])
def test_ofat_takes_the_slower_supply_on_either_side(slower):
    result = search.ofat(LEVELS, lambda corner: 2e-10 if corner[0] == slower else 1e-10)
    assert result.corner == search.replace(NOMINAL, "vdd", slower)
    assert result.value == 2e-10


def test_ofat_finds_additive_worst_in_14():
    result = search.ofat(LEVELS, additive)
    assert result.count == len(result.seen) == 14
    assert result.corner == search.worst(ADDITIVE, LEVELS)[0] == (0.45, 125, "ss", 500e-12, 25e-15)
    assert result.value == ADDITIVE[result.corner]
    assert result.picks["process"].level == "ss"
    assert result.picks["process"].values == {name: ADDITIVE[search.replace(NOMINAL, "process", name)]
                                              for name in LEVELS.process}


def test_ofat_counts_a_combined_corner_seen_before():
    result = search.ofat(LEVELS, lambda corner: 1e-10 * (2 if corner[0] == 0.45 else 1))
    assert result.corner == B and result.count == 13


def test_ofat_misses_temperature_inversion():
    at_low = [INVERSION[search.replace(B, "temp", temp)] for temp in LEVELS.temp]
    at_high = [INVERSION[search.replace(C, "temp", temp)] for temp in LEVELS.temp]
    assert at_low[0] > at_low[-1] and at_high[0] < at_high[-1]

    result = search.ofat(LEVELS, inversion)
    assert result.count == 14
    assert result.corner == (0.45, 125, "ss", 500e-12, 25e-15)
    assert search.hit(INVERSION, result.corner) is False


# ADAPTIVE SEARCH

def test_adaptive_hits_temperature_inversion():
    result = search.adaptive(LEVELS, inversion)
    assert result.corner == search.worst(INVERSION, LEVELS)[0] == (0.45, -40, "ss", 500e-12, 25e-15)
    assert search.hit(INVERSION, result.corner)
    assert result.count == len(result.seen) <= 60
    assert result.stop in ("prediction", "simulation")
    for proposal in result.proposals:
        assert proposal.simulated is None or result.seen[proposal.corner] == proposal.simulated


def test_adaptive_repeats_passes_until_nothing_changes():
    result = search.adaptive(LEVELS, inversion, order=("temp", "vdd", "load", "slew", "process"))
    assert result.passes == 3
    assert result.corner == search.worst(INVERSION, LEVELS)[0]


def test_adaptive_respects_limit():
    calls = []
    result = search.adaptive(LEVELS, lambda corner: calls.append(corner) or inversion(corner), limit=15)
    assert len(calls) == len(set(calls)) == result.count == 15
    assert result.stop == "limit"


WIDE = search.Levels(tuple(round(0.4 + 0.005 * step, 3) for step in range(80)), (25,), ("tt",), (1e-10,), (5e-15,))


def wide(corner):
    return 1e-11 * corner[0]


def test_adaptive_stops_at_60_by_default():
    result = search.adaptive(WIDE, wide)
    assert result.count == 60 and result.stop == "limit"
    assert result.corner == (WIDE.vdd[59], 25, "tt", 1e-10, 5e-15)


@pytest.mark.parametrize("limit, stop", [(1, "limit"), (61, "limit"), (79, "limit"), (80, "grid")])
def test_adaptive_limit_edges(limit, stop):
    result = search.adaptive(WIDE, wide, limit=limit)
    assert result.count == limit
    assert result.stop == stop


@pytest.mark.parametrize("limit", [0, -1, 2.5, 15.0, True, None, "60"])
def test_adaptive_limit_is_a_count(limit):
    with pytest.raises(SearchError):
        search.adaptive(LEVELS, inversion, limit=limit)


def test_adaptive_order_names_every_factor():
    with pytest.raises(SearchError):
        search.adaptive(LEVELS, inversion, order=("vdd", "load", "slew", "process", "vdd"))
    with pytest.raises(SearchError):
        search.adaptive(LEVELS, inversion, order=("vdd", "load", "slew", "process"))


def test_adaptive_on_ties_keeps_nominal_in_one_pass():
    result = search.adaptive(LEVELS, lambda corner: 1e-10)
    assert result.passes == 1
    assert result.corner == NOMINAL


def scripted(monkeypatch, steps):
    """Replaces the surface's proposals with the first unseen grid corners, predicted at the worst seen
    plus a margin, and simulated at the worst seen plus an offset."""
    proposed = {}

    def propose(surface, seen):
        if not steps:
            return None
        margin, offset = steps.pop(0)
        top = max(seen.values())
        corner = next(corner for corner in LEVELS.grid() if corner not in seen)
        proposed[corner] = top + offset
        return corner, top + margin

    monkeypatch.setattr(search.ResponseSurface, "propose", propose)
    return lambda corner: proposed.get(corner, additive(corner))


def test_adaptive_stops_on_the_grid(monkeypatch):
    result = search.adaptive(LEVELS, scripted(monkeypatch, []))
    assert result.stop == "grid" and result.proposals == []
    assert result.corner == search.worst(ADDITIVE, LEVELS)[0]


@pytest.mark.parametrize("margin", [0.0, -1e-15])
def test_adaptive_stops_on_a_prediction_no_slower_than_the_worst(monkeypatch, margin):
    passes_only = search.adaptive(LEVELS, scripted(monkeypatch, [])).count
    result = search.adaptive(LEVELS, scripted(monkeypatch, [(margin, 1e-12)]))
    assert result.stop == "prediction"
    assert result.count == passes_only
    assert result.proposals[0].simulated is None


@pytest.mark.parametrize("offset", [0.0, -1e-15])
def test_adaptive_stops_on_a_simulation_no_slower_than_the_worst(monkeypatch, offset):
    passes_only = search.adaptive(LEVELS, scripted(monkeypatch, [])).count
    top = search.worst(ADDITIVE)[1]
    result = search.adaptive(LEVELS, scripted(monkeypatch, [(1e-15, offset), (1e-15, 1e-12)]))
    assert result.stop == "simulation"
    assert result.count == passes_only + 1
    assert result.proposals[0].simulated == top + offset
    assert result.value == top


def test_adaptive_follows_a_slower_simulation(monkeypatch):
    passes_only = search.adaptive(LEVELS, scripted(monkeypatch, [])).count
    top = search.worst(ADDITIVE)[1]
    result = search.adaptive(LEVELS, scripted(monkeypatch, [(1e-15, 1e-15), (0.0, 1e-12)]))
    assert result.stop == "prediction"
    assert result.count == passes_only + 1
    assert result.corner == result.proposals[0].corner
    assert result.value == top + 1e-15


# RESPONSE SURFACE

def quadratic_exponent(corner):
    vdd, temp, process, slew, load = corner
    x = [(vdd - 0.5) / 0.05, 2 * (temp + 40) / 165 - 1,
         math.log(slew / 100e-12) / math.log(5), math.log(load / 5e-15) / math.log(5)]
    exponent = 5.3 - 0.4 * x[0] + 0.07 * x[1] + 0.25 * x[2] + 0.3 * x[3]
    exponent += 0.11 * x[0] ** 2 - 0.03 * x[1] ** 2 + 0.05 * x[2] ** 2 + 0.02 * x[3] ** 2
    exponent += 0.09 * x[0] * x[1] - 0.06 * x[0] * x[2] + 0.04 * x[0] * x[3]
    exponent += 0.013 * x[1] * x[2] - 0.021 * x[1] * x[3] + 0.08 * x[2] * x[3]
    return exponent + PROCESS_SHIFT[process]


def quadratic(corner):
    return 1e-12 * math.sinh(quadratic_exponent(corner))


QUADRATIC = table_of(quadratic)


def test_surface_recovers_a_quadratic():
    surface = search.ResponseSurface(LEVELS).fit(QUADRATIC)
    for corner, value in QUADRATIC.items():
        assert surface.predict(corner) == pytest.approx(value, rel=1e-9, abs=0)


def test_surface_works_in_asinh_of_picoseconds():
    # delays of a few ps either side of zero, where asinh is far from a logarithm
    table = table_of(lambda corner: 1e-12 * math.sinh(quadratic_exponent(corner) - 5.3))
    assert min(table.values()) < -1e-12 and max(table.values()) > 1e-12
    surface = search.ResponseSurface(LEVELS).fit(table)
    for corner, value in table.items():
        assert surface.response(corner) == pytest.approx(math.asinh(value / 1e-12), rel=0, abs=1e-9)
        assert surface.predict(corner) == pytest.approx(value, rel=0, abs=1e-21)


def test_surface_scales_each_factor_over_its_levels():
    surface = search.ResponseSurface(LEVELS)
    assert surface.scaled((0.45, -40, "ss", 20e-12, 1e-15)) == [-1.0, -1.0, -1.0, -1.0]
    assert surface.scaled((0.55, 125, "ff", 500e-12, 25e-15)) == [1.0, 1.0, 1.0, 1.0]
    assert surface.scaled(NOMINAL) == pytest.approx([0.0, 2 * 65 / 165 - 1, 0.0, 0.0], rel=0, abs=1e-12)


def test_surface_leaves_a_single_level_at_zero():
    levels = search.Levels((0.5,), (-40, 125), ("tt",), (1e-11,), (1e-15, 4e-15))
    surface = search.ResponseSurface(levels)
    assert surface.scaled((0.5, 125, "tt", 1e-11, 1e-15)) == [0.0, 1.0, 0.0, -1.0]
    table = {corner: 1e-10 * (1 + corner[1] / 1000) for corner in levels.grid()}
    assert surface.fit(table).predict((0.5, 125, "tt", 1e-11, 1e-15)) == pytest.approx(1.125e-10, rel=1e-9, abs=0)


def test_surface_used_before_a_fit_fails():
    with pytest.raises(SearchError):
        search.ResponseSurface(LEVELS).predict(NOMINAL)
    with pytest.raises(SearchError):
        search.ResponseSurface(LEVELS).fit({})


def flat_surface(vdd_slope=0.0):
    surface = search.ResponseSurface(LEVELS)
    surface.coefficients = np.zeros(len(surface.row(NOMINAL)))
    surface.coefficients[0] = 5.0
    surface.coefficients[1] = vdd_slope
    return surface


def test_surface_proposes_the_first_unseen_corner_on_equality():
    grid = list(LEVELS.grid())
    assert flat_surface().propose({})[0] == grid[0]
    assert flat_surface().propose({grid[0]: 1e-10})[0] == grid[1]
    assert flat_surface().propose(dict.fromkeys(grid, 1e-10)) is None


@pytest.mark.parametrize("slope, vdd", [(0.1, 0.55), (-0.1, 0.45)])
def test_surface_proposes_the_largest_prediction_in_either_order(slope, vdd):
    corner, predicted = flat_surface(slope).propose({})
    assert corner == (vdd, -40, "tt", 20e-12, 1e-15)
    assert predicted == pytest.approx(1e-12 * math.sinh(5.1), rel=1e-9, abs=0)


def test_surface_proposes_true_maximum_from_a_subset():
    top = search.worst(QUADRATIC, LEVELS)[0]
    others = [corner for corner in LEVELS.grid() if corner != top]
    chosen = np.random.default_rng(7).choice(len(others), 40, replace=False)
    subset = {others[index]: QUADRATIC[others[index]] for index in chosen}
    corner, predicted = search.ResponseSurface(LEVELS).fit(subset).propose(subset)
    assert corner == top
    assert predicted == pytest.approx(QUADRATIC[top], rel=1e-9, abs=0)


def test_surface_refuses_unknown_process():
    surface = search.ResponseSurface(LEVELS).fit(QUADRATIC)
    with pytest.raises(SearchError):
        surface.predict((0.5, 25, "xx", 100e-12, 5e-15))


# HIT RATE

def test_hit_rate_two_of_three():
    tied = dict(ADDITIVE)
    corner, top = search.worst(tied)
    tied[NOMINAL] = top * 0.996
    tables = {"inv/A/rise": ADDITIVE, "inv/A/fall": INVERSION, "nand2/B/rise": tied}
    picks = {"inv/A/rise": corner, "inv/A/fall": search.ofat(LEVELS, inversion).corner, "nand2/B/rise": NOMINAL}
    assert search.hit_rate(tables, picks) == pytest.approx(2 / 3, abs=1e-9)


def test_hit_rate_refuses_garbled_arcs():
    with pytest.raises(SearchError):
        search.hit_rate({}, {})
    with pytest.raises(SearchError):
        search.hit_rate({"inv/A/rise": ADDITIVE}, {"inv/A/fall": NOMINAL})
