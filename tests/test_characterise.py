import dataclasses
import glob
import re
import types

import numpy as np
import pytest
from liberty.parser import parse_liberty

from etlow import characterise, cli, kit, liberty, tables, views, waveform

from probes import small_library

LIBRARIES = sorted(glob.glob("lib/*.lib") + glob.glob("lib/sample/*.lib"))


# HEADER

def test_written_header_equals_the_kit_header(tmp_path):
    path = tmp_path / "probe.lib"
    small_library(path)
    assert liberty.read_header(path) == liberty.read_header(kit.twin_liberty())


def test_header_reader_fails_on_a_missing_field(tmp_path):
    path = tmp_path / "short.lib"
    small_library(path)
    path.write_text(path.read_text().replace("slew_derate_from_library", "slew_derate_elsewhere"))
    with pytest.raises(liberty.LibertyError, match="slew_derate_from_library"):
        liberty.read_header(path)


def test_header_reader_fails_on_garbled_file(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("x") {\n time_unit : ;\n cell ("a") {\n')
    with pytest.raises(liberty.LibertyError):
        liberty.read_header(path)


def test_driver_waveform_is_our_ramp(tmp_path):
    path = tmp_path / "probe.lib"
    small_library(path)
    text = path.read_text()
    assert '"0, 0.00833333, 0.0166667"' in text          # 10 ps: full swing in 10 / 0.6 ps


# ARCS OF WRITTEN LIBRARIES

def test_every_input_has_arc():
    assert LIBRARIES, "no Liberty file under lib/"
    for path in LIBRARIES:
        check_arcs(path)


def test_arc_check_fails_on_a_missing_arc(tmp_path):
    path = tmp_path / "probe.lib"
    small_library(path)
    text = path.read_text().replace("function : \"(!A)\"", "function : \"(!(A&B))\"")
    text = text.replace('pin ("A") {', 'pin ("B") {\n            direction : input;\n        }\n        pin ("A") {')
    path.write_text(text)
    with pytest.raises(AssertionError, match="no arc from B"):
        check_arcs(path)


def check_arcs(path):
    library = parse_liberty(open(path).read())
    for cell in library.get_groups("cell"):
        pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
        inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
        outputs = [name for name, pin in pins.items() if pin["direction"] == "output"]
        assert len(outputs) == 1
        output = pins[outputs[0]]
        function = str(output["function"]).strip('"')
        arcs = {}
        for timing in output.get_groups("timing"):
            arcs.setdefault(str(timing["related_pin"]).strip('"'), set()).add(str(timing["timing_sense"]))
        for pin in inputs:
            assert pin in arcs, f"{cell.args[0]}: no arc from {pin}"
            assert arcs[pin] == expected_senses(function, inputs, pin), f"{cell.args[0]}: {pin}"


def expected_senses(function, inputs, pin):
    """The senses of a pin over the side states in which it switches the output."""
    senses = set()
    others = [name for name in inputs if name != pin]
    for state in range(2 ** len(others)):
        side = {name: (state >> k) & 1 for k, name in enumerate(others)}
        low = characterise.evaluate(function, {**side, pin: 0})
        high = characterise.evaluate(function, {**side, pin: 1})
        if low != high:
            senses.add("positive_unate" if high else "negative_unate")
    return senses


# FUNCTIONS AND ARCS

def subject(function, inputs):
    return characterise.Subject("probe", tuple(inputs), "Y", function, "", 1.0, 1e-14)


def test_arcs_of_nand_are_negative_with_side_high():
    arcs = characterise.arcs_of(subject("(!(A&B))", "AB"))
    assert [(arc.pin, arc.side, arc.sense) for arc in arcs] == [
        ("A", (("B", 1),), "negative_unate"), ("B", (("A", 1),), "negative_unate")]


def test_arcs_refuse_an_input_that_never_matters():
    with pytest.raises(characterise.CharacterisationError, match="never changes"):
        characterise.arcs_of(subject("(!A)", "AB"))


def test_arcs_of_a21oi_b1_take_every_side_state():
    arcs = [arc for arc in characterise.arcs_of(subject("(!((A1&A2)|B1))", ["A1", "A2", "B1"])) if arc.pin == "B1"]
    assert [arc.when for arc in arcs] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert arcs[1].sdf_cond == "A1 == 1'b0 && A2 == 1'b1"
    assert {arc.sense for arc in arcs} == {"negative_unate"}


def test_arcs_of_mux_select_split_by_sense():
    arcs = [arc for arc in characterise.arcs_of(subject("((A0&!S)|(A1&S))", ["A0", "A1", "S"])) if arc.pin == "S"]
    assert [(arc.when, arc.sense) for arc in arcs] == [("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")]


def test_evaluate_refuses_unknown_names():
    with pytest.raises(characterise.CharacterisationError):
        characterise.evaluate("(!C)", {"A": 1})


def test_corner_names():
    assert characterise.corner_name("tt", 25, 0.8) == "tt_025C_0v80"
    assert characterise.corner_name("ss", -40, 0.72) == "ss_n40C_0v72"
    assert characterise.corner_name("ff", 125, 1.8) == "ff_125C_1v80"


# KITS

def test_unknown_kit_fails_clearly():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit_root("nokit")


def test_unknown_kit_fails_the_command(tmp_path, capsys):
    assert cli.main(["lib", "--twins", "--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_model_section_is_read_file_by_file():
    block = kit.model_block("tt")
    assert ".lib" not in block.split()
    assert re.search(r"^\.include \S+/continuous/models_fet\.spice$", block, re.MULTILINE)
    with pytest.raises(kit.KitError, match="no model section"):
        kit.corner_section("nocorner")


# VERILOG DELAYS

def test_verilog_delays_are_the_middle_entries_of_the_near_library():
    from etlow import cells
    path = views.near_library()
    library = parse_liberty(path.read_text())
    written = [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")]
    assert written
    for name in written:
        text = open(f"verilog/{name}.v").read()
        found = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+):[\d.]+:[\d.]+, ([\d.]+):[\d.]+:[\d.]+\);", text)
        delays = liberty.verilog_delays(path, name)
        assert {pin for pin, *_ in found} == set(cells.CELLS[name].inputs) == set(delays)
        for pin, output, rise, fall in found:
            assert float(rise) == pytest.approx(delays[pin][0], rel=1e-3, abs=0)
            assert float(fall) == pytest.approx(delays[pin][1], rel=1e-3, abs=0)


def test_middle_entry_is_taken_from_the_geometric_middle(tmp_path):
    path = tmp_path / "probe.lib"
    table = liberty.Table("cell_rise", [1e-11, 1e-10, 2e-10, 1e-9], [1e-15, 3e-15, 1e-14],
                          np.arange(12.0).reshape(4, 3) * 1e-11)
    fall = liberty.Table("cell_fall", table.slews, table.loads, table.values * 2)
    pin_a = liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 1e-9)
    pin_y = liberty.Pin("Y", "output", function="(!A)", max_capacitance=1e-14,
                        timings=[liberty.Timing("A", "negative_unate", [table, fall])])
    liberty.write(path, "probe", "tt_025C_0v80", 1.0, 0.8, 25, [1e-11, 1e-9], [liberty.CellView("probe", 1.0, [pin_a, pin_y])],
                  "a test", liberty.read_header())
    rise, fall_delay = liberty.verilog_delays(path, "probe")["A"]
    assert (rise, fall_delay) == (pytest.approx(0.04, rel=1e-6, abs=0), pytest.approx(0.08, rel=1e-6, abs=0))     # slew 100 ps, load 3 fF
    assert liberty.verilog_delays(path, "absent") is None


def test_arc_check_fails_on_a_wrong_sense(tmp_path):
    path = tmp_path / "probe.lib"
    small_library(path)
    path.write_text(path.read_text().replace("negative_unate", "positive_unate"))
    with pytest.raises(AssertionError, match="probe_inv"):
        check_arcs(path)


# DEFAULT GROUPS

def two_state_result(order):
    subject_b1 = subject("(!((A1&A2)|B1))", ["A1", "A2", "B1"])
    arcs = [arc for arc in characterise.arcs_of(subject_b1) if arc.pin == "B1"][:2]
    grid = type("Grid", (), {"xs": [1e-11, 2e-11], "ys": [1e-15, 2e-15]})()
    slow_first = {"delay": np.array([[3.0, 1.0], [1.0, 1.0]]), "slew": np.array([[30.0, 10.0], [10.0, 10.0]])}
    slow_second = {"delay": np.array([[2.0, 4.0], [1.0, 1.0]]), "slew": np.array([[20.0, 40.0], [10.0, 10.0]])}
    states = [slow_first, slow_second] if order == 0 else [slow_second, slow_first]
    found = {}
    for k, state in enumerate(states):
        for edge in ("rise", "fall"):
            found[f"{k}_{edge}_delay"] = state["delay"] * 1e-9
            found[f"{k}_{edge}_slew"] = state["slew"] * 1e-9
            found[f"{k}_{edge}_energy"] = np.full((2, 2), 1e-15 * (k + 1))
    if order == 1:
        arcs = arcs[::-1]
    return characterise.PinResult(arcs, grid, found, {})


@pytest.mark.parametrize("order", [0, 1])
def test_default_group_takes_the_slowest_state_point_by_point(order):
    timings, powers = characterise.pin_groups(two_state_result(order))
    assert [timing.when for timing in timings][-1] == ""
    default = {table.name: table.values for table in timings[-1].tables}
    assert default["cell_rise"] == pytest.approx(np.array([[3.0, 4.0], [1.0, 1.0]]) * 1e-9, rel=1e-9, abs=0)
    assert default["rise_transition"] == pytest.approx(np.array([[30.0, 40.0], [10.0, 10.0]]) * 1e-9, rel=1e-9, abs=0)
    assert len([timing for timing in timings if timing.when]) == 2
    assert powers[-1].when == ""
    assert powers[-1].tables[0].values == pytest.approx(np.full((2, 2), 1.5e-15), rel=1e-9, abs=0)


# PIN CAPACITANCE

def test_a_linear_capacitor_on_the_input_adds_itself_to_every_definition():
    # the input is an ideal source, so the inverter draws the same charge with and without the capacitor,
    # and a linear 5 fF takes 5 fF times the swing in the whole edge and in its 20 to 80 % window alike
    inverter = characterise.own_subjects(["etlow_inv_1"])[0]
    netlist = (inverter.netlist.strip() + "\n.subckt probe_inv A VGND VNB VPB VPWR Y\n"
               "x1 A VGND VNB VPB VPWR Y etlow_inv_1\ncx A VGND 5f\n.ends probe_inv")
    probe = dataclasses.replace(inverter, name="probe_inv", netlist=netlist)
    condition = characterise.Condition("tt", 25, 0.8)
    found = {}
    for subject in (inverter, probe):
        arcs = characterise.arcs_of(subject)
        guide, _ = characterise.pilot(arcs, condition)
        found[subject.name] = characterise.pin_capacitances(arcs, condition, guide, 300e-12)
    for edge in ("rise", "fall"):
        own, added = found["etlow_inv_1"][("etlow_inv_1", "A", edge)], found["probe_inv"][("probe_inv", "A", edge)]
        for definition in ("swing", "window"):
            assert added[definition] - own[definition] == pytest.approx(5e-15, rel=2e-3, abs=0)
        # the receiver's Miller charge comes mostly inside the window
        assert 0.5 < own["window"] / own["swing"] < 1.5


def test_the_library_writes_the_definition_that_it_is_given(monkeypatch, tmp_path):
    inverter = characterise.own_subjects(["etlow_inv_1"])[0]
    arc = characterise.arcs_of(inverter)[0]
    charges = {("etlow_inv_1", "A", edge): {"swing": 4e-15, "window": 3e-15} for edge in ("rise", "fall")}
    result = characterise.PinResult([arc], None, {}, {})
    monkeypatch.setattr(characterise, "pilot", lambda arcs, condition, first=None: (characterise.Pilot(), [1e-10, 2e-10]))
    monkeypatch.setattr(characterise, "leakage", lambda subjects, condition: {"etlow_inv_1": {}})
    monkeypatch.setattr(characterise, "characterise_pin", lambda *args: result)
    monkeypatch.setattr(characterise, "pin_capacitances", lambda *args: charges)
    monkeypatch.setattr(characterise, "_view", lambda subject, results, capacitance, slews, static:
                        types.SimpleNamespace(name=subject.name, capacitance=capacitance))
    written = []
    monkeypatch.setattr(liberty, "write", lambda path, library, corner, process, vdd, temp, slews, views, *rest:
                        written.append(views[0].capacitance[("etlow_inv_1", "A", "rise")]))
    monkeypatch.setattr(liberty, "read_header", lambda: {})
    condition = characterise.Condition("tt", 25, 0.8)
    for capacitance, expected in (("swing", 4e-15), ("window", 3e-15)):
        written.clear()
        characterise.characterise_library([inverter], condition, "probe", tmp_path / "probe.lib", "a test",
                                          capacitance=capacitance)
        assert written == [expected]


# UNSEEN-POINT VERDICT

@pytest.mark.parametrize("ratios, passed", [((1.0, 0.5), True), ((0.5, 1.0), True), ((1.0001, 0.5), False),
                                            ((0.5, 1.0001), False)])
def test_a_pin_passes_up_to_a_worst_ratio_of_exactly_one(ratios, passed):
    worst = {name: tables.Worst(name, ratio, 1e-10, 1e-10, 1e-11, 1e-15)
             for name, ratio in zip(("0_rise_delay", "0_fall_slew"), ratios)}
    assert characterise.PinResult([], None, {}, worst).passed is passed


# COMMITTED LIBRARIES

def pending_keys():
    from etlow import pending
    return {row.key for row in pending.read("signoff/pending")[0]}


def test_committed_libraries_pass_the_unseen_gate():
    assert LIBRARIES
    for path in LIBRARIES:
        assert characterise.committed_gate(path, pending_keys()) == []


def summarised_library(tmp_path, ratio, written="1"):
    path = tmp_path / "probe.lib"
    small_library(path)
    fields = ",".join(characterise.SUMMARY_FIELDS)
    path.with_suffix(".csv").write_text(f"{fields}\nprobe_inv,A,1,2,2,0,0_rise_delay,1.0,0.5,{ratio},{written}\n")
    return path


def test_committed_gate_limits(tmp_path):
    assert characterise.committed_gate(summarised_library(tmp_path, "0.999"), set()) == []
    assert "1.001 of its unseen-point bound" in characterise.committed_gate(summarised_library(tmp_path, "1.001"), set())[0]


def test_committed_gate_refuses_garbled_and_missing_input(tmp_path):
    assert "garbled" in characterise.committed_gate(summarised_library(tmp_path, "abc"), set())[0]
    path = summarised_library(tmp_path, "0.5")
    path.with_suffix(".csv").unlink()
    assert "missing" in characterise.committed_gate(path, set())[0]


def test_committed_gate_wants_left_out_cells_listed(tmp_path):
    path = summarised_library(tmp_path, "1.5", written="0")
    misses = characterise.committed_gate(path, set())
    assert any("left out but is in the library" in miss for miss in misses)
    assert any("not on the pending list" in miss for miss in misses)


# CACHE

def test_second_lib_run_starts_no_ngspice(tmp_path, monkeypatch):
    from test_spice import counting_shim
    log = tmp_path / "starts.txt"
    shim_dir = tmp_path / "shim"
    shim_dir.mkdir()
    counting_shim(shim_dir, log)
    monkeypatch.setenv("PATH", f"{shim_dir}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("ETLOW_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(characterise, "LIBRARY_CELLS", ["etlow_inv_1"])
    monkeypatch.setattr(characterise, "SLEW_POINTS", 3)
    monkeypatch.setattr(characterise, "LOAD_POINTS", 3)
    monkeypatch.setattr(characterise, "MAX_ADDED", 0)
    arguments = ["lib", "--supply", "nom", "--out", str(tmp_path / "lib")]
    assert cli.main(arguments) == 0
    cold = log.read_text().splitlines()
    assert len(cold) > 3
    first = (tmp_path / "lib" / "etlow_tt_025C_1v80.lib").read_text()
    log.write_text("")
    assert cli.main(arguments) == 0
    assert log.read_text() == ""
    assert (tmp_path / "lib" / "etlow_tt_025C_1v80.lib").read_text() == first


def test_our_libraries_measure_their_edges_and_the_twins_keep_the_ramp(tmp_path, monkeypatch):
    from etlow import lib
    seen, indexes, capacitances, firsts = {}, {}, {}, {}

    def characterise_library(subjects, condition, library, path, generator, measure_edges=None, index_subjects=None,
                             capacitance="swing", first=None):
        seen[library] = measure_edges
        firsts[library] = first
        indexes[library] = (len(subjects), index_subjects and len(index_subjects))
        capacitances[library] = capacitance
        return characterise.LibraryResult(library, path, [], {}, [], None)

    monkeypatch.setattr(characterise, "characterise_library", characterise_library)
    monkeypatch.setattr(characterise, "report_lines", lambda result, condition: [])
    monkeypatch.setattr(characterise, "write_summary", lambda result, path: None)
    setups = []
    monkeypatch.setattr(lib, "edge_measure", lambda setup: setups.append(setup) or "measure")
    assert cli.main(["lib", "--supply", "near", "--out", str(tmp_path)]) == 0
    assert cli.main(["lib", "--twins", "--out", str(tmp_path)]) == 0
    assert seen == {"etlow_tt_025C_0v80": "measure", "twins_tt_025C_1v80": None}
    assert setups == [waveform.CHOSEN]
    assert cli.main(["lib", "--supply", "near", "--setup", "ramp", "--out", str(tmp_path)]) == 0
    assert seen["etlow_tt_025C_0v80"] is None
    assert cli.main(["lib", "--supply", "near", "--corner", "slow", "--temp", "-40", "--setup", "buf_1",
                     "--out", str(tmp_path)]) == 0
    assert "etlow_ss_n40C_0v72" in seen and "etlow_ss_125C_0v72" not in seen
    assert setups[-1] == waveform.SETUPS["buf_1"]
    assert cli.main(["lib", "--supply", "near", "--corner", "slow", "--temp", "25", "--out", str(tmp_path)]) == 1
    # a sample of cells takes the slew index of the whole library
    assert indexes["etlow_tt_025C_0v80"] == (7, None)
    assert cli.main(["lib", "--supply", "near", "--cells", "etlow_inv_1", "etlow_mux2_1", "--out", str(tmp_path)]) == 0
    assert indexes["etlow_tt_025C_0v80"] == (2, 7)
    assert cli.main(["lib", "--supply", "near", "--cells", "etlow_xor2_1", "--out", str(tmp_path)]) == 1
    # the twins keep the charge over the swing, as the kit defines it; our cells take the chosen definition
    assert capacitances["twins_tt_025C_1v80"] == "swing"
    for definition, expected in (("swing", "swing"), ("window", "window")):
        monkeypatch.setattr(characterise, "CAPACITANCE", definition)
        assert cli.main(["lib", "--supply", "near", "--out", str(tmp_path)]) == 0
        assert capacitances["etlow_tt_025C_0v80"] == expected
        assert cli.main(["lib", "--twins", "--out", str(tmp_path)]) == 0
        assert capacitances["twins_tt_025C_1v80"] == "swing"
    # the skewed libraries of near, and their pilots from the corner study's slow guess
    from etlow import corners
    monkeypatch.setattr(characterise, "slow_guess", lambda supply, root=".": f"slow guess of {supply}")
    seen.clear()
    assert cli.main(["lib", "--supply", "near", "--corner", "skewed", "--out", str(tmp_path)]) == 0
    assert sorted(seen) == sorted(f"etlow_{process}_{temp}C_{vdd}" for process in ("sf", "fs")
                                  for temp in ("n40", "125") for vdd in ("0v72", "0v88"))
    assert {firsts[name] for name in seen} == {"slow guess of near"}
    seen.clear()
    assert cli.main(["lib", "--supply", "near", "--corner", "skewed", "--only", "fs_125C_0v88", "sf_n40C_0v72",
                     "--out", str(tmp_path)]) == 0
    assert sorted(seen) == ["etlow_fs_125C_0v88", "etlow_sf_n40C_0v72"]
    assert cli.main(["lib", "--supply", "near", "--corner", "slow", "--out", str(tmp_path)]) == 0
    assert firsts["etlow_ss_n40C_0v72"] is None and firsts["etlow_ss_125C_0v72"] is None
    assert firsts["etlow_tt_025C_0v80"] is None


# DECKS OF run_points

@pytest.mark.parametrize("fine, step, options", [(None, "2.5e-12", "reltol=1e-3"), (False, "2.5e-12", "reltol=1e-3"),
                                                 (True, "1.25e-12", "reltol=1e-4")])
def test_run_points_writes_the_coarse_deck_unless_asked_for_the_fine_one(monkeypatch, fine, step, options):
    from etlow import spice
    written = []

    def measure_points(points, make_deck, per_deck=24, group=None, keep_failures=False, final=None):
        written.append(make_deck(points, "probe").text)
        return [{} for _ in points]

    monkeypatch.setattr(spice, "measure_points", measure_points)
    arc = characterise.arcs_of(characterise.own_subjects(["etlow_inv_1"])[0])[0]
    point = characterise.Point(arc, 1e-10, 1e-15, "rise", 1e-9)
    condition = characterise.Condition("tt", 25.0, 0.8)
    if fine is None:
        characterise.run_points([point], condition)
    else:
        characterise.run_points([point], condition, fine=fine)
    tran = [line for line in written[0].splitlines() if line.startswith("tran ")]
    assert tran == [f"tran {float(step) / 4:.7g} 1e-09 0 {step}"]
    assert options in written[0]
