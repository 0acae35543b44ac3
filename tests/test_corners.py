import math

import pytest

from etlow import characterise, corners, search

SUBJECT = characterise.Subject("etlow_probe", ("A",), "Y", "(!A)", "", 1.0, 2e-14)
ARC = characterise.arcs_of(SUBJECT)[0]
VDDS = (0.72, 0.8, 0.88)
LEVELS = search.Levels(VDDS, (-40.0, 25.0, 125.0), corners.PROCESSES, (5e-11, 3e-10, 2e-9), (5e-16, 3e-15, 2e-14))


def delay(corner):
    """Slower at low supply, large slew and load; ss and sf slow, cold slow."""
    vdd, temp, process, slew, load = corner
    skew = {"tt": 1.0, "ss": 1.5, "ff": 0.7, "sf": 1.3, "fs": 0.9}[process]
    return 1e-10 * skew * (0.8 / vdd) ** 3 * (1 - 0.002 * temp) * (1 + slew / 1e-9) * (1 + load / 5e-15)


def study(function=delay, edges=("rise",)):
    tables = {(ARC.key, edge): {corner: function(corner) for corner in LEVELS.grid()} for edge in edges}
    return corners.Study("near", SUBJECT, VDDS, LEVELS.temp, {"A": LEVELS}, tables, {ARC.key: ARC})


# LEVELS

def test_supply_levels_span_the_band():
    assert corners.supply_levels(0.8, 3) == (0.72, 0.8, 0.88)
    assert corners.supply_levels(1.8, 5) == (1.62, 1.71, 1.8, 1.89, 1.98)


def test_supply_levels_need_both_ends():
    with pytest.raises(corners.CornerError):
        corners.supply_levels(0.8, 1)


def test_three_points_take_the_geometric_middle_of_a_refined_index():
    index = (1e-11, 2e-11, 3e-11, 4e-11, 8e-11, 1.6e-10)        # refinement added 3e-11
    assert corners.three_points(index) == (1e-11, 4e-11, 1.6e-10)


# WORST AGAINST NOMINAL

def test_worst_above_nominal_passes():
    assert corners.worst_over_nominal(study()) == []


def test_worst_not_above_nominal_fails():
    flat = study(lambda corner: 1e-10)
    assert len(corners.worst_over_nominal(flat)) == 1


# RERUN ALONE

@pytest.mark.parametrize("scale, misses", [(1.0049, 0), (1.0051, 1), (0.9951, 0), (0.9949, 1)])
def test_rerun_alone_within_the_band(scale, misses):
    found = study()
    corner, value = search.worst(found.tables[(ARC.key, "rise")])
    found.reruns[(ARC.key, "rise")] = value * scale
    assert len(corners.rerun_misses(found)) == misses
    found.reruns.clear()
    found.fine[(ARC.key, "rise")] = value * scale
    assert len(corners.rerun_misses(found)) == misses


# LIBRARY CORNERS

def test_slow_library_meets_a_worst_at_ss():
    bracket = [b for b in corners.brackets(study()) if b.corner == "slow"][0]
    assert bracket.met
    assert bracket.library == (0.72, -40.0, "ss", 2e-9, 2e-14)


def test_slow_library_falls_short_of_a_worse_sf():
    def sf_worst(corner):
        return delay(corner) * (1.3 if corner[2] == "sf" else 1.0)
    bracket = [b for b in corners.brackets(study(sf_worst)) if b.corner == "slow"][0]
    assert not bracket.met
    assert bracket.target[2] == "sf"
    assert bracket.shortfall_pct == pytest.approx(100 * (1 - 1.5 / (1.3 * 1.3)))


@pytest.mark.parametrize("hot_slower", [False, True])
def test_slow_library_takes_the_slower_temperature_in_either_order(hot_slower):
    def inverted(corner):
        temp = corner[1]
        factor = 1 + 0.002 * temp if hot_slower else 1 - 0.002 * temp
        return delay(corner[:1] + (25.0,) + corner[2:]) * factor
    bracket = [b for b in corners.brackets(study(inverted)) if b.corner == "slow"][0]
    assert bracket.met
    assert bracket.library[1] == (125.0 if hot_slower else -40.0)


def test_fast_library_against_a_negative_best():
    def early(corner):
        value = delay(corner)
        return -value if corner[2] == "fs" and corner[3] == 2e-9 else value
    bracket = [b for b in corners.brackets(study(early)) if b.corner == "fast"][0]
    assert bracket.target_value < 0
    assert not bracket.met
    assert bracket.shortfall_pct > 100


# OFAT REASONS

def test_ofat_reasons_name_each_factor_left():
    table = study().tables[(ARC.key, "rise")]
    worst_corner, _ = search.worst(table)
    picked = search.replace(worst_corner, "temp", 125.0)
    outcome = corners.Outcome("ofat", picked, table[picked], 14, False)
    reasons = corners.ofat_reasons(table, outcome)
    assert len(reasons) == 1
    assert reasons[0].startswith("temperature 125 C instead of -40 C")


# SUMMARY

def summary(tmp_path, name, value="120.5", corner="ss -40 C 0.72 V 2000 ps 20 fF"):
    row = {"supply": "near", "cell": "etlow_probe", "arc": ARC.key, "edge": "rise", "method": "ofat",
           "count": "14", "corner": corner, "value_ps": value, "hit": "yes", "worst_corner": corner,
           "worst_ps": value, "ties": "0"}
    path = tmp_path / name
    corners.write_summary([row], path)
    return path


@pytest.mark.parametrize("value, misses", [("120.5", 0), ("121.7", 0), ("121.8", 2), ("119.3", 0), ("119.2", 2)])
def test_summary_values_within_one_percent(tmp_path, value, misses):
    committed = summary(tmp_path, "committed.csv")
    built = summary(tmp_path, "built.csv", value)
    assert len(corners.compare_summaries(committed, built)) == misses


def test_summary_small_values_within_half_a_picosecond(tmp_path):
    committed = summary(tmp_path, "committed.csv", "10")
    assert corners.compare_summaries(committed, summary(tmp_path, "inside.csv", "10.49")) == []
    assert len(corners.compare_summaries(committed, summary(tmp_path, "past.csv", "10.51"))) == 2


def test_summary_other_corner_is_a_miss(tmp_path):
    committed = summary(tmp_path, "committed.csv")
    built = summary(tmp_path, "built.csv", corner="sf -40 C 0.72 V 2000 ps 20 fF")
    assert len(corners.compare_summaries(committed, built)) == 2


def test_summary_row_missing_from_the_committed_file(tmp_path):
    committed = summary(tmp_path, "committed.csv")
    text = committed.read_text().replace("ofat", "adaptive")
    committed.write_text(text)
    assert "not in" in corners.compare_summaries(committed, summary(tmp_path, "built.csv"))[0]


def test_summary_missing_or_garbled_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.read_summary(tmp_path / "absent.csv")
    garbled = summary(tmp_path, "garbled.csv", value="abc")
    with pytest.raises(corners.CornerError, match="garbled"):
        corners.read_summary(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text(",".join(corners.SUMMARY_FIELDS) + "\n")
    with pytest.raises(corners.CornerError, match="no row"):
        corners.read_summary(empty)


def test_written_table_marks_a_point_that_did_not_switch(tmp_path):
    found = study()
    corner = next(iter(found.tables[(ARC.key, "rise")]))
    found.tables[(ARC.key, "rise")][corner] = None
    assert not found.complete((ARC.key, "rise"))
    assert found.failures((ARC.key, "rise")) == [corner]
    text = corners.write_table(found, tmp_path).read_text()
    assert text.count("failed") == 1
    assert math.isclose(len(text.splitlines()), 1 + 405)


def test_slow_guess_takes_the_slower_library_and_rounds_up():
    arc = characterise.arcs_of(characterise.own_subjects(["etlow_inv_1"])[0])[0]
    guess = corners.slow_guess("near")
    rise = guess(arc, "rise", 2e-14)
    assert rise == corners.tables.round_up(rise, 2)
    assert rise > guess(arc, "rise", 5e-16)
    assert rise > 3 * 100e-9          # the rising output of etlow_inv_1 at ss, -40 C, 0.72 V, 20 fF takes over 100 ns


def test_slow_guess_needs_both_slow_libraries(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.slow_guess("near", root=tmp_path)
