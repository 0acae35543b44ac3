import argparse
import glob
import shutil
import tomllib
from pathlib import Path

import pytest

from etlow import edges, liberty, stage
from etlow.drive import Drive

LIBRARY = Path("lib/etlow_tt_025C_0v80.lib")
HEADER = ",".join(edges.FIELDS)


@pytest.fixture(scope="module")
def near_drives():
    return liberty.driver_waveforms(LIBRARY)


def probe_drives() -> dict:
    levels = (0.0, 0.2, 0.8, 1.0)
    rows = ((0.0, 1e-11, 2e-11, 3e-11), (0.0, 2e-11, 4e-11, 6e-11))
    return {("probe_inv", "A"): Drive("probe_inv_A", levels, (1e-11, 2e-11), rows, rows)}


def probe_rows(**change) -> list[dict]:
    found = [{"pin": "probe_inv/A", "slew_ps": slew, "edge": edge, "load_ff": "2", "measured_ps": slew, "reached": "1"}
             for slew in ("10", "20") for edge in ("rise", "fall")]
    found[0].update(change)
    return found


def write(path, found: list[dict]):
    path.write_text(HEADER + "\n" + "".join(",".join(row[name] for name in edges.FIELDS) + "\n" for row in found))
    return path


# READING AGAINST THE LIBRARY

def test_every_committed_edge_file_holds_the_rows_of_its_library():
    paths = sorted(glob.glob("lib/etlow_*.lib"))
    # one library for each locked corner
    with open("signoff/etlow.limits.toml", "rb") as source:
        locked = [corner["name"] for corner in tomllib.load(source)["corner"]]
    assert sorted(Path(path).stem for path in paths) == sorted(f"etlow_{name}" for name in locked)
    for path in paths:
        # every input's edge is measured, those of a cell left out of the library too
        drives = edges.library_drives(path)
        assert len(drives) == 14, path
        found = edges.read_rows(Path(path).with_suffix(".edges.csv"), drives)
        assert len(found) == 14 * 25 * 2, path


def test_the_probe_rows_are_read(tmp_path):
    assert len(edges.read_rows(write(tmp_path / "edges.csv", probe_rows()), probe_drives())) == 4


def test_a_truncated_edge_file_is_refused(tmp_path, near_drives):
    lines = LIBRARY.with_suffix(".edges.csv").read_text().splitlines()
    path = tmp_path / "edges.csv"
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(edges.EdgeError, match="holds 1 rows for the library's 700"):
        edges.read_rows(path, near_drives)


@pytest.mark.parametrize("change, says", [
    ({"pin": "probe_inv/B"}, "lacks probe_inv/A rise at 10 ps"),
    ({"slew_ps": "15"}, "lacks probe_inv/A rise at 10 ps"),
    ({"edge": "fall"}, "holds the row probe_inv/A fall at 10 ps twice"),
    ({"edge": "up"}, "garbled edge 'up'"),
    ({"slew_ps": "10.01"}, "lacks probe_inv/A rise at 10 ps"),
])
def test_a_row_of_another_pin_slew_or_edge_is_refused(tmp_path, change, says):
    with pytest.raises(edges.EdgeError, match=says):
        edges.read_rows(write(tmp_path / "edges.csv", probe_rows(**change)), probe_drives())


def test_a_row_that_the_library_lacks_is_refused(tmp_path):
    found = probe_rows() + [dict(probe_rows()[0], slew_ps="30")]
    with pytest.raises(edges.EdgeError, match="probe_inv/A rise at 30 ps, which the library's driver waveforms lack"):
        edges.read_rows(write(tmp_path / "edges.csv", found), probe_drives())


@pytest.mark.parametrize("text, says", [
    (HEADER + "\nprobe_inv/A,10,rise,2\n", "garbled measured_ps None"),
    (HEADER + "\nprobe_inv/A,10,rise,2,10\n", "garbled reached"),
    (HEADER + "\nprobe_inv/A,0,rise,2,10,1\n", "out of range"),
    (HEADER + "\nprobe_inv/A,10,rise,nan,10,1\n", "not finite"),
    (HEADER + "\nprobe_inv/A,10,rise,-1,10,1\n", "out of range"),
    (HEADER + "\nprobe_inv/A,10,rise,2,10,yes\n", "garbled reached"),
    ("pin,slew_ps\nprobe_inv/A,10\n", "lacks a field"),
    ("", "holds no row"),
])
def test_garbled_edge_rows_are_refused(tmp_path, text, says):
    path = tmp_path / "edges.csv"
    path.write_text(text)
    with pytest.raises(edges.EdgeError, match=says):
        edges.read_rows(path, probe_drives())
    with pytest.raises(edges.EdgeError, match="missing"):
        edges.read_rows(tmp_path / "none.csv", probe_drives())


def test_rows_go_back_in_as_written(tmp_path):
    written = [edges.Row("probe_inv/A", slew, edge, 2.345e-15, 1.0001 * slew, slew > 1e-11)
               for slew in (1e-11, 2e-11) for edge in ("rise", "fall")]
    edges.write_rows(written, tmp_path / "edges.csv")
    found = edges.read_rows(tmp_path / "edges.csv", probe_drives())
    assert [(row["slew_ps"], row["load_ff"], row["measured_ps"], row["reached"]) for row in found] == [
        ("10", "2.345", "10.001", "0"), ("10", "2.345", "10.001", "0"),
        ("20", "2.345", "20.002", "1"), ("20", "2.345", "20.002", "1")]


# REBUILT AGAINST COMMITTED

@pytest.mark.parametrize("name, value, passed", [
    ("load_ff", "2.01", True), ("load_ff", "2.011", False), ("load_ff", "1.9901", True), ("load_ff", "1.989", False),
    ("measured_ps", "201", True), ("measured_ps", "201.1", False), ("measured_ps", "199", True),
    ("measured_ps", "198.9", False),
])
def test_rebuilt_edges_within_half_a_percent(name, value, passed):
    committed = probe_rows(load_ff="2", measured_ps="200")
    assert (stage.compare_edge_rows(probe_rows(**{"load_ff": "2", "measured_ps": "200", name: value}),
                                    committed) == []) is passed


@pytest.mark.parametrize("name, value, passed", [
    ("load_ff", "0.001", True), ("load_ff", "0.0011", False), ("measured_ps", "10.5", True),
    ("measured_ps", "10.51", False), ("measured_ps", "9.5", True), ("measured_ps", "9.49", False),
])
def test_rebuilt_edges_within_the_absolute_limits(name, value, passed):
    committed = probe_rows(load_ff="0", measured_ps="10")
    assert (stage.compare_edge_rows(probe_rows(**{"load_ff": "0", "measured_ps": "10", name: value}),
                                    committed) == []) is passed


@pytest.mark.parametrize("built, committed", [("0", "1"), ("1", "0")])
def test_a_rebuilt_edge_with_the_other_label_is_a_miss(built, committed):
    misses = stage.compare_edge_rows(probe_rows(reached=built), probe_rows(reached=committed))
    assert misses == [f"edge probe_inv/A rise at 10 ps: reached {built} against {committed} committed"]


def test_rows_missing_on_either_side_of_the_edge_comparison_are_named():
    misses = stage.compare_edge_rows(probe_rows()[1:], probe_rows()[:3])
    assert misses == ["edge probe_inv/A fall at 20 ps: no committed row",
                      "edge probe_inv/A rise at 10 ps: the committed row was not rebuilt"]


# COMMAND

def rebuilt(tmp_path, change=None) -> Path:
    path = tmp_path / LIBRARY.name
    shutil.copy(LIBRARY, path)
    text = LIBRARY.with_suffix(".edges.csv").read_text()
    path.with_suffix(".edges.csv").write_text(change(text) if change else text)
    return path


def test_rebuilt_edges_equal_to_the_committed_ones_pass(tmp_path):
    path = rebuilt(tmp_path)
    assert stage.edges_command(argparse.Namespace(library=str(path), compare=str(LIBRARY.with_suffix(".edges.csv")))) == 0


def test_rebuilt_edges_with_another_label_fail(tmp_path, capsys):
    lines = LIBRARY.with_suffix(".edges.csv").read_text().splitlines()
    first = lines[1].rsplit(",", 1)
    lines[1] = f"{first[0]},{1 - int(first[1])}"
    path = rebuilt(tmp_path, lambda text: "\n".join(lines) + "\n")
    assert stage.edges_command(argparse.Namespace(library=str(path), compare=str(LIBRARY.with_suffix(".edges.csv")))) == 1
    assert "reached" in capsys.readouterr().err


def test_a_rebuilt_library_without_edges_fails_the_edge_check(tmp_path):
    path = rebuilt(tmp_path)
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if "driver_waveform_rise" not in line
                              and "driver_waveform_fall" not in line))
    with pytest.raises(stage.StageError, match="names no measured input edge"):
        stage.edges_command(argparse.Namespace(library=str(path), compare=str(LIBRARY.with_suffix(".edges.csv"))))


# EDGES OF A LIBRARY'S CELLS, WRITTEN OR LEFT OUT (DR39)

def without_cell(text: str, cell: str) -> str:
    start = text.index(f'    cell ("{cell}") {{')
    depth, end = 0, start
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0 and text[end] == "}":
            break
        end += 1
    return text[:start] + text[end + 2:]


def test_a_cell_left_out_of_a_library_keeps_its_measured_edges(tmp_path, near_drives):
    copy = tmp_path / LIBRARY.name
    copy.write_text(without_cell(LIBRARY.read_text(), "etlow_nor3_1"))
    shutil.copy(LIBRARY.with_suffix(".edges.csv"), copy.with_suffix(".edges.csv"))
    assert ("etlow_nor3_1", "A") not in liberty.driver_waveforms(copy)
    found = edges.library_drives(copy)
    assert found == edges.library_drives(LIBRARY) == near_drives
    assert {pin for cell, pin in found if cell == "etlow_nor3_1"} == {"A", "B", "C"}


def test_a_left_out_cell_whose_waveforms_are_gone_fails(tmp_path):
    copy = tmp_path / LIBRARY.name
    text = without_cell(LIBRARY.read_text(), "etlow_nor3_1")
    copy.write_text(text.replace('driver_waveform_name : "etlow_nor3_1_B_fall"', 'driver_waveform_name : "other_fall"'))
    shutil.copy(LIBRARY.with_suffix(".edges.csv"), copy.with_suffix(".edges.csv"))
    with pytest.raises(edges.EdgeError, match="etlow_nor3_1/B names the driver waveform etlow_nor3_1_B_fall"):
        edges.library_drives(copy)


def test_library_drives_need_the_rows_and_the_waveforms(tmp_path):
    copy = tmp_path / LIBRARY.name
    shutil.copy(LIBRARY, copy)
    with pytest.raises(edges.EdgeError, match="missing"):
        edges.library_drives(copy)
    rows = LIBRARY.with_suffix(".edges.csv").read_text().splitlines(keepends=True)
    copy.with_suffix(".edges.csv").write_text("".join(row for row in rows if not row.startswith("etlow_inv_4/A,")))
    with pytest.raises(edges.EdgeError, match="holds no row of etlow_inv_4/A"):
        edges.library_drives(copy)
    with pytest.raises(edges.EdgeError, match="names no measured input edge"):
        edges.library_drives(Path("lib/twins_tt_025C_1v80.lib"))


def test_a_pilot_refuses_an_input_without_its_measured_edge(near_drives):
    from etlow import characterise
    from etlow.drive import RAMP
    arc = characterise.arcs_of(characterise.own_subjects(["etlow_nor3_1"])[0])[0]
    guide = characterise.Pilot(drives={key: drive for key, drive in near_drives.items() if key[0] != "etlow_nor3_1"})
    with pytest.raises(characterise.CharacterisationError, match="etlow_nor3_1/A has no measured input edge"):
        guide.drive_of(arc)
    assert characterise.Pilot(drives=near_drives).drive_of(arc) is near_drives[("etlow_nor3_1", "A")]
    # a library that declares no measured edge, as the twins' does, takes the ramp
    assert characterise.Pilot().drive_of(arc) is RAMP
