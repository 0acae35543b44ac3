import argparse
import math

import pytest

from etlow import characterise, corners, edges, liberty, search, spice
from etlow.drive import RAMP, Drive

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


def test_supply_levels_round_to_millivolts():
    assert corners.supply_levels(0.8, 2) == (0.72, 0.88)
    assert corners.supply_levels(0.8, 4) == (0.72, 0.773, 0.827, 0.88)


@pytest.mark.parametrize("count", [1, 0, -3])
def test_supply_levels_need_both_ends(count):
    with pytest.raises(corners.CornerError):
        corners.supply_levels(0.8, count)


def test_three_points_take_the_geometric_middle_of_a_refined_index():
    index = (1e-11, 2e-11, 3e-11, 4e-11, 8e-11, 1.6e-10)        # refinement added 3e-11
    assert corners.three_points(index) == (1e-11, 4e-11, 1.6e-10)


# FACTORIAL RUN

SLEWS = (5e-11, 1e-10, 3e-10, 8e-10, 2e-9)
LOADS = (5e-16, 1.5e-15, 3e-15, 8e-15, 2e-14)
FAILED = (0.8, 25.0, "tt", 3e-10, 3e-15)


class FakePilot(characterise.Pilot):
    def __init__(self, condition):
        super().__init__()
        self.condition = condition

    def stop(self, arc, edge, slew, load):
        return self.condition.vdd * 1e-9 + 1.6 * self.drive_of(arc).span(slew)

    def output_slew(self, arc, edge, load):
        return self.condition.vdd * 1e-12


@pytest.fixture
def simulator(monkeypatch):
    """Stands in for the pilots and the decks, with the delay of each point taken from delay() and the
    fall edge failing at one corner."""
    calls = {"pilots": [], "decks": [], "keep_failures": []}

    def pilot(arcs, condition, first=None):
        calls["pilots"].append((condition, first))
        return FakePilot(condition), []

    def arc_deck(points, condition, tag, fine=False):
        calls["decks"].append((condition, tag, fine))
        return condition

    def measure_points(points, make_deck, per_deck=24, group=None, keep_failures=False):
        calls["keep_failures"].append(keep_failures)
        condition = make_deck(points, "fake")
        found = []
        for point in points:
            corner = (point.vdd, condition.temp, condition.process, point.slew, point.load)
            failed = point.edge == "fall" and corner == FAILED
            found.append(None if failed else {"delay": delay(corner)})
        return found

    monkeypatch.setattr(characterise, "typical_library", lambda supply, root=".": "typical.lib")
    monkeypatch.setattr(corners, "slow_guess", lambda supply, root=".": "slow guess")
    monkeypatch.setattr(edges, "library_drives", lambda path: {})
    monkeypatch.setattr(liberty, "timing_index", lambda path, cell: {"A": (SLEWS, LOADS)})
    monkeypatch.setattr(characterise, "pilot", pilot)
    monkeypatch.setattr(characterise, "arc_deck", arc_deck)
    monkeypatch.setattr(spice, "measure_points", measure_points)
    return calls


def test_factorial_covers_the_grid(simulator):
    found = corners.factorial(SUBJECT, "near")
    assert found.vdds == (0.72, 0.8, 0.88)
    assert found.temps == (-40.0, 25.0, 125.0)
    assert found.levels["A"] == search.Levels((0.72, 0.8, 0.88), (-40.0, 25.0, 125.0), ("tt", "ss", "ff", "sf", "fs"),
                                              (5e-11, 3e-10, 2e-9), (5e-16, 3e-15, 2e-14))
    assert set(found.tables) == {(ARC.key, "rise"), (ARC.key, "fall")}
    assert found.tables[(ARC.key, "rise")] == {corner: delay(corner) for corner in LEVELS.grid()}
    assert found.failures((ARC.key, "fall")) == [FAILED]
    assert all(simulator["keep_failures"])


def test_factorial_pilots_at_both_supply_ends(simulator):
    found = corners.factorial(SUBJECT, "near")
    pilots = {(condition.process, condition.temp, condition.vdd): first for condition, first in simulator["pilots"]}
    assert len(simulator["pilots"]) == len(pilots) == 30
    assert pilots == {(process, temp, vdd): "slow guess" if process in ("ss", "sf", "fs") else None
                      for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40.0, 25.0, 125.0) for vdd in (0.72, 0.88)}

    # the lowest supply sets the stop time and the highest the step
    for corner, point in found.points[(ARC.key, "rise")].items():
        assert (point.vdd, point.slew, point.load) == (corner[0], corner[3], corner[4])
        assert point.stop == pytest.approx(0.72e-9 + 1.6 * RAMP.span(point.slew), rel=1e-12, abs=0)
        assert point.resolve == 0.88e-12


def test_every_corner_takes_the_edge_of_the_typical_library(simulator, monkeypatch):
    drive = Drive("etlow_probe_A", (0.0, 0.2, 0.8, 1.0), (1e-10,), ((0.0, 1e-10, 2e-10, 9e-10),),
                  ((0.0, 1e-10, 2e-10, 5e-10),))
    monkeypatch.setattr(edges, "library_drives", lambda path: {("etlow_probe", "A"): drive})
    found = corners.factorial(SUBJECT, "near")
    for corner, point in found.points[(ARC.key, "rise")].items():
        assert point.drive is drive
        # the pilot at the lowest supply sets the stop time, with the edge's own span
        assert point.stop == pytest.approx(0.72e-9 + 1.6 * drive.span(point.slew), rel=1e-12, abs=0)


def test_rerun_worst_runs_the_worst_alone_and_fine(simulator):
    found = corners.factorial(SUBJECT, "near")
    simulator["decks"].clear()
    corners.rerun_worst(found)
    worst_corner, worst_value = search.worst(found.tables[(ARC.key, "rise")])
    assert worst_corner == (0.72, -40.0, "ss", 2e-9, 2e-14)
    assert found.reruns == found.fine == {(ARC.key, "rise"): worst_value}
    assert sorted((condition, fine) for condition, tag, fine in simulator["decks"]) == [
        (characterise.Condition("ss", -40.0, 0.72), False), (characterise.Condition("ss", -40.0, 0.72), True)]
    assert all(tag.startswith("alone/") for _, tag, _ in simulator["decks"])
    assert corners.rerun_misses(found) == []


# WORST AGAINST NOMINAL

def test_worst_above_nominal_passes():
    assert corners.worst_over_nominal(study()) == []


def test_worst_not_above_nominal_fails():
    flat = study(lambda corner: 1e-10)
    assert len(corners.worst_over_nominal(flat)) == 1


# RERUN ALONE

# 1.00502 and 0.99502 fall on opposite sides of the band when it is taken around the rerun instead
@pytest.mark.parametrize("scale, misses", [(1.0049, 0), (1.0051, 1), (0.9951, 0), (0.9949, 1), (1.00502, 1),
                                           (0.99502, 0)])
def test_rerun_alone_within_the_band(scale, misses):
    found = study()
    corner, value = search.worst(found.tables[(ARC.key, "rise")])
    found.reruns[(ARC.key, "rise")] = value * scale
    assert len(corners.rerun_misses(found)) == misses
    found.reruns.clear()
    found.fine[(ARC.key, "rise")] = value * scale
    assert len(corners.rerun_misses(found)) == misses


@pytest.mark.parametrize("offset, misses", [(0.19e-12, 0), (0.21e-12, 1), (-0.19e-12, 0), (-0.21e-12, 1)])
def test_rerun_alone_within_two_tenths_of_a_picosecond(offset, misses):
    top = max(delay(corner) for corner in LEVELS.grid())
    found = study(lambda corner: delay(corner) * 20e-12 / top)
    found.reruns[(ARC.key, "rise")] = search.worst(found.tables[(ARC.key, "rise")])[1] + offset
    assert len(corners.rerun_misses(found)) == misses


def test_rerun_alone_band_includes_its_edge():
    # twice the floor less the floor is exact in binary, so the gap equals the band
    top = max(delay(corner) for corner in LEVELS.grid())
    found = study(lambda corner: delay(corner) * 0.3e-12 / top)
    table = found.tables[(ARC.key, "rise")]
    table[search.worst(table)[0]] = 0.4e-12
    found.reruns[(ARC.key, "rise")] = 0.2e-12
    assert corners.rerun_misses(found) == []


# REPORT AND COMMAND

def test_the_report_row_names_its_arc_and_edge():
    found = study()
    text = corners.report([found], {id(found): corners.searches(found)}, "etlow corners --probe", None,
                          {id(found): corners.brackets(found, sets())})
    rows = [line for line in text.splitlines() if line.startswith("| `etlow_probe/A`")]
    assert len(rows) == 1 and rows[0].startswith("| `etlow_probe/A` | rise | ss -40 C 0.72 V")


@pytest.mark.parametrize("scale, code", [(1.0, 0), (1.1, 1)])
def test_the_command_returns_exactly_one_when_a_rerun_misses(monkeypatch, tmp_path, scale, code):
    def rerun(found):
        _, value = search.worst(found.tables[(ARC.key, "rise")])
        found.reruns[(ARC.key, "rise")] = scale * value

    monkeypatch.setattr(corners, "factorial", lambda subject, supply, vdd_count, temps: study())
    monkeypatch.setattr(corners, "rerun_worst", rerun)
    monkeypatch.setattr(corners, "set_libraries", lambda supply: sets())
    monkeypatch.setattr(corners, "left_out_cells", lambda supply: {})
    args = argparse.Namespace(cell=["etlow_inv_1"], method=["ofat"], supply=["near"], vdd=3, temps=[-40.0, 25.0, 125.0],
                              out=str(tmp_path), report=str(tmp_path / "corners.md"), compare=None, skew=False)
    assert corners.command(args) == code


# LIBRARY CORNERS

LIBRARY_SLEWS = (4e-11, 1e-10, 5e-10, 2.5e-9)      # each library has an index of its own
LIBRARY_LOADS = (5e-16, 4e-15, 2.5e-14)


def library(condition, function=delay):
    """Timing tables of the probe arc in one written library at a condition, from function on its own index."""
    tables_found = {}
    for edge in ("rise", "fall"):
        values = [[function((condition.vdd, condition.temp, condition.process, slew, load)) for load in LIBRARY_LOADS]
                  for slew in LIBRARY_SLEWS]
        tables_found[f"cell_{edge}"] = (LIBRARY_SLEWS, LIBRARY_LOADS, values)
    return {(SUBJECT.name, "A", "", "negative_unate"): tables_found}


def sets(function=delay, supply_vdd=0.8):
    return {which: {condition.name: library(condition, function)
                    for condition in characterise.sign_off_set(which, supply_vdd)} for which in ("slow", "fast")}


def bracket_of(found, kind, libraries=None):
    return [b for b in corners.brackets(found, libraries or sets()) if b.corner == kind][0]


def test_the_sets_of_near_hold_ss_or_ff_and_the_skewed_libraries():
    assert [c.name for c in corners.set_conditions("near", "slow")] == [
        "ss_n40C_0v72", "ss_125C_0v72", "sf_n40C_0v72", "sf_125C_0v72", "fs_n40C_0v72", "fs_125C_0v72"]
    assert [c.name for c in corners.set_conditions("near", "fast")] == [
        "ff_n40C_0v88", "ff_125C_0v88", "sf_n40C_0v88", "sf_125C_0v88", "fs_n40C_0v88", "fs_125C_0v88"]
    assert [c.name for c in corners.set_conditions("mid", "slow")] == ["ss_n40C_1v08", "ss_125C_1v08"]


def test_slow_set_meets_a_worst_at_ss():
    bracket = bracket_of(study(), "slow")
    assert bracket.met
    assert bracket.library == "ss_n40C_0v72"
    assert bracket.target == (0.72, -40.0, "ss", 2e-9, 2e-14)
    assert len(bracket.values) == 6


def test_slow_set_reaches_a_worse_sf_through_its_sf_library():
    def sf_worst(corner):
        return delay(corner) * (1.3 if corner[2] == "sf" else 1.0)
    bracket = bracket_of(study(sf_worst), "slow", sets(sf_worst))
    assert bracket.target[2] == "sf"
    assert bracket.library == "sf_n40C_0v72"
    assert bracket.met


def test_a_library_faster_than_the_factorial_corner_it_stands_for_falls_short():
    def sf_worst(corner):
        return delay(corner) * (1.3 if corner[2] == "sf" else 1.0)
    bracket = bracket_of(study(sf_worst), "slow", sets(delay))
    assert not bracket.met
    assert bracket.library == "ss_n40C_0v72"
    assert bracket.shortfall_pct == pytest.approx(100 * (1 - 1.5 / (1.3 * 1.3)), rel=1e-6, abs=0)


@pytest.mark.parametrize("kind", ["slow", "fast"])
@pytest.mark.parametrize("hot_slower", [False, True])
def test_a_set_takes_its_extreme_library_in_either_order(kind, hot_slower):
    def inverted(corner):
        temp = corner[1]
        factor = 1 + 0.002 * temp if hot_slower else 1 - 0.002 * temp
        return delay(corner[:1] + (25.0,) + corner[2:]) * factor
    bracket = bracket_of(study(inverted), kind, sets(inverted))
    assert bracket.met
    hot = hot_slower == (kind == "slow")
    assert bracket.library == ("ss" if kind == "slow" else "ff") + ("_125C" if hot else "_n40C") + \
        ("_0v72" if kind == "slow" else "_0v88")


@pytest.mark.parametrize("kind, first, second", [("slow", "sf_n40C_0v72", "fs_125C_0v72"),
                                                 ("slow", "fs_125C_0v72", "sf_n40C_0v72"),
                                                 ("fast", "sf_n40C_0v88", "fs_125C_0v88"),
                                                 ("fast", "fs_125C_0v88", "sf_n40C_0v88")])
def test_the_set_pick_with_unequal_values_in_both_orders(kind, first, second):
    libraries = sets()
    # the two libraries differ by 1 %, and the chosen one is the slower (slow set) or the faster (fast set)
    scales = {first: 10.0 if kind == "slow" else 0.1, second: 10.1 if kind == "slow" else 0.099}
    for name, scale in scales.items():
        condition = characterise.parse_corner(name)
        libraries[kind][name] = library(condition, lambda corner, scale=scale: scale * delay(
            (0.8, 25.0, "tt", corner[3], corner[4])))
    assert bracket_of(study(), kind, libraries).library == second


@pytest.mark.parametrize("scale, met", [(1.0049, True), (1.0051, False)])
def test_slow_set_band_edge(scale, met):
    def sf_worst(corner):
        return delay(corner) * (1.5 * scale / 1.3 if corner[2] == "sf" else 1.0)
    bracket = bracket_of(study(sf_worst), "slow")
    assert bracket.target == (0.72, -40.0, "sf", 2e-9, 2e-14)
    assert bracket.library == "ss_n40C_0v72"
    assert bracket.met is met


def test_fast_set_meets_a_best_at_ff():
    bracket = bracket_of(study(), "fast")
    assert bracket.met
    assert bracket.target == (0.88, 125.0, "ff", 5e-11, 5e-16)
    assert bracket.library == "ff_125C_0v88"


@pytest.mark.parametrize("scale, met", [(1.0049, True), (1.0051, False)])
def test_fast_set_band_edge(scale, met):
    def fs_best(corner):
        return delay(corner) * (0.7 / (0.9 * scale) if corner[2] == "fs" else 1.0)
    libraries = sets()
    for name in [name for name in libraries["fast"] if name.startswith("fs_")]:
        del libraries["fast"][name]
        libraries["fast"][name] = library(characterise.parse_corner(name), lambda corner: delay(corner) * 10)
    bracket = bracket_of(study(fs_best), "fast", libraries)
    assert bracket.target == (0.88, 125.0, "fs", 5e-11, 5e-16)
    assert bracket.library == "ff_125C_0v88"
    assert bracket.met is met


def test_a_set_looks_its_libraries_up_off_their_grid_and_past_their_index():
    # the factorial's slew 2e-9 and load 2e-14 lie off the grid of each library, in its last interval of both
    # axes; the delay is bilinear in slew and load, so the lookup gives it exactly
    bracket = bracket_of(study(), "slow")
    assert bracket.values["sf_125C_0v72"] == pytest.approx(delay((0.72, 125.0, "sf", 2e-9, 2e-14)), rel=1e-9, abs=0)
    assert bracket.values["fs_n40C_0v72"] == pytest.approx(delay((0.72, -40.0, "fs", 2e-9, 2e-14)), rel=1e-9, abs=0)
    # the factorial's best lies at the slew 5e-11, below the first slew of this index, and is carried on to it
    libraries = sets()
    later = tuple(slew * 2 for slew in LIBRARY_SLEWS)
    values = [[delay((0.88, 125.0, "ff", slew, load)) for load in LIBRARY_LOADS] for slew in later]
    libraries["fast"]["ff_125C_0v88"] = {(SUBJECT.name, "A", "", "negative_unate"): {
        f"cell_{edge}": (later, LIBRARY_LOADS, values) for edge in ("rise", "fall")}}
    fast = bracket_of(study(), "fast", libraries)
    assert fast.values["ff_125C_0v88"] == pytest.approx(delay((0.88, 125.0, "ff", 5e-11, 5e-16)), rel=1e-9, abs=0)


def test_a_set_missing_one_of_its_libraries_fails_and_does_not_shrink(monkeypatch, tmp_path):
    monkeypatch.setattr(liberty, "timing_tables", lambda path: {})
    (tmp_path / "lib").mkdir()
    for which in ("slow", "fast"):
        for condition in corners.set_conditions("near", which):
            if condition.name != "fs_125C_0v72":
                (tmp_path / "lib" / f"etlow_{condition.name}.lib").write_text("")
    with pytest.raises(corners.CornerError, match="etlow_fs_125C_0v72.lib of the slow set of near is missing"):
        corners.set_libraries("near", root=tmp_path)


def test_a_library_without_the_cell_fails_the_set():
    libraries = sets()
    libraries["slow"]["sf_125C_0v72"] = {}
    with pytest.raises(corners.CornerError, match="sf_125C_0v72 holds no timing group of etlow_probe/A"):
        corners.brackets(study(), libraries)


@pytest.mark.parametrize("kind, name", [("slow", "fs_125C_0v72"), ("fast", "sf_n40C_0v88")])
def test_a_cell_left_out_of_one_library_leaves_its_arcs_unmeasured_and_listed(kind, name):
    libraries = sets()
    libraries[kind][name] = {}
    found = study()
    bracket = [b for b in corners.brackets(found, libraries, {name: {SUBJECT.name}}) if b.corner == kind][0]
    # the other five libraries reach the factorial value, yet the set is not judged without the sixth
    assert bracket.missing == (name,)
    assert not bracket.measured and not bracket.met
    assert len(bracket.values) == 5 and name not in bracket.values
    assert bracket.library == ("ss_n40C_0v72" if kind == "slow" else "ff_125C_0v88")
    row = corners.pending_row(found, bracket)
    assert row.startswith(f"study:corners:etlow_probe/A/rise/near/{kind}  The {kind} set is not measured")
    assert f"etlow_probe is left out of {name}" in row
    text = corners.report([found], {id(found): corners.searches(found)}, "etlow corners --probe", None,
                          {id(found): corners.brackets(found, libraries, {name: {SUBJECT.name}})})
    assert f"| `near` | {kind} | " in text
    row_line = [line for line in text.splitlines() if line.startswith(f"| `near` | {kind} | `")][0]
    assert row_line.split(" | ")[3:6] == ["0", "0", str(len(found.tables))]
    assert f"| `etlow_probe/A` | rise | `near` | {kind} | `{name}` |" in text


def test_a_left_out_cell_of_another_library_does_not_touch_the_set():
    bracket = [b for b in corners.brackets(study(), sets(), {"fs_125C_0v72": {"etlow_other_1"}})
               if b.corner == "slow"][0]
    assert bracket.measured and bracket.met and len(bracket.values) == 6


def write_summaries(root, rows: dict):
    (root / "lib").mkdir()
    for which in ("slow", "fast"):
        for condition in corners.set_conditions("near", which):
            body = rows.get(condition.name, "etlow_inv_1,A,1")
            (root / "lib" / f"etlow_{condition.name}.csv").write_text("cell,pin,written\n" + body + "\n")


def test_left_out_cells_are_read_from_each_summary(tmp_path):
    write_summaries(tmp_path, {"fs_125C_0v72": "etlow_inv_1,A,0\netlow_buf_1,A,1"})
    found = corners.left_out_cells("near", root=tmp_path)
    assert found["fs_125C_0v72"] == {"etlow_inv_1"}
    assert found["sf_n40C_0v72"] == set()
    assert len(found) == 12


def test_a_missing_summary_fails_the_left_out_cells(tmp_path):
    write_summaries(tmp_path, {})
    (tmp_path / "lib" / "etlow_sf_125C_0v88.csv").unlink()
    with pytest.raises(corners.CornerError, match="etlow_sf_125C_0v88.csv, the summary of a library of the fast set"):
        corners.left_out_cells("near", root=tmp_path)


@pytest.mark.parametrize("body, message", [("etlow_inv_1,A,yes", "garbled written 'yes'"),
                                           ("", "holds no row")])
def test_a_garbled_summary_fails_the_left_out_cells(tmp_path, body, message):
    write_summaries(tmp_path, {"ss_n40C_0v72": body})
    if not body:
        (tmp_path / "lib" / "etlow_ss_n40C_0v72.csv").write_text("cell,pin,written\n")
    with pytest.raises(corners.CornerError, match=message):
        corners.left_out_cells("near", root=tmp_path)


def test_an_empty_set_fails():
    with pytest.raises(corners.CornerError, match="holds no library"):
        corners.brackets(study(), {"slow": {}, "fast": sets()["fast"]})


def test_a_side_state_takes_its_own_when_group():
    subject = characterise.Subject("etlow_probe2", ("A", "B"), "Y", "(!(A|B))", "", 1.0, 2e-14)
    arc = characterise.arcs_of(subject)[0]
    assert arc.when == "!B"
    single = {("etlow_probe2", "A", "", "negative_unate"): {"cell_rise": (LIBRARY_SLEWS, LIBRARY_LOADS, [[1.0] * 3] * 4)}}
    own = {("etlow_probe2", "A", "!B", "negative_unate"): {"cell_rise": (LIBRARY_SLEWS, LIBRARY_LOADS, [[2.0] * 3] * 4)}}
    assert corners.library_delay({**single, **own}, "x", arc, "rise", 1e-10, 3e-15, 1) == 1.0
    assert corners.library_delay({**single, **own}, "x", arc, "rise", 1e-10, 3e-15, 2) == 2.0


def test_library_band_includes_its_edge():
    # twice the floor less the floor is exact in binary, so the shortfall equals the band
    slow = corners.Bracket((ARC.key, "rise"), "slow", LEVELS.nominal(), 0.4e-12, "ss_n40C_0v72", 0.2e-12)
    fast = corners.Bracket((ARC.key, "rise"), "fast", LEVELS.nominal(), 0.2e-12, "ff_n40C_0v88", 0.4e-12)
    assert slow.shortfall == fast.shortfall == 0.2e-12
    assert slow.met and fast.met


def test_fast_set_against_a_negative_best():
    def early(corner):
        value = delay(corner)
        return -value if corner[2] == "fs" and corner[3] == 2e-9 else value
    bracket = bracket_of(study(early), "fast")
    assert bracket.target_value < 0
    assert not bracket.met
    assert bracket.shortfall_pct > 100


# SEARCHES

def test_searches_score_each_method_by_the_factorial():
    found = study(edges=("rise", "fall"))
    table = found.tables[(ARC.key, "rise")]
    outcomes = corners.searches(found)
    assert set(outcomes) == {(ARC.key, "rise"), (ARC.key, "fall")}
    factorial, ofat, adaptive = (outcomes[(ARC.key, "rise")][method] for method in corners.METHODS)
    assert (factorial.corner, factorial.value, factorial.count, factorial.hit) == (*search.worst(table), 405, True)
    assert (ofat.corner, ofat.count, ofat.hit) == (factorial.corner, 14, True)
    assert ofat.value == table[ofat.corner]
    assert adaptive.corner == factorial.corner and adaptive.hit
    assert set(corners.searches(found, ("factorial", "ofat"))[(ARC.key, "rise")]) == {"factorial", "ofat"}


def test_searches_mark_a_pick_outside_the_band_as_a_miss():
    def inverted(corner):
        # ss and cold are slow, but ss is slowest when hot
        return delay(corner) * (1 + 0.006 * corner[1] if corner[2] == "ss" else 1.0)
    found = study(inverted)
    table = found.tables[(ARC.key, "rise")]
    ofat = corners.searches(found, ("factorial", "ofat"))[(ARC.key, "rise")]["ofat"]
    assert ofat.corner != search.worst(table)[0]
    assert ofat.hit is False


WIDE = search.Levels(tuple(round(0.7 + 0.005 * step, 3) for step in range(80)), (25.0,), ("tt",), (5e-11,), (5e-16,))


def test_searches_hold_the_adaptive_limit_of_60():
    tables = {(ARC.key, "rise"): {corner: 1e-10 * corner[0] for corner in WIDE.grid()}}
    found = corners.Study("near", SUBJECT, WIDE.vdd, WIDE.temp, {"A": WIDE}, tables, {ARC.key: ARC})
    adaptive = corners.searches(found)[(ARC.key, "rise")]["adaptive"]
    assert adaptive.count == 60
    assert adaptive.result.stop == "limit"


def test_incomplete_arcs_are_left_out():
    found = study(edges=("rise", "fall"))
    found.tables[(ARC.key, "fall")][LEVELS.nominal()] = None
    assert set(corners.searches(found)) == {(ARC.key, "rise")}
    assert {bracket.key for bracket in corners.brackets(found, sets())} == {(ARC.key, "rise")}
    assert corners.worst_over_nominal(found) == []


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

def summary(tmp_path, name, value="120.5", corner="ss -40 C 0.72 V 2000 ps 20 fF", **changes):
    row = {"supply": "near", "cell": "etlow_probe", "arc": ARC.key, "edge": "rise", "method": "ofat",
           "count": "14", "corner": corner, "value_ps": value, "hit": "yes", "worst_corner": corner,
           "worst_ps": value, "ties": "0"} | changes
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


@pytest.mark.parametrize("committed, built, misses", [("0.5", "1", 0), ("1", "0.5", 0), ("0.5", "1.01", 2)])
def test_summary_band_includes_its_edge(tmp_path, committed, built, misses):
    before = summary(tmp_path, "committed.csv", committed)
    assert len(corners.compare_summaries(before, summary(tmp_path, "built.csv", built))) == misses


@pytest.mark.parametrize("changes", [{"count": "15"}, {"hit": "no"}, {"worst_corner": "sf -40 C 0.72 V 2000 ps 20 fF"},
                                     {"worst_ps": "122"}, {"ties": "1"}])
def test_summary_other_count_hit_ties_or_worst_is_a_miss(tmp_path, changes):
    committed = summary(tmp_path, "committed.csv")
    built = summary(tmp_path, "built.csv", **changes)
    assert len(corners.compare_summaries(committed, built)) == 1


def test_summary_committed_row_missing_from_the_rerun(tmp_path):
    rows = [{"supply": "near", "cell": cell, "arc": f"{cell}/A", "edge": edge, "method": "ofat", "count": "14",
             "corner": "ss -40 C 0.72 V 2000 ps 20 fF", "value_ps": "120.5", "hit": "yes",
             "worst_corner": "ss -40 C 0.72 V 2000 ps 20 fF", "worst_ps": "120.5", "ties": "0"}
            for cell in ("etlow_probe", "etlow_other") for edge in ("rise", "fall")]
    committed, built = tmp_path / "committed.csv", tmp_path / "built.csv"
    corners.write_summary(rows, committed)

    # another cell left out of the rerun is no miss
    corners.write_summary(rows[:2], built)
    assert corners.compare_summaries(committed, built) == []

    corners.write_summary(rows[:1], built)
    misses = corners.compare_summaries(committed, built)
    assert len(misses) == 1 and "etlow_probe/A fall" in misses[0] and "missing from the rerun" in misses[0]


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


@pytest.mark.parametrize("changes", [{"worst_ps": "abc"}, {"value_ps": ""}, {"count": "14.5"}, {"count": "many"},
                                     {"hit": "maybe"}, {"hit": "Yes"}])
def test_summary_garbled_field_fails(tmp_path, changes):
    with pytest.raises(corners.CornerError, match="garbled"):
        corners.read_summary(summary(tmp_path, "garbled.csv", **changes))


def test_summary_with_other_fields_fails(tmp_path):
    text = summary(tmp_path, "renamed.csv").read_text().replace("worst_ps", "worst_ns", 1)
    renamed = tmp_path / "renamed.csv"
    renamed.write_text(text)
    with pytest.raises(corners.CornerError, match="not the fields"):
        corners.read_summary(renamed)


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
    with pytest.raises(characterise.CharacterisationError, match="missing"):
        corners.slow_guess("near", root=tmp_path)


@pytest.mark.parametrize("present, absent", [("n40C", "125C"), ("125C", "n40C")])
def test_slow_guess_needs_the_other_slow_library(monkeypatch, tmp_path, present, absent):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"etlow_ss_{present}_0v72.lib").write_text("")
    monkeypatch.setattr(liberty, "default_tables", lambda path: {})
    with pytest.raises(characterise.CharacterisationError, match=f"etlow_ss_{absent}_0v72.lib is missing"):
        corners.slow_guess("near", root=tmp_path)


def slow_libraries(monkeypatch, tmp_path, cold_slower):
    """Two slow libraries of one probe arc, in ns and pF, one three times slower than the other at the
    first slew of the index."""
    slow = {"cell": [[1.0, 2.0], [5.0, 6.0]], "transition": [[0.5, 1.0], [3.0, 4.0]]}
    fast = {"cell": [[0.4, 0.8], [2.0, 3.0]], "transition": [[0.2, 0.4], [1.0, 2.0]]}
    found = {}
    for name, figures in (("etlow_ss_n40C_0v72.lib", slow if cold_slower else fast),
                          ("etlow_ss_125C_0v72.lib", fast if cold_slower else slow)):
        found[name] = {("etlow_probe", "A", "negative_unate", f"{prefix}{edge}{suffix}"): ((0.01, 0.1), (0.001, 0.01), values)
                       for edge in ("rise", "fall")
                       for prefix, suffix, values in (("cell_", "", figures["cell"]), ("", "_transition", figures["transition"]))}
    (tmp_path / "lib").mkdir()
    for name in found:
        (tmp_path / "lib" / name).write_text("")
    monkeypatch.setattr(liberty, "default_tables", lambda path: found[path.name])
    return corners.slow_guess("near", root=tmp_path)


# 3 x (2 + 1) ns plus the 19.2 ps end of the pilot ramp is 9.019 ns, rounded up to two digits
@pytest.mark.parametrize("cold_slower", [True, False])
@pytest.mark.parametrize("load, stop", [(1e-14, 9.1e-9), (5.5e-15, 6.8e-9), (1e-15, 4.6e-9), (1e-13, 9.1e-9),
                                        (1e-16, 4.6e-9)])
def test_slow_guess_from_the_slower_library(monkeypatch, tmp_path, cold_slower, load, stop):
    guess = slow_libraries(monkeypatch, tmp_path, cold_slower)
    assert guess(ARC, "rise", load) == pytest.approx(stop, rel=1e-9, abs=0)
    assert guess(ARC, "fall", load) == pytest.approx(stop, rel=1e-9, abs=0)


def test_slow_guess_of_an_arc_the_libraries_lack_fails(monkeypatch, tmp_path):
    guess = slow_libraries(monkeypatch, tmp_path, True)
    other = characterise.arcs_of(characterise.Subject("etlow_other", ("A",), "Y", "(!A)", "", 1.0, 2e-14))[0]
    with pytest.raises(characterise.CharacterisationError, match="hold no"):
        guess(other, "rise", 1e-14)
