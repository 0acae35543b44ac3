import argparse
import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from etlow import chain, characterise, edges, liberty, pending, stage, waveform
from etlow.characterise import Condition
from etlow.drive import Drive

NEAR = Condition("tt", 25, 0.8)
NEAR_LIBRARY = "lib/etlow_tt_025C_0v80.lib"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def near_tables():
    return liberty.timing_tables(NEAR_LIBRARY), liberty.pin_capacitances(NEAR_LIBRARY)


def arc_of(cell: str, pin: str = "A", side=None):
    return next(arc for arc in characterise.arcs_of(characterise.own_subjects([cell])[0])
                if arc.pin == pin and (side is None or arc.side == side))


def scored(delay: float, table_delay: float, slew: float = 100e-12, table_slew: float = 100e-12,
           driver=("etlow_inv_1", "A"), library="etlow_tt_025C_0v80") -> dict:
    """One stage row whose driver's table is exact and whose receiver's alone and chained tables agree."""
    case = stage.Case(arc_of(*driver), arc_of("etlow_nand2_1"), "rise", 2e-15, 0)
    simulated = stage.Simulated(case, 200e-12, 100e-12, 150e-12, delay, slew, (1e-9, 1.1e-9, 1.2e-9))
    item = stage.Scored(simulated, 6e-15, 100e-12, 150e-12, table_delay, table_slew, table_delay, table_slew)
    return stage.rows([item], library)[0]


def row(chained_delay_pct: float = 0.0, chained_slew_pct: float = 0.0, **change) -> dict:
    found = {name: "1" for name in stage.FIELDS}
    found.update(library="etlow_tt_025C_0v80", driver="etlow_inv_1/A", receiver="etlow_nand2_1/A/B", edge="rise",
                 beside="0", load_ff="1.512", chained_delay_pct=str(chained_delay_pct),
                 chained_slew_pct=str(chained_slew_pct), alone_delay_pct="0", alone_slew_pct="0",
                 ratio=str(max(abs(chained_delay_pct), abs(chained_slew_pct)) / 5))
    found.update(change)
    return found


# GOAL

# a stage just past and just within each goal, on both sides of the simulation
NEAR_GOAL = [(105.1e-12, 100e-12, True), (104.9e-12, 100e-12, False), (94.9e-12, 100e-12, True),
             (95.1e-12, 100e-12, False), (22.1e-12, 20e-12, True), (21.9e-12, 20e-12, False),
             (17.9e-12, 20e-12, True), (18.1e-12, 20e-12, False)]


@pytest.mark.parametrize("table, simulated, over", NEAR_GOAL)
def test_a_stage_just_past_the_goal_in_delay(table, simulated, over):
    # the driver takes no time, so the stage is the receiver alone
    item = stage.Scored(stage.Simulated(stage.Case(arc_of("etlow_inv_1"), arc_of("etlow_nand2_1"), "rise", 2e-15, 0),
                                        200e-12, 0.0, 150e-12, simulated, 100e-12, (0.0, 0.0, 0.0)),
                        6e-15, 0.0, 150e-12, table, 100e-12, table, 100e-12)
    assert (item.ratio > 1) is over
    made = stage.rows([item], "etlow_tt_025C_0v80")
    assert stage.spreads(made)[-1].over == (1 if over else 0)
    assert any(line.startswith("stage:tt_025C_0v80:etlow_inv_1/A  ") for line in stage.pending_rows(made)) is over


@pytest.mark.parametrize("table, simulated, over", NEAR_GOAL)
def test_a_stage_just_past_the_goal_in_slew(table, simulated, over):
    item = stage.Scored(stage.Simulated(stage.Case(arc_of("etlow_inv_1"), arc_of("etlow_nand2_1"), "rise", 2e-15, 0),
                                        200e-12, 0.0, 150e-12, 1e-9, simulated, (0.0, 0.0, 0.0)),
                        6e-15, 0.0, 150e-12, 1e-9, table, 1e-9, simulated)
    assert (item.ratio > 1) is over


def test_the_stage_delay_runs_from_the_driver_input_to_the_receiver_output():
    found = scored(400e-12, 410e-12)
    # driver 100 ps exact, receiver 410 against 400 ps: 10 ps of 500 ps
    assert float(found["chained_delay_pct"]) == pytest.approx(2.0, rel=1e-9, abs=0)
    assert float(found["alone_delay_pct"]) == pytest.approx(2.0, rel=1e-9, abs=0)


def test_alone_and_chained_take_the_simulated_and_the_table_slew():
    case = stage.Case(arc_of("etlow_inv_1"), arc_of("etlow_nand2_1"), "rise", 2e-15, 0)
    simulated = stage.Simulated(case, 200e-12, 100e-12, 150e-12, 400e-12, 100e-12, (0.0, 0.0, 0.0))
    slews, loads = np.array([100e-12, 200e-12, 400e-12]), np.array([1e-15, 4e-15, 16e-15])
    # receiver delay grows with slew, 1 ps per ps; driver slew table 180 ps at 6 fF and 200 ps input
    receiver = {"cell_rise": (slews, loads, np.array([[300e-12] * 3, [400e-12] * 3, [600e-12] * 3])),
                "rise_transition": (slews, loads, np.array([[90e-12] * 3, [110e-12] * 3, [150e-12] * 3]))}
    driver = {"cell_fall": (slews, loads, np.full((3, 3), 100e-12)),
              "fall_transition": (slews, loads, np.full((3, 3), 180e-12))}
    found = {("etlow_nand2_1", "A", "", "negative_unate"): receiver,
             ("etlow_inv_1", "A", "", "negative_unate"): driver}
    capacitance = {("etlow_nand2_1", "A", "fall"): 6e-15}
    item = stage.score([simulated], found, capacitance)[0]
    assert item.driver_load == 6e-15 and item.table_in == pytest.approx(180e-12, rel=1e-12, abs=0)
    assert item.alone_delay == pytest.approx(350e-12, rel=1e-12, abs=0)
    assert item.chained_delay == pytest.approx(380e-12, rel=1e-12, abs=0)
    assert item.alone_slew == pytest.approx(100e-12, rel=1e-12, abs=0)
    assert item.chained_slew == pytest.approx(106e-12, rel=1e-12, abs=0)


def test_error_is_the_table_less_the_simulation():
    assert stage.error_pct(110.0, 100.0) == pytest.approx(10.0, rel=1e-12, abs=0)
    assert stage.error_pct(90.0, 100.0) == pytest.approx(-10.0, rel=1e-12, abs=0)


# SPREADS AND PENDING ROWS

@pytest.mark.parametrize("order", [1, -1])
def test_spreads_take_the_median_and_percentiles_in_either_order(order):
    made = [row(value, -value, driver="etlow_nand2_1/B") for value in (5.0, -1.0, 2.0, 9.0, 0.0)][::order]
    spread = stage.spreads(made)[0]
    assert spread.kind == "etlow_nand2_1/B" and spread.count == 5
    assert spread.median[("chained", "delay")] == 2.0 and spread.median[("chained", "slew")] == -2.0
    assert spread.low[("chained", "delay")] == pytest.approx(-0.6, rel=1e-9, abs=0)
    assert spread.high[("chained", "delay")] == pytest.approx(7.4, rel=1e-9, abs=0)
    assert spread.over == 1                 # 9 % is past the goal, 5 % stands on it


def test_spreads_group_the_side_states_of_one_driver():
    made = [row(1.0, driver="etlow_mux2_1/S/A0&!A1"), row(3.0, driver="etlow_mux2_1/S/!A0&A1"), row(0.0)]
    kinds = {spread.kind: spread.count for spread in stage.spreads(made)}
    assert kinds == {"etlow_inv_1/A": 1, "etlow_mux2_1/S": 2, "all": 3}


def test_the_summary_gives_every_driver_kind_of_every_library():
    made = [row(1.0), row(-2.0, driver="etlow_inv_4/A"), row(4.0, library="etlow_tt_025C_1v80")]
    text = stage.summary(made, "etlow stage --probe", "build/stage/stage.csv")
    assert text.startswith("<!-- etlow stage --probe wrote this report (commit ")
    assert "| `tt_025C_0v80` | etlow_inv_4/A | 1 | -2.00 (-2.0 to -2.0) % |" in text
    assert "| `tt_025C_1v80` | all | 1 | +4.00 (+4.0 to +4.0) % |" in text


@pytest.mark.parametrize("median, listed", [(3.1, True), (2.9, False), (-3.1, True), (-2.9, False)])
def test_a_driver_kind_just_past_the_median_goal_is_listed(median, listed):
    made = [row(median + offset, 0.0, ratio="0.5") for offset in (-0.5, 0.0, 0.5)]
    lines = stage.pending_rows(made)
    assert any(line.startswith("stage:tt_025C_0v80:median:etlow_inv_1/A  ") for line in lines) is listed
    made = [row(0.0, median + offset, ratio="0.5") for offset in (-0.5, 0.0, 0.5)]
    assert any("median:etlow_inv_1/A" in line for line in stage.pending_rows(made)) is listed


@pytest.mark.parametrize("order", [1, -1])
def test_a_pending_row_names_the_worst_stage_of_its_driver(order):
    made = [row(6.0, load_ff="1"), row(0.0, -9.0, load_ff="2", receiver="etlow_inv_4/A"), row(1.0, load_ff="3"),
            row(9.5, driver="etlow_inv_4/A")][::order]
    lines = [line for line in stage.pending_rows(made) if ":median:" not in line]
    assert len(lines) == 2
    assert lines[0].startswith("stage:tt_025C_0v80:etlow_inv_1/A  2 of the 3 stages that etlow_inv_1/A drives miss")
    assert "etlow_inv_4/A (rise)" in lines[0] and "2 fF on the output" in lines[0] and "output slew -9.0 %" in lines[0]
    assert lines[1].startswith("stage:tt_025C_0v80:etlow_inv_4/A  1 of the 1 stages")


def test_goal_misses_must_stand_on_the_pending_list_and_passes_must_leave_it():
    made = [row(6.0), row(0.0, load_ff="2"), row(0.0, load_ff="3"), row(1.0, driver="etlow_buf_1/A"),
            row(-1.0, driver="etlow_inv_4/A")]
    key = "stage:tt_025C_0v80:etlow_inv_1/A"
    assert stage.pending_misses(made, {key}) == []
    assert stage.pending_misses(made, set()) == [f"{key} misses the goal and is not on the pending list"]
    stale = "stage:tt_025C_0v80:etlow_buf_1/A"
    other = "stage:tt_025C_1v80:etlow_buf_1/A"
    assert stage.pending_misses(made, {key, stale, other}) == [
        f"{stale} stands on the pending list, but nothing misses under it now"]


# COMMITTED ROWS

@pytest.mark.parametrize("value, passed", [("402", True), ("402.1", False), ("397.9", False)])
def test_rerun_against_committed_rows_within_half_a_percent(value, passed):
    assert (stage.compare_rows([row(delay_ps=value)], [row(delay_ps="400")]) == []) is passed


@pytest.mark.parametrize("value, passed", [("1.5", True), ("1.51", False), ("0.5", True), ("0.49", False)])
def test_rerun_against_committed_rows_within_half_a_picosecond(value, passed):
    assert (stage.compare_rows([row(chained_slew_ps=value)], [row(chained_slew_ps="1")]) == []) is passed


@pytest.mark.parametrize("value, passed", [("6.029", True), ("6.031", False), ("0.001", True), ("0.0011", False)])
def test_rerun_against_committed_driver_loads(value, passed):
    committed = "6" if float(value) > 1 else "0"
    assert (stage.compare_rows([row(driver_load_ff=value)], [row(driver_load_ff=committed)]) == []) is passed


def test_rows_missing_on_either_side_are_named():
    committed = [row(), row(load_ff="9"), row(library="etlow_tt_025C_1v80")]
    misses = stage.compare_rows([row(), row(load_ff="5")], committed)
    assert len(misses) == 2
    assert any("5" in miss and "no committed row" in miss for miss in misses)
    assert any("was not rerun" in miss for miss in misses)


def test_committed_rows_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(stage.StageError, match="missing"):
        stage.read_rows(tmp_path / "none.csv")
    path = tmp_path / "stage.csv"
    stage.write_rows([row(delay_ps="400")], path)
    assert stage.read_rows(path)[0]["delay_ps"] == "400"
    for bad, value, says in (("delay_ps", "fast", "garbled"), ("ratio", "x", "garbled"), ("delay_ps", "nan", "not finite"),
                             ("edge", "up", "garbled edge")):
        stage.write_rows([row(**{bad: value})], path)
        with pytest.raises(stage.StageError, match=says):
            stage.read_rows(path)
    path.write_text("library,driver\nx,y\n")
    with pytest.raises(stage.StageError, match="lacks a field"):
        stage.read_rows(path)


# CASES

def test_the_receiver_loads_and_the_receivers_beside_at_near():
    found, capacitance = liberty.timing_tables(NEAR_LIBRARY), liberty.pin_capacitances(NEAR_LIBRARY)
    made = stage.cases(found, capacitance, [arc_of("etlow_inv_1")], [arc_of("etlow_nand2_1")])
    assert [(case.edge, case.load, case.beside) for case in made] == [
        ("rise", 1.512e-15, 0), ("rise", 9.564e-15, 2), ("fall", 1.512e-15, 0), ("fall", 9.564e-15, 2)]


def capacitance_of(receiver: float) -> dict:
    return {("etlow_inv_4", "A", edge): receiver for edge in ("rise", "fall")} | {
        ("etlow_inv_1", "A", edge): 5e-15 for edge in ("rise", "fall")}


# the driver, etlow_inv_1, takes 20 fF, and each receiver beside it 5 fF
@pytest.mark.parametrize("receiver, beside", [(9.9e-15, [0, 2]), (10e-15, [0, 2]), (10.1e-15, [0, 1]),
                                              (14.9e-15, [0, 1]), (15e-15, [0, 1]), (15.1e-15, [0, 0]),
                                              (20e-15, [0, 0]), (20.1e-15, [])])
def test_receivers_beside_stay_within_the_max_capacitance_of_the_driver(receiver, beside):
    found = liberty.timing_tables(NEAR_LIBRARY)
    made = stage.cases(found, capacitance_of(receiver), [arc_of("etlow_inv_1")], [arc_of("etlow_inv_4")])
    assert [case.beside for case in made if case.edge == "rise"] == beside


TABLE = (np.array([100e-12, 200e-12, 400e-12]), np.array([1e-15, 3e-15, 9e-15]),
         np.array([[10e-12, 14e-12, 31e-12], [12e-12, 17e-12, 36e-12], [15e-12, 23e-12, 45e-12]]))


def test_lookup_off_the_grid_in_the_last_interval():
    u, v = (350e-12 - 200e-12) / 200e-12, (8e-15 - 3e-15) / 6e-15
    expected = (1 - u) * (1 - v) * 17e-12 + u * (1 - v) * 23e-12 + (1 - u) * v * 36e-12 + u * v * 45e-12
    assert stage.lookup(TABLE, 350e-12, 8e-15, "probe") == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, load", [(99e-12, 2e-15), (401e-12, 2e-15), (200e-12, 0.9e-15), (200e-12, 9.1e-15)])
def test_lookup_outside_the_index_fails(slew, load):
    with pytest.raises(stage.StageError, match="outside the index"):
        stage.lookup(TABLE, slew, load, "probe")


@pytest.mark.parametrize("slew, load, expected", [(300e-12, 12e-15, 50.75e-12), (300e-12, 0.5e-15, 11.875e-12),
                                                   (500e-12, 3e-15, 26e-12), (50e-12, 9e-15, 28.5e-12),
                                                   (350e-12, 8e-15, None)])
def test_lookup_carries_the_end_interval_on_past_the_index(slew, load, expected):
    # at 300 ps the row between 200 and 400 ps is 13.5, 20, 40.5 ps; at 3 fF the column runs 14, 17, 23 ps
    if expected is None:
        expected = stage.lookup(TABLE, slew, load, "probe")
    assert stage.lookup(TABLE, slew, load, "probe", extend=True) == pytest.approx(expected, rel=1e-12, abs=0)


def test_a_capacitance_that_the_library_lacks_fails():
    case = stage.Case(arc_of("etlow_inv_1"), arc_of("etlow_inv_4"), "rise", 2e-15, 2)
    with pytest.raises(stage.StageError, match="no fall capacitance of etlow_inv_1/A"):
        stage.driver_load(case, {("etlow_inv_4", "A", "fall"): 1e-15})


def test_log_place_spans_the_index():
    index = [10e-12, 1000e-12]
    assert stage.log_place(index, 0.0) == 10e-12 and stage.log_place(index, 1.0) == 1000e-12
    assert stage.log_place(index, 0.5) == pytest.approx(100e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("name, condition", [("etlow_tt_025C_0v80", Condition("tt", 25, 0.8)),
                                             ("etlow_ss_n40C_0v72", Condition("ss", -40, 0.72)),
                                             ("etlow_ff_125C_1v98", Condition("ff", 125, 1.98))])
def test_the_condition_of_a_library_comes_from_its_name(name, condition):
    assert stage.condition_of(f"lib/{name}.lib") == condition


@pytest.mark.parametrize("name", ["twins_tt_025C_1v80", "etlow_tt_25C_0v80", "etlow_tt_025C", "etlow_tt_025C_0v8"])
def test_a_library_of_another_name_is_refused(name):
    with pytest.raises(stage.StageError, match="not named"):
        stage.condition_of(f"lib/{name}.lib")


# MATCHED CAPACITANCE

def test_inverse_off_the_grid_and_past_either_end():
    loads, delays = [1e-15, 2e-15, 4e-15], [10e-12, 20e-12, 30e-12]
    assert stage.inverse(loads, delays, 25e-12) == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert stage.inverse(loads, delays, 15e-12) == pytest.approx(1.5e-15, rel=1e-12, abs=0)
    assert stage.inverse(loads, delays, 40e-12) == pytest.approx(6e-15, rel=1e-12, abs=0)
    assert stage.inverse(loads, delays, 5e-12) == pytest.approx(0.5e-15, rel=1e-12, abs=0)
    with pytest.raises(stage.StageError, match="does not rise"):
        stage.inverse(loads, [10e-12, 30e-12, 20e-12], 25e-12)


@pytest.mark.parametrize("last", [190e-12, 210e-12])
@pytest.mark.parametrize("order", [1, -1])
def test_the_matched_capacitance_is_the_median_over_the_drivers(order, last):
    slews, loads = np.array([100e-12, 300e-12]), np.array([1e-15, 11e-15])
    # delay 100 ps plus 10 ps per fF, and 1 ps more per 10 ps of input slew
    values = np.array([[100e-12 + 10e-12 * (load * 1e15) + 0.1 * slew for load in loads] for slew in slews])
    driver = {"cell_fall": (slews, loads, values)}
    found = {("etlow_inv_1", "A", "", "negative_unate"): driver, ("etlow_buf_1", "A", "", "positive_unate"):
             {"cell_fall": (slews, loads, values)}}
    made = []
    for delay, beside in ((170e-12, 0), (150e-12, 0), (last, 0), (400e-12, 2)):
        case = stage.Case(arc_of("etlow_inv_1"), arc_of("etlow_inv_4"), "rise", 2e-15, beside)
        made.append(stage.Simulated(case, 200e-12, delay, 1e-10, 1e-10, 1e-10, (0.0, 0.0, 0.0)))
    # 200 ps of input adds 20 ps, so 170 ps is 5 fF; the case with receivers beside is left out, and a third
    # delay of 210 ps (9 fF) moves the mean but not the median
    found_caps = stage.matched_capacitance(made[::order], found)
    assert found_caps == {("etlow_inv_4", "A", "fall"): pytest.approx(5e-15, rel=1e-9, abs=0)}


# COMMAND

def arguments(library, tmp_path, **change):
    found = argparse.Namespace(library=[str(library)], out=str(tmp_path / "stage.csv"), summary=None, compare=None,
                               pending=None)
    vars(found).update(change)
    return found


def test_a_library_of_our_cells_without_its_edges_fails_the_stage_check(tmp_path):
    text = open(NEAR_LIBRARY).read()
    bare = "\n".join(line for line in text.splitlines() if "driver_waveform_rise" not in line
                     and "driver_waveform_fall" not in line)
    path = tmp_path / "etlow_tt_025C_0v80.lib"
    path.write_text(bare)
    assert liberty.driver_waveforms(path) == {}
    with pytest.raises(stage.StageError, match="names no measured input edge"):
        stage.command(arguments(path, tmp_path))


def test_a_library_without_its_edge_rows_fails_the_stage_check(tmp_path):
    path = tmp_path / "etlow_tt_025C_0v80.lib"
    shutil.copy(NEAR_LIBRARY, path)
    with pytest.raises(edges.EdgeError, match="etlow_tt_025C_0v80.edges.csv is missing"):
        stage.command(arguments(path, tmp_path))


# CHAINS

@pytest.mark.parametrize("driver", stage.library_arcs(), ids=lambda arc: arc.key)
def test_every_driver_kind_switches_the_edges_that_the_case_names(driver, near_tables):
    found, capacitance = near_tables
    receiver = arc_of("etlow_nor3_1", "B")
    for edge in ("rise", "fall"):
        case = stage.Case(driver, receiver, edge, 3e-15, 2)
        point = stage.chain_point(case, found, capacitance, stage.shaper_arc())
        assert point.node_edges()[2:] == [case.driver_edge, edge]
        assert point.tap == 2 and len(point.fanout) == 2 and point.watch == "pair"


def test_the_receivers_beside_hang_on_the_driver_output():
    point = chain.ChainPoint((arc_of("etlow_inv_1"),) * 3, (arc_of("etlow_inv_4"),) * 2, 1e-10, (1e-15,) * 3, "rise",
                             1e-9, 1e-10, "pair", tap=2)
    text = chain.chain_deck([point], NEAR, "probe").text
    assert "xf1 n2 VGND VNB VPB VPWR f1 etlow_inv_4" in text and "xf2 n2 VGND VNB VPB VPWR f2 etlow_inv_4" in text
    # without a tap they hang on the last node
    assert "xf1 n3 VGND VNB VPB VPWR f1 etlow_inv_4" in chain.chain_deck([dataclasses.replace(point, tap=0)], NEAR,
                                                                            "probe").text


def test_node_edges_follow_each_stage_sense():
    point = chain.ChainPoint((arc_of("etlow_inv_1"), arc_of("etlow_buf_1"), arc_of("etlow_nand2_1")), (), 1e-10,
                             (1e-15,) * 3, "rise", 1e-9, 1e-10, "stage")
    assert point.node_edges() == ["rise", "fall", "fall", "rise"]


def test_a_chain_deck_refuses_mixed_chains_and_short_loads():
    first = chain.ChainPoint((arc_of("etlow_inv_1"), arc_of("etlow_inv_1")), (), 1e-10, (1e-15, 1e-15), "rise",
                             1e-9, 1e-10, "stage")
    other = dataclasses.replace(first, stages=(arc_of("etlow_inv_1"), arc_of("etlow_buf_1")))
    with pytest.raises(chain.ChainError, match="one chain only"):
        chain.chain_deck([first, other], NEAR, "probe")
    with pytest.raises(chain.ChainError, match="1 loads for 2 stages"):
        chain.chain_deck([dataclasses.replace(first, loads=(1e-15,))], NEAR, "probe")
    with pytest.raises(chain.ChainError, match="no chain measurement"):
        chain.chain_deck([dataclasses.replace(first, watch="power")], NEAR, "probe")


@pytest.mark.parametrize("driver, receiver, edge, load, miss", [
    (("etlow_inv_1", "A"), ("etlow_nand2_1", "B"), "rise", 4e-15, None),
    (("etlow_nand2_1", "B"), ("etlow_inv_4", "A"), "fall", 20e-15, "test:stage_pair:etlow_nand2_1/B>etlow_inv_4/A/fall"),
])
def test_the_pair_agrees_with_the_receiver_driven_by_the_edge_of_its_chain(near_tables, driver, receiver, edge, load,
                                                                           miss):
    # the receiver is run a second time alone, from an ideal source that carries the edge at its input in
    # the chain, so the pair's nodes, edges and measures are held to a second simulation
    found, capacitance = near_tables
    case = stage.Case(arc_of(*driver), arc_of(*receiver), edge, load, 0)
    point = stage.chain_point(case, found, capacitance, stage.shaper_arc())
    captured = dataclasses.replace(point, watch="edge", levels=waveform.measure_levels(), node=2)
    pair, edge_values = chain.run([point], NEAR)[0], chain.run([captured], NEAR)[0]
    times = waveform.row_times(edge_values)
    in_slew = waveform.twenty_eighty(times)
    assert in_slew == pytest.approx(pair["in"], rel=1e-3, abs=0)
    own = Drive("chain", waveform.LEVELS, (in_slew,), (tuple(times),), (tuple(times),))
    alone = characterise.Point(case.receiver, in_slew, case.load, edge, point.stop, resolve=point.resolve, drive=own)
    figures = characterise.run_points([alone], NEAR)[0]
    assert figures["delay"] == pytest.approx(pair["delay"], rel=0.005, abs=0)
    # the tail times are the edge's own crossings
    assert pair["tail1"] - pair["tail0"] == pytest.approx(np.interp(0.9, waveform.LEVELS, times) - np.interp(
        0.5, waveform.LEVELS, times), rel=0.01, abs=0)
    # a miss stays a test case and must stand on the pending list under its key; a pass must not
    rows = {row.key for row in pending.read(ROOT / "signoff" / "pending")[0]}
    agrees = figures["slew"] == pytest.approx(pair["out"], rel=0.015, abs=0)
    if miss is None:
        assert agrees, f"output slew {figures['slew'] * 1e12:.4g} ps alone against {pair['out'] * 1e12:.4g} ps"
    elif agrees:
        assert miss not in rows, f"{miss} passes now and must leave signoff/pending"
    else:
        assert miss in rows, (f"output slew {figures['slew'] * 1e12:.4g} ps alone against {pair['out'] * 1e12:.4g} ps, "
                              f"and {miss} is not on signoff/pending")


# LIBRARY TABLES

def two_state_library(path, second_when="A"):
    tables = [liberty.Table(name, [1e-11, 2e-11], [1e-15, 2e-15], np.array([[1e-11, 2e-11], [3e-11, 4e-11]]) * scale)
              for name, scale in (("cell_rise", 1), ("cell_fall", 2), ("rise_transition", 3), ("fall_transition", 4))]
    pins = [liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 2e-11), liberty.Pin("B", "input", 1e-15, 1e-15, 1e-15, 2e-11),
            liberty.Pin("Y", "output", function="(!(A&B))", max_capacitance=2e-15,
                        timings=[liberty.Timing("B", "negative_unate", tables, "A", "A == 1'b1"),
                                 liberty.Timing("B", "negative_unate", [dataclasses.replace(table, values=table.values * 10)
                                                                        for table in tables], second_when, "")])]
    liberty.write(path, "probe", "tt_025C_0v80", 1.0, 0.8, 25, [1e-11, 2e-11],
                  [liberty.CellView("probe_nand", 1.0, pins)], "a test", liberty.read_header())


def test_timing_tables_are_read_in_seconds_and_farads_by_state(tmp_path):
    path = tmp_path / "probe.lib"
    two_state_library(path, "")
    found = liberty.timing_tables(path)
    assert set(found) == {("probe_nand", "B", "A", "negative_unate"), ("probe_nand", "B", "", "negative_unate")}
    slews, loads, values = found[("probe_nand", "B", "A", "negative_unate")]["cell_fall"]
    assert list(slews) == [1e-11, 2e-11] and list(loads) == [1e-15, 2e-15]
    assert values == pytest.approx(np.array([[2e-11, 4e-11], [6e-11, 8e-11]]), rel=1e-12, abs=0)
    assert found[("probe_nand", "B", "", "negative_unate")]["rise_transition"][2][1, 0] == pytest.approx(9e-10, rel=1e-12, abs=0)


def test_two_timing_groups_of_one_state_are_refused(tmp_path):
    path = tmp_path / "probe.lib"
    two_state_library(path, "A")
    with pytest.raises(liberty.LibertyError, match="two negative_unate timing groups from B"):
        liberty.timing_tables(path)
