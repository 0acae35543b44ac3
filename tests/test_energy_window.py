"""The energy window: runs that go on until the supplies settle, their leakage, and etlow power's rewrite."""
import dataclasses

import numpy as np
import pytest

from etlow import characterise, liberty, power
from etlow.characterise import CharacterisationError

from probes import small_library


def power_library(path):
    """One two-input cell on a 2 by 3 index whose B input has two side states, each with its own energy
    tables, and a default group, as etlow lib writes them; every entry differs."""
    slews, loads = [1e-11, 2e-11], [1e-15, 2e-15, 4e-15]
    delay = liberty.Table("cell_rise", slews, loads, np.array([[1e-11, 2e-11, 3e-11], [4e-11, 5e-11, 6e-11]]))

    def energy(edge, base):
        return liberty.Table(f"{edge}_power", slews, loads, base + np.arange(6).reshape(2, 3) * 1e-16)
    powers = [liberty.InternalPower("B", [energy("rise", 1e-15), energy("fall", 2e-15)], "A"),
              liberty.InternalPower("B", [energy("rise", 3e-15), energy("fall", 4e-15)], "!A"),
              liberty.InternalPower("B", [energy("rise", 2e-15), energy("fall", 3e-15)])]
    pins = [liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 2e-11), liberty.Pin("B", "input", 1e-15, 1e-15, 1e-15, 2e-11),
            liberty.Pin("Y", "output", function="(!B)", max_capacitance=4e-15,
                        timings=[liberty.Timing("B", "negative_unate", [delay])], powers=powers)]
    view = liberty.CellView("probe_cell", 1.0, pins)
    liberty.write(path, "probe", "tt_025C_0v80", 1.0, 0.8, 25, slews, [view], "a test", liberty.read_header())

NAND = characterise.own_subjects(["etlow_nand2_1"])[0]
B_ARC = [arc for arc in characterise.arcs_of(NAND) if arc.pin == "B"][0]
CONDITION = characterise.Condition("tt", 25, 0.8)


# LEAKAGE OVER A LONGER RUN

def test_the_tail_takes_the_leakage_of_the_state_after_the_edge():
    leakage = {B_ARC.vector(0): 2e-9, B_ARC.vector(1): 6e-9}     # W; B falls into the rising output
    point = characterise.Point(B_ARC, 100e-12, 1e-15, "rise", 10e-9)
    start, _ = characterise.edge_window(point.drive, point.slew)
    figures = {"qpwr": -20e-15, "qpb": -1e-15}                  # C; the supplies deliver 21 fC
    own = characterise.internal_energy(point, figures, 0.8, leakage)
    # by hand: the mean leakage of both states over the window, and the load's C V^2
    assert own == pytest.approx(0.8 * 21e-15 - 4e-9 * (10e-9 - start) - 1e-15 * 0.64, abs=1e-21)
    grown = dataclasses.replace(point, stop=40e-9, base=10e-9)
    # B falls, so the state after the edge is B low: 2 nW over the 30 ns past the own window, and no C V^2
    assert characterise.tail_energy(grown, figures, 0.8, leakage) == pytest.approx(0.8 * 21e-15 - 2e-9 * 30e-9,
                                                                                    abs=1e-21)
    with pytest.raises(CharacterisationError):
        characterise.tail_energy(point, figures, 0.8, leakage)
    with pytest.raises(CharacterisationError):
        characterise.internal_energy(grown, figures, 0.8, leakage)


def test_a_run_past_its_window_integrates_its_tail_only_and_steps_by_its_length():
    point = characterise.Point(B_ARC, 100e-12, 1e-15, "rise", 10e-9, resolve=100e-12)
    own = characterise.arc_deck([point], CONDITION, "t").text
    assert "tran 1e-12 1e-08 0 4e-12" in own
    assert "integ i(vvpwr) from=" in own and "to=1e-08" in own
    grown = characterise.energy_deck([dataclasses.replace(point, stop=40e-9, base=10e-9)], CONDITION, "t").text
    assert "tran 2.5e-11 4e-08 0 1e-10" in grown
    assert "integ i(vvpwr) from=1e-08 to=4e-08" in grown


# THE CELL'S WINDOW

A_ARC = [arc for arc in characterise.arcs_of(NAND) if arc.pin == "A"][0]


def nand_guide(slow_pin):
    """A pilot of both inputs of etlow_nand2_1 in which the rising output of slow_pin takes 1 ns of delay
    and 2 ns of output slew at every load, and every other arc and edge 0.1 ns and 0.1 ns."""
    guide = characterise.Pilot()
    for arc in (A_ARC, B_ARC):
        for edge in ("rise", "fall"):
            delay, slew = (1e-9, 2e-9) if (arc.pin, edge) == (slow_pin, "rise") else (1e-10, 1e-10)
            guide.response[(arc.key, edge)] = [(0.5e-15, delay, slew), (10e-15, delay, slew)]
    return guide


@pytest.mark.parametrize("slow_pin", ["A", "B"])
def test_the_cell_window_is_the_latest_stop_of_any_arc_in_both_orders(slow_pin):
    guide = nand_guide(slow_pin)
    start, end = characterise.edge_window(characterise.RAMP, 100e-12)
    expected = end + 0.5 * (end - start) + 3 * 3e-9
    for arcs in ([A_ARC, B_ARC], [B_ARC, A_ARC]):
        for arc in (A_ARC, B_ARC):
            assert characterise.cell_window(arcs, guide, arc, 100e-12, 1e-15) == pytest.approx(expected, abs=1e-18)
    slow = A_ARC if slow_pin == "A" else B_ARC
    assert guide.stop(slow, "rise", 100e-12, 1e-15) == pytest.approx(expected, abs=1e-18)


def tail_case(monkeypatch, slow_pin, stops=None):
    """The energy tables of B on a 2 by 2 grid, each entry 1 fJ, with a tail of 0.25 fJ a nanosecond of run past
    the point's own window."""
    guide = nand_guide(slow_pin)
    xs, ys = [100e-12, 200e-12], [1e-15, 5e-15]
    tables = {"0_rise_energy": np.full((2, 2), 1e-15), "0_fall_energy": np.full((2, 2), 1e-15)}
    if stops is not None:
        tables.update(stops)
    ran = []

    def run(points, condition):
        ran.extend(points)
        return [{"ns": (point.stop - point.base) * 1e9} for point in points]
    monkeypatch.setattr(characterise, "run_energy_points", run)
    monkeypatch.setattr(characterise, "tail_energy", lambda point, figures, vdd, leakage: 0.25e-15 * figures["ns"])
    result, record = characterise.windowed_energy([B_ARC], [A_ARC, B_ARC], CONDITION, guide, xs, ys, tables, {})
    return result, record, ran, guide


def test_a_fast_input_takes_the_tail_up_to_its_cells_slowest_edge(monkeypatch):
    result, record, ran, guide = tail_case(monkeypatch, "A")
    assert len(ran) == 8 and record.tails == {(0, "rise"): 4, (0, "fall"): 4}
    # B's own window ends 3 * 0.2 ns after its edge, A's rising output 3 * 3 ns after: 8.4 ns more, 2.1 fJ
    assert result["0_rise_energy"][0][0] == pytest.approx(1e-15 + 0.25e-15 * 8.4, abs=1e-24)
    assert record.change[(0, "rise")] == pytest.approx(2.1e-15, abs=1e-24)
    assert all(point.base == pytest.approx(guide.stop(B_ARC, point.edge, point.slew, point.load), abs=1e-18)
               for point in ran)


def test_the_slowest_edge_of_a_cell_takes_no_tail(monkeypatch):
    result, record, ran, _ = tail_case(monkeypatch, "B")
    # B's own rising output is the slowest; its falling output runs on to it
    assert {point.edge for point in ran} == {"fall"} and record.tails[(0, "rise")] == 0
    assert result["0_rise_energy"] == pytest.approx(np.full((2, 2), 1e-15), abs=1e-24)


def test_a_point_whose_own_run_grew_takes_its_tail_from_where_it_stopped(monkeypatch):
    grown = np.full((2, 2), 1e-6)        # past every window: no tail at all
    result, record, ran, guide = tail_case(monkeypatch, "A", {"0_rise_stop": grown,
                                                              "0_fall_stop": np.full((2, 2), 0.0)})
    assert {point.edge for point in ran} == {"fall"}
    longer = np.full((2, 2), 0.0)
    longer[1][1] = guide.stop(B_ARC, "rise", 200e-12, 5e-15) + 1e-9
    _, _, ran, _ = tail_case(monkeypatch, "A", {"0_rise_stop": longer, "0_fall_stop": longer})
    grown_point = [point for point in ran if (point.edge, point.slew, point.load) == ("rise", 200e-12, 5e-15)][0]
    assert grown_point.base == pytest.approx(longer[1][1], abs=1e-18)


def test_an_energy_deck_runs_with_the_leakage_gmin():
    point = characterise.Point(B_ARC, 100e-12, 1e-15, "rise", 10e-9)
    deck = characterise.energy_deck([point], CONDITION, "t")
    assert f"gmin={characterise.LEAKAGE_GMIN:.7g}" in deck.text
    assert "gmin" not in characterise.arc_deck([point], CONDITION, "t").text


# REWRITING A LIBRARY

@pytest.mark.parametrize("when", ["A", "!A", ""])
def test_replace_values_changes_the_named_table_only(tmp_path, when):
    path = tmp_path / "probe.lib"
    power_library(path)
    groups = power.power_groups(path)
    assert sorted(groups) == [("probe_cell", "B", ""), ("probe_cell", "B", "!A"), ("probe_cell", "B", "A")]
    found = groups[("probe_cell", "B", when)]
    values = found["rise"][2] + 7e-15
    text = power.replace_values(path.read_text(), {("probe_cell", "B", when, "rise_power"): power.values_lines(values)})
    (tmp_path / "new.lib").write_text(text)
    again = power.power_groups(tmp_path / "new.lib")
    assert again[("probe_cell", "B", when)]["rise"][2] == pytest.approx(values, abs=1e-21)
    assert again[("probe_cell", "B", when)]["rise"][:2] == found["rise"][:2]
    for key, tables in groups.items():
        for edge in ("rise", "fall"):
            if (key[2], edge) != (when, "rise"):
                assert again[key][edge][2] == pytest.approx(tables[edge][2], abs=1e-21)
    assert liberty.read_library(tmp_path / "new.lib")


def test_replace_values_refuses_a_table_that_the_library_lacks(tmp_path):
    path = tmp_path / "probe.lib"
    small_library(path)
    with pytest.raises(CharacterisationError):
        power.replace_values(path.read_text(), {("nocell", "A", "", "rise_power"): ['"1");']})


def test_power_groups_refuse_a_missing_library(tmp_path):
    with pytest.raises(OSError):
        power.power_groups(tmp_path / "absent.lib")


def test_power_groups_refuse_a_table_of_the_wrong_shape(tmp_path):
    path = tmp_path / "probe.lib"
    power_library(path)
    text = path.read_text()
    start = text.index("rise_power (")
    garbled = text[:start] + text[start:].replace('index_1 ("', 'index_1 ("0.0001, ', 1)
    path.write_text(garbled)
    with pytest.raises((CharacterisationError, liberty.LibertyError)):
        power.power_groups(path)


def test_power_refuses_a_library_that_etlow_lib_did_not_name(tmp_path):
    path = tmp_path / "nokit_tt_025C_1v80.lib"
    small_library(path)
    with pytest.raises(CharacterisationError):
        power.library_subjects(path)


def test_power_refuses_a_library_whose_tails_were_added(tmp_path):
    path = tmp_path / "etlow_tt_025C_0v80.lib"
    power_library(path)
    text = path.read_text().split("\n", 1)
    path.write_text(text[0][:-len(". */")] + power.STAMP + ". */\n" + text[1])
    with pytest.raises(CharacterisationError, match="twice"):
        power.rewrite(path, tmp_path / "out.lib")


def test_power_refuses_a_library_that_etlow_lib_wrote_with_its_tails(tmp_path):
    # a library that etlow lib writes now runs its energy to each cell's window already
    path = tmp_path / "etlow_tt_025C_0v80.lib"
    power_library(path)
    text = path.read_text().split("\n", 1)
    path.write_text(text[0][:-len(". */")] + f"; {characterise.ENERGY_WINDOW_NOTE}. */\n" + text[1])
    with pytest.raises(CharacterisationError, match="twice"):
        power.rewrite(path, tmp_path / "out.lib")


def test_power_refuses_two_libraries_of_one_name(tmp_path):
    import types
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        power_library(tmp_path / folder / "etlow_tt_025C_0v80.lib")
    args = types.SimpleNamespace(library=[str(tmp_path / folder / "etlow_tt_025C_0v80.lib") for folder in ("a", "b")],
                                 out=str(tmp_path / "out"), report=None)
    with pytest.raises(CharacterisationError, match="same name"):
        power.command(args)


def test_power_refuses_a_missing_library_by_name(tmp_path):
    import types
    args = types.SimpleNamespace(library=[str(tmp_path / "etlow_tt_025C_0v80.lib")], out=None, report=None)
    with pytest.raises(CharacterisationError, match="missing"):
        power.command(args)
