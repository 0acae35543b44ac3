import argparse
import dataclasses
import shutil

import numpy as np
import pytest

from etlow import chain, characterise, edges, liberty, stage, waveform
from etlow.characterise import Condition
from etlow.drive import Drive

NEAR = Condition("tt", 25, 0.8)


def arc_of(cell: str, pin: str = "A"):
    return next(arc for arc in characterise.arcs_of(characterise.own_subjects([cell])[0]) if arc.pin == pin)


def result(delay: float, table_delay: float, slew: float = 100e-12, table_slew: float = 100e-12) -> stage.Result:
    case = stage.Case(arc_of("etlow_inv_1"), "rise", 100e-12, 0.0, 2e-15)
    return stage.Result(case, 200e-12, delay, slew, table_delay, table_slew)


def row(delay_pct: float = 0.0, slew_pct: float = 0.0, **change) -> dict:
    found = {name: "0" for name in stage.FIELDS}
    found.update(library="etlow_tt_025C_0v80", driven="measured", cell="etlow_inv_1", pin="A", when="", edge="rise",
                 driver_slew_ps="113.3", extra_ff="0", load_ff="1.512", in_slew_ps="300", delay_ps="400",
                 slew_ps="200", table_delay_ps="400", table_slew_ps="200", delay_error_pct=str(delay_pct),
                 slew_error_pct=str(slew_pct), delay_ratio=str(abs(delay_pct) / 5), slew_ratio=str(abs(slew_pct) / 5))
    found.update(change)
    return found


# GOAL

@pytest.mark.parametrize("table, passed", [(105e-12, True), (105.1e-12, False), (94.9e-12, False)])
def test_goal_of_five_percent(table, passed):
    assert (result(100e-12, table).delay_ratio <= 1) is passed
    assert (result(100e-12, 100e-12, 100e-12, table).slew_ratio <= 1) is passed


@pytest.mark.parametrize("table, passed", [(21.99e-12, True), (22.01e-12, False), (18.01e-12, True), (17.99e-12, False)])
def test_goal_of_two_picoseconds_below_forty(table, passed):
    assert (result(20e-12, table).delay_ratio <= 1) is passed


# results just past and just within each goal, on both sides of the simulation
NEAR_GOAL = [(105.1e-12, 100e-12, True), (104.9e-12, 100e-12, False), (94.9e-12, 100e-12, True),
             (95.1e-12, 100e-12, False), (22.1e-12, 20e-12, True), (21.9e-12, 20e-12, False),
             (17.9e-12, 20e-12, True), (18.1e-12, 20e-12, False)]


@pytest.mark.parametrize("table, simulated, over", NEAR_GOAL)
def test_summary_counts_a_case_just_past_the_goal(table, simulated, over):
    made = stage.rows([result(simulated, table, simulated, table)], "etlow_tt_025C_0v80", "measured")
    delay, slew = stage.summarise(made)
    assert (delay.over, slew.over) == ((1, 1) if over else (0, 0))
    assert len(stage.pending_rows(made)) == (1 if over else 0)


def test_error_is_the_table_less_the_simulation():
    assert stage.error_pct(110.0, 100.0) == pytest.approx(10.0, abs=1e-9)
    assert stage.error_pct(90.0, 100.0) == pytest.approx(-10.0, abs=1e-9)


# SUMMARY

@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_case_in_either_order(order):
    made = [row(2.0, 1.0, load_ff="1"), row(-7.5, 0.5, load_ff="2"), row(6.0, -3.0, load_ff="3")][::order]
    delay, slew = stage.summarise(made)
    assert delay.worst_pct == 7.5 and delay.worst["load_ff"] == "2" and delay.over == 2
    assert slew.worst_pct == 3.0 and slew.worst["load_ff"] == "3" and slew.over == 0
    assert delay.mean_pct == pytest.approx(15.5 / 3, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_a_pending_row_names_the_worst_case_of_its_arc(order):
    made = [row(6.0, 0.0, load_ff="1"), row(0.0, -9.0, load_ff="2"), row(1.0, 0.0, load_ff="3")][::order]
    lines = stage.pending_rows(made)
    assert len(lines) == 1
    assert lines[0].startswith("stage:tt_025C_0v80:etlow_inv_1/A/rise  ")
    assert "2 fF on the output" in lines[0] and "output slew -9.0 %" in lines[0]


@pytest.mark.parametrize("order", [1, -1])
def test_a_worse_ramp_row_of_the_same_arc_hides_no_miss(order):
    lines = stage.pending_rows([row(30.0, driven="ramp"), row(6.0)][::order])
    assert len(lines) == 1 and "delay +6.0 %" in lines[0]


def test_goal_misses_must_stand_on_the_pending_list_and_passes_must_leave_it():
    made = [row(6.0), row(1.0, pin="B"), row(9.0, pin="C", driven="ramp")]
    key = "stage:tt_025C_0v80:etlow_inv_1/A/rise"
    assert stage.pending_misses(made, {key}) == []
    assert stage.pending_misses(made, set()) == [f"{key} misses the goal and is not on the pending list"]
    stale = "stage:tt_025C_0v80:etlow_inv_1/B/rise"
    other = "stage:tt_025C_1v80:etlow_inv_1/B/rise"
    assert stage.pending_misses(made, {key, stale, other}) == [
        f"{stale} stands on the pending list, but nothing misses under it now"]


def test_no_pending_row_for_a_ramp_library_or_a_case_within_the_goal():
    assert stage.pending_rows([row(9.0, driven="ramp"), row(5.0), row(-4.9, 5.0)]) == []


# COMMITTED ROWS

@pytest.mark.parametrize("value, passed", [("402", True), ("402.1", False), ("397.9", False)])
def test_rerun_against_committed_rows_within_half_a_percent(value, passed):
    assert (stage.compare_rows([row(delay_ps=value)], [row()]) == []) is passed


@pytest.mark.parametrize("value, passed", [("1.5", True), ("1.51", False), ("0.5", True), ("0.49", False)])
def test_rerun_against_committed_rows_within_half_a_picosecond(value, passed):
    assert (stage.compare_rows([row(table_slew_ps=value)], [row(table_slew_ps="1")]) == []) is passed


def test_rows_missing_on_either_side_are_named():
    committed = [row(), row(load_ff="9"), row(library="etlow_tt_025C_1v80"), row(driven="ramp")]
    misses = stage.compare_rows([row(), row(load_ff="5")], committed)
    assert len(misses) == 2
    assert any("1.512" not in miss and "no committed row" in miss for miss in misses)
    assert any("was not rerun" in miss for miss in misses)


def test_committed_rows_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(stage.StageError, match="missing"):
        stage.read_rows(tmp_path / "none.csv")
    path = tmp_path / "stage.csv"
    stage.write_rows([row()], path)
    assert stage.read_rows(path)[0]["delay_ps"] == "400"
    for bad, says in (("delay_ps", "garbled"), ("slew_ratio", "garbled")):
        stage.write_rows([row(**{bad: "fast"})], path)
        with pytest.raises(stage.StageError, match=says):
            stage.read_rows(path)
    stage.write_rows([row(delay_ps="nan")], path)
    with pytest.raises(stage.StageError, match="not finite"):
        stage.read_rows(path)
    path.write_text("library,cell\nx,y\n")
    with pytest.raises(stage.StageError, match="lacks a field"):
        stage.read_rows(path)


# COMMAND

def arguments(library, **change):
    found = argparse.Namespace(supply="near", library=str(library), out="unused.csv", compare=None, compare_edges=None,
                               pending=None)
    vars(found).update(change)
    return found


def test_a_library_of_our_cells_without_its_edges_fails_the_stage_check(tmp_path):
    text = open("lib/etlow_tt_025C_0v80.lib").read()
    bare = "\n".join(line for line in text.splitlines() if "driver_waveform_rise" not in line
                     and "driver_waveform_fall" not in line)
    path = tmp_path / "etlow_tt_025C_0v80.lib"
    path.write_text(bare)
    assert liberty.driver_waveforms(path) == {}
    with pytest.raises(stage.StageError, match="names no measured input edge"):
        stage.command(arguments(path))


def test_a_library_without_its_edge_rows_fails_the_stage_check(tmp_path):
    path = tmp_path / "etlow_tt_025C_0v80.lib"
    shutil.copy("lib/etlow_tt_025C_0v80.lib", path)
    with pytest.raises(edges.EdgeError, match="etlow_tt_025C_0v80.edges.csv is missing"):
        stage.command(arguments(path))


# TABLES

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


def test_the_receiver_loads_of_the_near_library():
    found = liberty.timing_tables("lib/etlow_tt_025C_0v80.lib")
    made = stage.cases(found, ["etlow_inv_1"])
    assert sorted({case.load for case in made}) == pytest.approx([1.512e-15, 9.564e-15], rel=0, abs=0)
    assert len(made) == 2 * len(stage.DRIVES) * len(stage.LOADS)


def test_log_place_spans_the_index():
    index = [10e-12, 1000e-12]
    assert stage.log_place(index, 0.0) == 10e-12 and stage.log_place(index, 1.0) == 1000e-12
    assert stage.log_place(index, 0.5) == pytest.approx(100e-12, rel=1e-12, abs=0)


# CHAINS

@pytest.mark.parametrize("cell, pin, side", [("etlow_inv_1", "A", ()), ("etlow_buf_1", "A", ()),
                                             ("etlow_mux2_1", "S", (("A0", 0), ("A1", 1))),
                                             ("etlow_mux2_1", "S", (("A0", 1), ("A1", 0)))])
def test_the_stage_chain_switches_the_receiver_output_the_case_names(cell, pin, side):
    found = liberty.timing_tables("lib/etlow_tt_025C_0v80.lib")
    arc = next(arc for arc in characterise.arcs_of(characterise.own_subjects([cell])[0])
               if arc.pin == pin and arc.side == side)
    for edge in ("rise", "fall"):
        case = stage.Case(arc, edge, 200e-12, 2e-15, 3e-15)
        assert stage.chain_point(case, found, stage.driver_arc()).node_edges()[2] == edge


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


@pytest.mark.parametrize("cell, pin, source, loads, slew", [
    ("etlow_nand2_1", "B", "rise", (3e-15, 4e-15), 150e-12),
    ("etlow_inv_4", "A", "fall", (0.0, 20e-15), 150e-12),
])
def test_the_chain_stage_agrees_with_the_receiver_driven_by_the_edge_of_its_chain(cell, pin, source, loads, slew):
    # the receiver is run a second time alone, from an ideal source that carries the edge at its input in
    # the chain, so the chain's nodes, edges and measures are held to a second simulation
    receiver = arc_of(cell, pin)
    driver = arc_of("etlow_inv_1")
    stages = (driver, receiver)
    whole = chain.ChainPoint(stages, (), slew, loads, source, 10e-9, 50e-12, "stage")
    levels = waveform.measure_levels()
    edge = dataclasses.replace(whole, watch="edge", levels=levels, node=1)
    stage_values, edge_values = chain.run([whole], NEAR)[0], chain.run([edge], NEAR)[0]
    times = waveform.row_times(edge_values)
    in_slew = waveform.twenty_eighty(times)
    assert in_slew == pytest.approx(stage_values["in"], rel=1e-3, abs=0)
    own = Drive("chain", waveform.LEVELS, (in_slew,), (tuple(times),), (tuple(times),))
    out_edge = whole.node_edges()[2]
    alone = characterise.Point(receiver, in_slew, loads[1], out_edge, 10e-9, resolve=50e-12, drive=own)
    figures = characterise.run_points([alone], NEAR)[0]
    assert figures["delay"] == pytest.approx(stage_values["delay"], rel=0.005, abs=0)
    assert figures["slew"] == pytest.approx(stage_values["out"], rel=0.015, abs=0)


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
