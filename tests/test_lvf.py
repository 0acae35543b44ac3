"""LVF sigma tables: written, read back exactly, and read back through OpenSTA (cases DR17 and DR20)."""
import numpy as np
import pytest

from etlow import liberty, lvf
from etlow.liberty import LibertyError

SLEWS, LOADS = [1e-11, 2e-11, 4e-11], [1e-15, 2e-15, 4e-15]
KINDS = {"cell_rise": 1e-10, "cell_fall": 2e-10, "rise_transition": 3e-10, "fall_transition": 4e-10}


def grid(base, step):
    """A table on SLEWS by LOADS whose entries all differ: base plus step times 1 to 9."""
    return base + step * np.arange(1, 10).reshape(3, 3)


def timing(related, sense, base, when="", sdf=""):
    """A timing group whose NLDM and sigma tables all differ from one another and from every other group's."""
    tables = [liberty.Table(name, SLEWS, LOADS, grid(offset + base, 1e-12)) for name, offset in KINDS.items()]
    sigmas = [liberty.Table(name, SLEWS, LOADS, grid((k + 1) * 1e-11 + base / 100, 1e-13))
              for k, name in enumerate(liberty.SIGMA_TABLES)]
    return liberty.Timing(related, sense, tables, when, sdf, sigmas)


def library(path, sigma_groups=None):
    """probe_inv (one arc) and probe_nand (B with two side states and a default group), every sigma distinct."""
    inv = liberty.CellView("probe_inv", 1.0, [
        liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 4e-11),
        liberty.Pin("Y", "output", function="(!A)", max_capacitance=4e-15, max_transition=4e-11,
                    timings=[timing("A", "negative_unate", 0.0)])])
    nand = liberty.CellView("probe_nand", 1.0, [
        liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 4e-11),
        liberty.Pin("B", "input", 1e-15, 1e-15, 1e-15, 4e-11),
        liberty.Pin("Y", "output", function="(!(A&B))", max_capacitance=4e-15, max_transition=4e-11,
                    timings=[timing("A", "negative_unate", 5e-10, "B", "B == 1'b1"),
                             timing("B", "negative_unate", 6e-10, "A", "A == 1'b1"),
                             timing("B", "negative_unate", 7e-10)])])
    liberty.write(path, "probe", "tt_025C_0v80", 1.0, 0.8, 25, SLEWS, [inv, nand], "a test", liberty.read_header())
    return {"probe_inv": inv, "probe_nand": nand}


# ROUND TRIP (DR17)

def test_every_sigma_reads_back_in_its_place(tmp_path):
    path = tmp_path / "probe.lib"
    cells = library(path)
    found = liberty.sigma_tables(path)
    expected = {}
    for cell in cells.values():
        for group in cell.pins[-1].timings:
            for table in group.sigmas:
                expected[(cell.name, group.related_pin, group.when, group.sense, table.name)] = table
    assert sorted(found) == sorted(expected)
    for key, table in expected.items():
        slews, loads, values = found[key]
        assert slews == pytest.approx(SLEWS, rel=0, abs=1e-24) and loads == pytest.approx(LOADS, rel=0, abs=1e-27)
        assert values == pytest.approx(table.values, rel=1e-6, abs=0)
    # every written sigma differs from every other, so one written into the wrong place cannot read back
    everything = np.concatenate([table.values.ravel() for table in expected.values()])
    assert len(set(np.round(everything * 1e15))) == len(everything)


def test_the_writer_refuses_a_sigma_table_of_another_name(tmp_path):
    cells = library(tmp_path / "probe.lib")
    group = cells["probe_inv"].pins[-1].timings[0]
    group.sigmas[0] = liberty.Table("ocv_sigma_cel_rise", SLEWS, LOADS, group.sigmas[0].values)
    with pytest.raises(LibertyError):
        liberty.write(tmp_path / "bad.lib", "probe", "tt_025C_0v80", 1.0, 0.8, 25, SLEWS, list(cells.values()),
                      "a test", liberty.read_header())


@pytest.mark.parametrize("old, new", [("sigma_type : early_and_late;", "sigma_type : bogus;"),
                                      ("ocv_sigma_cell_rise (", "ocv_sigma_cel_rise ("),
                                      ('index_1 ("0.01, 0.02, 0.04");\n                    index_2 ("0.001, 0.002, 0.004");\n'
                                       '                    values ( \\\n                        "0.01',
                                       'index_1 ("0.01, 0.02");\n                    index_2 ("0.001, 0.002, 0.004");\n'
                                       '                    values ( \\\n                        "0.01')])
def test_the_reader_refuses_a_garbled_sigma_table(tmp_path, old, new):
    path = tmp_path / "probe.lib"
    library(path)
    text = path.read_text()
    start = text.index("ocv_sigma_cell_rise (")
    assert old in text[start:]
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(LibertyError):
        liberty.sigma_tables(path)


def test_the_reader_refuses_a_missing_library(tmp_path):
    with pytest.raises(OSError):
        liberty.sigma_tables(tmp_path / "absent.lib")


# READ BACK THROUGH OPENSTA (DR20)

def inverter_expected(cells, i=1, j=2):
    group = cells["probe_inv"].pins[-1].timings[0]
    return {table.name: float(table.values[i][j]) for table in group.sigmas}


def read_back(path, cells, tmp_path, i=1, j=2):
    return lvf.readback(path, "probe_inv", "A", "Y", {}, SLEWS[i], LOADS[j], inverter_expected(cells, i, j),
                        tmp_path / "sta")


def test_openSTA_reports_every_written_sigma_of_a_stage(tmp_path):
    path = tmp_path / "probe.lib"
    cells = library(path)
    assert read_back(path, cells, tmp_path) == []
    assert "report_checks -through" in (tmp_path / "sta" / "readback.tcl").read_text()


def test_openSTA_reports_the_sigma_of_another_point_apart(tmp_path):
    path = tmp_path / "probe.lib"
    cells = library(path)
    expected = inverter_expected(cells, 1, 2)
    misses = lvf.readback(path, "probe_inv", "A", "Y", {}, SLEWS[2], LOADS[2], expected, tmp_path / "sta")
    # two stage sigmas of report_checks and eight of report_dcalc (both edges, both tables, early and late)
    assert len(misses) == 10


@pytest.mark.parametrize("old, new, count", [("sigma_type : early_and_late;", "sigma_type : bogus;", 3),
                                             ("ocv_sigma_cell_rise (", "ocv_sigma_cel_rise (", 3)])
def test_a_garbled_sigma_group_fails_the_read_back(tmp_path, old, new, count):
    # the first sigma table of probe_inv is its ocv_sigma_cell_rise: its delay sigma of a rising output is
    # reported by report_checks and by both sides of report_dcalc
    path = tmp_path / "probe.lib"
    cells = library(path)
    text = path.read_text()
    start = text.index("ocv_sigma_cell_rise (")
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    misses = read_back(path, cells, tmp_path)
    assert len(misses) == count and all("ocv_sigma_cell_rise" in miss for miss in misses)


def test_the_read_back_wants_every_table(tmp_path):
    path = tmp_path / "probe.lib"
    cells = library(path)
    expected = inverter_expected(cells)
    del expected["ocv_sigma_fall_transition"]
    with pytest.raises(lvf.LvfError):
        lvf.readback(path, "probe_inv", "A", "Y", {}, SLEWS[1], LOADS[2], expected, tmp_path / "sta")


@pytest.mark.parametrize("text", ["", "== checks rise\n== checks fall\n== dcalc\n", "== checks rise\n== end\n"])
def test_a_cut_or_empty_report_fails(text):
    with pytest.raises(lvf.LvfError):
        lvf.parse(text)


def test_openSTA_reads_the_sigma_of_the_side_state_that_case_analysis_sets(tmp_path):
    # B of probe_nand has a group when A and a default group, whose sigmas differ; with A held at 1 the
    # report must give the group of that state
    path = tmp_path / "probe.lib"
    cells = library(path)
    group = [timing for timing in cells["probe_nand"].pins[-1].timings if timing.related_pin == "B" and timing.when][0]
    expected = {table.name: float(table.values[1][2]) for table in group.sigmas}
    assert lvf.readback(path, "probe_nand", "B", "Y", {"A": 1}, SLEWS[1], LOADS[2], expected, tmp_path / "sta") == []


@pytest.mark.parametrize("shift, misses", [(1.4e-15, 0), (-1.4e-15, 0), (1.6e-15, 10), (-1.6e-15, 10)])
def test_the_read_back_takes_a_unit_and_a_half_of_the_last_digit(tmp_path, shift, misses):
    # OpenSTA prints six digits of ns: 1.5e-6 ns is 1.5e-15 s
    path = tmp_path / "probe.lib"
    cells = library(path)
    expected = {name: value + shift for name, value in inverter_expected(cells).items()}
    found = lvf.readback(path, "probe_inv", "A", "Y", {}, SLEWS[1], LOADS[2], expected, tmp_path / "sta")
    assert len(found) == misses
