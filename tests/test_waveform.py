import dataclasses
import glob
import tomllib
from pathlib import Path

import numpy as np
import pytest

from etlow import chain, characterise, edges, liberty, pending, waveform
from etlow.characterise import Condition
from etlow.drive import RAMP, Drive, transition

from probes import small_library

NEAR = Condition("tt", 25, 0.8)


def probe_drive() -> Drive:
    levels = (0.0, 0.2, 0.5, 0.8, 1.0)
    rise = ((0.0, 3.1e-12, 7.2e-12, 13.1e-12, 26.3e-12), (0.0, 5.7e-12, 15.4e-12, 25.7e-12, 49.1e-12))
    fall = ((0.0, 2.3e-12, 6.4e-12, 12.3e-12, 20.9e-12), (0.0, 4.1e-12, 13.6e-12, 24.1e-12, 39.7e-12))
    return Drive("probe_inv_A", levels, (1e-11, 2e-11), rise, fall)


# LOAD SEARCH

def test_edge_slews_hold_the_index_and_three_rows_inside_each_interval():
    found = waveform.edge_slews([1e-10, 1.6e-9, 2.56e-8])
    assert found[0] == 1e-10 and found[4] == 1.6e-9 and found[8] == 2.56e-8 and len(found) == 9
    assert found[1:4] == pytest.approx([2e-10, 4e-10, 8e-10], rel=1e-12, abs=0)
    with pytest.raises(waveform.WaveformError, match="too dense"):
        waveform.edge_slews([1.0001e-10, 1.0002e-10])


def test_next_load_follows_the_slope_of_the_last_two_runs():
    assert waveform.next_load([(1e-15, 100e-12), (2e-15, 150e-12)], 200e-12, 1.0) == pytest.approx(3e-15, rel=1e-9, abs=0)


def test_next_load_takes_the_pilot_slope_after_one_run():
    assert waveform.next_load([(1e-15, 100e-12)], 120e-12, 10e3) == pytest.approx(3e-15, rel=1e-9, abs=0)


def test_a_falling_secant_keeps_the_pilot_slope():
    # a miss stays a test case and must stand on the pending list under this key; a pass must not
    load = waveform.next_load([(1e-15, 150e-12), (2e-15, 140e-12)], 160e-12, 10e3)
    key = "test:next_load:falling_secant"
    rows = {row.key for row in pending.read(Path(__file__).resolve().parents[1] / "signoff" / "pending")[0]}
    if load == pytest.approx(3e-15, rel=1e-9, abs=0):
        assert key not in rows, f"{key} passes now and must leave signoff/pending"
    else:
        assert key in rows, f"next load {load * 1e15:.3f} fF against 3 fF, and {key} is not on signoff/pending"


def test_a_falling_secant_steps_from_the_last_run_by_the_pilot_slope():
    # 2 fF and 20 ps more at 10 ps/fF
    assert waveform.next_load([(1e-15, 150e-12), (2e-15, 140e-12)], 160e-12, 10e3) == pytest.approx(
        4e-15, rel=1e-9, abs=0)


def test_next_load_never_goes_below_no_load():
    assert waveform.next_load([(1e-15, 100e-12), (2e-15, 150e-12)], 20e-12, 1.0) == 0.0


def test_twenty_eighty_of_a_measured_row():
    times = 100e-12 * np.array(waveform.LEVELS) ** 2
    assert waveform.twenty_eighty(times) == pytest.approx(60e-12, rel=1e-12, abs=0)


def test_crossings_that_do_not_ascend_are_refused():
    values = {f"t{k}": float(k) * 1e-12 for k in range(len(waveform.LEVELS))}
    values["t5"] = values["t4"]
    with pytest.raises(waveform.WaveformError, match="do not ascend"):
        waveform.row_times(values)


def test_rounded_times_are_those_the_library_prints():
    times = np.array([0.0, 7.2103543e-12, 1.2345678e-9])
    for value in waveform.rounded(times):
        assert value == liberty._descale(liberty.number(value * liberty.TIME_SCALE), liberty.TIME_SCALE)


# LIBERTY

def test_named_waveforms_go_back_in_as_written(tmp_path):
    path = tmp_path / "probe.lib"
    drive = probe_drive()
    small_library(path, {("probe_inv", "A"): drive})
    text = path.read_text()
    assert 'driver_waveform_rise : "probe_inv_A_rise";' in text
    assert 'driver_waveform_fall : "probe_inv_A_fall";' in text
    assert text.count("normalized_driver_waveform (") == 2
    found = liberty.driver_waveforms(path)
    assert found[("probe_inv", "A")] == drive


def test_without_drives_the_library_keeps_the_ramp(tmp_path):
    path = tmp_path / "probe.lib"
    small_library(path, None)
    assert "driver_waveform_name" not in path.read_text()
    assert liberty.driver_waveforms(path) == {}


@pytest.mark.parametrize("edit, says", [
    (('driver_waveform_name : "probe_inv_A_fall";', 'driver_waveform_name : "other_fall";'), "lacks"),
    (('            driver_waveform_fall : "probe_inv_A_fall";\n', ""), "one edge only"),
    (('"0, 0.2, 0.5, 0.8, 1"', '"0, 0.5, 0.2, 0.8, 1"'), "do not ascend"),
    (('"0, 0.0031, 0.0072, 0.0131, 0.0263"', '"0, 0.0031, 0.0131, 0.0072, 0.0263"'), "not monotonic"),
])
def test_a_garbled_waveform_in_a_library_is_refused(tmp_path, edit, says):
    path = tmp_path / "probe.lib"
    small_library(path, {("probe_inv", "A"): probe_drive()})
    text = path.read_text()
    assert edit[0] in text
    path.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(liberty.LibertyError, match=says):
        liberty.driver_waveforms(path)


# each time is written to six significant digits, so the 20 to 80 % time of the 10 ps row may be off by
# 5e-6 of 3.1 ps plus 13.1 ps, 0.081 fs
@pytest.mark.parametrize("eighty, passed", [("0.01310008", True), ("0.0131001", False), ("0.01309992", True),
                                            ("0.0130999", False)])
def test_a_row_whose_twenty_to_eighty_time_is_not_its_slew_is_refused(tmp_path, eighty, passed):
    path = tmp_path / "probe.lib"
    small_library(path, {("probe_inv", "A"): probe_drive()})
    text = path.read_text()
    path.write_text(text.replace('"0, 0.0031, 0.0072, 0.0131, 0.0263"', f'"0, 0.0031, 0.0072, {eighty}, 0.0263"'))
    if passed:
        liberty.driver_waveforms(path)
    else:
        with pytest.raises(liberty.LibertyError, match="probe_inv/A: probe_inv_A: the rise row at 10 ps"):
            liberty.driver_waveforms(path)


def test_a_row_of_another_slew_in_a_committed_library_is_refused(tmp_path):
    # the 2.2 ns row of etlow_inv_4 A rise written where its 1.186 ns row stands
    text = open("lib/etlow_tt_025C_0v80.lib").read()
    start = text.index('driver_waveform_name : "etlow_inv_4_A_rise";')
    values = text.index("values (", start)
    rows = text[values:text.index(");", values)].split("\n")[1:]
    assert len(rows) == 25
    moved = text[:values] + text[values:].replace(rows[20].rstrip(", \\"), rows[24].rstrip(", \\"), 1)
    path = tmp_path / "etlow_tt_025C_0v80.lib"
    path.write_text(moved)
    with pytest.raises(liberty.LibertyError, match="etlow_inv_4/A: etlow_inv_4_A: the rise row at 1186 ps has a 20 to "
                                                   "80 % time of 2200 ps"):
        liberty.driver_waveforms(path)


def edited_library_fails(tmp_path, edit, says):
    path = tmp_path / "probe.lib"
    small_library(path, {("probe_inv", "A"): probe_drive()})
    path.write_text(edit(path.read_text()))
    with pytest.raises(liberty.LibertyError, match=says):
        liberty.driver_waveforms(path)


def test_a_waveform_name_given_twice_is_refused(tmp_path):
    def doubled(text):
        start = text.index('    normalized_driver_waveform ("driver_waveform_template") {\n'
                           '        driver_waveform_name : "probe_inv_A_rise"')
        group = text[start:text.index("    }\n", start) + len("    }\n")]
        slower = group.replace('"0, 0.0031, 0.0072, 0.0131, 0.0263"', '"0, 0.0062, 0.0144, 0.0262, 0.0526"')
        return text.replace(group, group + slower)

    edited_library_fails(tmp_path, doubled, "the driver waveform probe_inv_A_rise is given twice")


def test_inputs_that_name_no_waveform_beside_ones_that_do_are_refused(tmp_path):
    edited_library_fails(tmp_path, lambda text: text.replace(
        'pin ("A") {', 'pin ("B") {\n            direction : input;\n        }\n        pin ("A") {'),
        "probe_inv/B names no driver waveform")


def test_rise_and_fall_waveforms_on_other_indexes_are_refused(tmp_path):
    def moved(text):
        fall = text.index('driver_waveform_name : "probe_inv_A_fall";')
        return text[:fall] + text[fall:].replace('index_1 ("0.01, 0.02");', 'index_1 ("0.01, 0.03");', 1)

    edited_library_fails(tmp_path, moved, "differ in their index")


def test_garbled_waveform_values_are_refused(tmp_path):
    path = tmp_path / "probe.lib"
    small_library(path, {("probe_inv", "A"): probe_drive()})
    path.write_text(path.read_text().replace('"0, 0.0031, 0.0072, 0.0131, 0.0263"', '"0, 0.0031, 0.0072"'))
    with pytest.raises(liberty.LibertyError, match="garbled"):
        liberty.driver_waveforms(path)


def test_a_waveform_without_a_row_at_a_slew_of_the_library_is_refused(tmp_path):
    drive = probe_drive()
    other = Drive(drive.name, drive.levels, (1e-11, 3e-11), drive.rise, drive.fall)
    with pytest.raises(liberty.LibertyError, match="no row at the library's slew 20 ps"):
        small_library(tmp_path / "probe.lib", {("probe_inv", "A"): other})


def test_an_input_without_a_waveform_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no driver waveform for probe_inv/A"):
        small_library(tmp_path / "probe.lib", {("probe_inv", "B"): probe_drive()})


# LUMPED SET-UP

def test_a_lumped_edge_is_measured_once_and_serves_every_input(monkeypatch):
    runs = []
    real = chain.run

    def counted(points, condition):
        runs.append(len(points))
        return real(points, condition)

    monkeypatch.setattr(chain, "run", counted)
    receivers = [characterise.arcs_of(characterise.own_subjects([cell])[0])[0] for cell in ("etlow_nand2_1", "etlow_inv_4")]
    found = waveform.measure(NEAR, [400e-12, 900e-12], receivers, setup=waveform.SETUPS["inv_1"])
    assert runs == [4] * waveform.ROUNDS
    assert found.drives[("etlow_nand2_1", "A")] is found.drives[("etlow_inv_4", "A")]
    assert found.drives[("etlow_inv_4", "A")].name == "etlow_inv_1_lumped"
    assert [(row.pin, row.slew, row.edge) for row in found.rows] == [
        (pin, slew, edge) for pin in ("etlow_nand2_1/A", "etlow_inv_4/A") for slew in (400e-12, 900e-12)
        for edge in ("rise", "fall")]


@pytest.mark.parametrize("cell, load", [("etlow_nand2_1", 3.162e-15), ("etlow_inv_4", 6.325e-15)])
def test_the_loaded_receiver_carries_the_middle_of_its_load_index(cell, load):
    receiver = characterise.arcs_of(characterise.own_subjects([cell])[0])[0]
    assert waveform.SETUPS["loaded"].receiver_load(receiver) == load
    assert waveform.SETUPS["receiver"].receiver_load(receiver) == 0.0
    driver = waveform.driver_arc(waveform.DRIVER)
    guide, _ = characterise.pilot([driver], NEAR)
    loaded = waveform._point(driver, (receiver,), 400e-12, "rise", 1e-15, guide, True, load)
    text = chain.chain_deck([loaded], NEAR, "probe").text
    assert f"cf1 f1 0 {load:.7g}" in text
    assert "cf1" not in chain.chain_deck([dataclasses.replace(loaded, fanout_load=0.0)], NEAR, "probe").text
    # the default leaves the receiver's output open
    open_output = waveform._point(driver, (receiver,), 400e-12, "rise", 1e-15, guide, True)
    assert open_output.fanout_load == 0.0
    assert "cf1" not in chain.chain_deck([open_output], NEAR, "probe").text


def test_inputs_that_share_an_edge_name_one_pair_of_waveforms(tmp_path):
    path = tmp_path / "probe.lib"
    drive = dataclasses.replace(probe_drive(), name="shared")
    table = liberty.Table("cell_rise", [1e-11, 2e-11], [1e-15, 2e-15], np.array([[1e-11, 2e-11], [3e-11, 4e-11]]))
    pins = [liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 2e-11), liberty.Pin("B", "input", 1e-15, 1e-15, 1e-15, 2e-11),
            liberty.Pin("Y", "output", function="(!(A&B))", max_capacitance=2e-15,
                        timings=[liberty.Timing("A", "negative_unate", [table])])]
    liberty.write(path, "probe", "tt_025C_0v80", 1.0, 0.8, 25, [1e-11, 2e-11], [liberty.CellView("probe_nand", 1.0, pins)],
                  "a test", liberty.read_header(), {("probe_nand", "A"): drive, ("probe_nand", "B"): drive})
    text = path.read_text()
    assert text.count("normalized_driver_waveform (") == 2 and text.count('driver_waveform_rise : "shared_rise";') == 2
    found = liberty.driver_waveforms(path)
    assert found[("probe_nand", "A")] == found[("probe_nand", "B")] == drive


# REPORT

def candidate(setup, definition, library, delays, kind="etlow_inv_1/A") -> waveform.Candidate:
    rows = [{"driver": f"{kind}", "chained_delay_pct": str(value), "chained_slew_pct": str(-value),
             "alone_delay_pct": "0", "alone_slew_pct": "0", "ratio": "0", "library": library} for value in delays]
    return waveform.Candidate(setup, definition, library, rows)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_median_is_the_driver_kind_farthest_from_zero(order):
    item = candidate("inv_1", "swing", "near", [1.0, 2.0, 3.0])
    item.rows += candidate("inv_1", "swing", "near", [-4.0, -5.0, -6.0], "etlow_nand2_1/A").rows
    item.rows = item.rows[::order]
    assert item.largest_median() == -5.0 and item.largest_median("slew") == 5.0
    assert item.largest_tail() == pytest.approx(5.8, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_choice_takes_the_smallest_largest_median_then_the_tail(order):
    found = [candidate("inv_1", "swing", "near", [2.0, 2.5, 3.0]), candidate("inv_1", "swing", "mid", [-1.0]),
             candidate("buf_1", "window", "near", [-2.4, -2.6]), candidate("buf_1", "window", "mid", [0.5]),
             candidate("ramp", "swing", "near", [-9.0]), candidate("ramp", "swing", "mid", [0.0])]
    assert waveform.choose(found[::order]) == ("buf_1", "window")
    # equal largest medians fall to the smaller 90th percentile
    tied = [candidate("inv_1", "swing", "near", [1.0, 2.0, 3.0]), candidate("buf_1", "window", "near", [2.0, 2.0, 2.0])]
    assert waveform.choose(tied[::order]) == ("buf_1", "window")



def test_the_shape_table_of_a_ramp():
    header, rule, rise, fall = waveform.shape_table(RAMP)
    assert header == "| Input edge | 0 % | 10 % | 20 % | 50 % | 80 % | 90 % | 95 % | 98 % | 100 % |"
    assert rule == "|---|" + "---|" * 9
    assert rise == "| rise | -0.83 | -0.67 | -0.50 | +0.00 | +0.50 | +0.67 | +0.75 | +0.80 | +0.83 |"
    assert fall == rise.replace("rise", "fall")


def test_the_libraries_take_the_choice_of_the_report():
    text = open("reports/waveform.md").read()
    chosen = text.split("The choice is the pair with the smallest largest median")[1].split("\n")[0]
    setup, definition = (part.strip("`") for part in chosen.split(": ")[1].rstrip(".").split(" with "))
    assert waveform.SETUPS[setup] == waveform.CHOSEN and characterise.CAPACITANCE == definition


# COMMITTED LIBRARIES

def test_every_input_of_our_libraries_names_its_measured_edges():
    paths = sorted(glob.glob("lib/etlow_*.lib"))
    # one library for each locked corner
    with open("signoff/etlow.limits.toml", "rb") as source:
        locked = [corner["name"] for corner in tomllib.load(source)["corner"]]
    assert sorted(Path(path).stem for path in paths) == sorted(f"etlow_{name}" for name in locked)
    for path in paths:
        # a cell left out of the library keeps the waveforms of its measured edges under its own names
        drives = edges.library_drives(path)
        inputs = {(cell, pin) for cell in characterise.LIBRARY_CELLS
                  for pin in characterise.own_subjects([cell])[0].inputs}
        assert set(drives) == inputs, path
        written = liberty.driver_waveforms(path)
        assert written and all(drives[key] == drive for key, drive in written.items()), path
        # refinement only adds points, so every input's slew index holds the base index
        cell, pin = sorted(written)[0]
        index = liberty.timing_index(path, cell)[pin][0]
        for drive in drives.values():
            base = drive.slews[::waveform.ROWS_BETWEEN + 1]
            assert drive.levels == waveform.LEVELS and set(base) <= set(index), path
            assert list(drive.slews) == waveform.edge_slews(base), path
            assert drive.rise != drive.fall, path


def test_the_twins_keep_the_straight_ramp():
    text = open("lib/twins_tt_025C_1v80.lib").read()
    assert "driver_waveform_name" not in text and "driver_waveform_rise" not in text
    assert 'index_2 ("0, 0.5, 1");' in text
    assert liberty.driver_waveforms("lib/twins_tt_025C_1v80.lib") == {}


# MEASURED EDGE

@pytest.fixture(scope="module")
def measured():
    receiver = characterise.arcs_of(characterise.own_subjects(["etlow_nand2_1"])[0])[0]
    return waveform.measure(NEAR, [60e-12, 400e-12, 900e-12], [receiver])


def test_every_row_takes_exactly_its_slew(measured):
    drive = measured.drives[("etlow_nand2_1", "A")]
    for edge in ("rise", "fall"):
        for slew in (60e-12, 400e-12, 650e-12, 900e-12):
            times = drive.times(slew, edge)
            low, high = np.interp([0.2, 0.8], drive.levels, times)
            # each time is written to 6 significant digits
            assert transition(drive.levels, times) == pytest.approx(slew, rel=0, abs=5e-6 * (low + high))


def test_a_slew_faster_than_the_driver_can_reach_is_scaled(measured):
    fast = [row for row in measured.rows if row.slew == 60e-12]
    assert fast and all(not row.reached and row.load == 0.0 and row.measured > 60e-12 for row in fast)
    reached = [row for row in measured.rows if row.slew != 60e-12]
    assert reached and all(row.reached and abs(row.measured / row.slew - 1) < 0.01 for row in reached)


def test_the_rising_edge_has_the_longer_tail(measured):
    # a rising edge nears its rail more slowly than a falling one, from the pull-up's lower drive
    drive = measured.drives[("etlow_nand2_1", "A")]
    rise, fall = drive.shape("rise")[1], drive.shape("fall")[1]
    assert np.interp(0.95, drive.levels, rise) > np.interp(0.95, drive.levels, fall)
    assert np.interp(0.95, drive.levels, rise) > 0.5 / 0.6


def test_the_edge_agrees_with_a_second_run_at_half_the_step(measured):
    row = next(row for row in measured.rows if row.slew == 400e-12 and row.edge == "fall")
    receiver = characterise.arcs_of(characterise.own_subjects(["etlow_nand2_1"])[0])[0]
    driver = waveform.driver_arc(waveform.DRIVER)
    guide, _ = characterise.pilot([driver], NEAR)
    point = waveform._point(driver, (receiver,), row.slew, "fall", row.load, guide, True,
                            waveform.CHOSEN.receiver_load(receiver))
    coarse = chain.run([point], NEAR)[0]
    fine = chain.run([dataclasses.replace(point, resolve=point.resolve / 2)], NEAR)[0]
    times = waveform.row_times(coarse)
    again = waveform.row_times(fine)
    assert waveform.twenty_eighty(times) == pytest.approx(row.measured, rel=1e-6, abs=0)
    # a miss stays a test case and must stand on the pending list under this key; a pass must not
    key = "test:edge_half_step:etlow_nand2_1/A/fall/400ps"
    rows = {row.key for row in pending.read(Path(__file__).resolve().parents[1] / "signoff" / "pending")[0]}
    if times[1:] == pytest.approx(again[1:], rel=0.01, abs=0):
        assert key not in rows, f"{key} passes now and must leave signoff/pending"
    else:
        worst = int(np.argmax(np.abs(times[1:] / again[1:] - 1))) + 1
        assert key in rows, (f"the {100 * waveform.LEVELS[worst]:g} % crossing at {times[worst] * 1e12:.4g} ps against "
                             f"{again[worst] * 1e12:.4g} ps at half the step, and {key} is not on signoff/pending")
