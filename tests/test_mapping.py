from pathlib import Path

import pytest

from etlow import mapping, pending

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "cmp4.v"


# WRITTEN LIBRARIES
# a library that fails here stays a case, as a listed miss that must stand on the pending list under its key
MISSES = {"etlow_fs_125C_0v72.lib": "test:mapping:fs_125C_0v72"}


def test_written_libraries_map_cmp4():
    libraries = sorted((ROOT / "lib").glob("*.lib")) + sorted((ROOT / "lib" / "sample").glob("*.lib"))
    assert libraries, "lib/ and lib/sample/ hold no Liberty file"
    rows = {row.key for row in pending.read(ROOT / "signoff" / "pending")[0]}

    failures = []
    for liberty in libraries:
        miss = MISSES.get(liberty.name) if liberty.parent == ROOT / "lib" else None
        try:
            mapping.check(liberty, DESIGN)
        except mapping.MappingError as error:
            if miss is None:
                failures.append(str(error))
            elif miss not in rows:
                failures.append(f"{error}, and {miss} is not on signoff/pending")
            continue
        if miss is not None and miss in rows:
            failures.append(f"{liberty.name} maps now, so {miss} must leave signoff/pending")
    assert not failures, "\n".join(failures)


# OWN CASE LIBRARY
def test_case_library_maps_cmp4():
    counts = mapping.check(CASES / "inv_nand2_buf.lib", DESIGN)
    assert set(counts) <= {"case_inv", "case_nand2", "case_buf"}
    assert sum(counts.values()) > 0


def test_library_cells_are_read():
    assert mapping.library_cells(CASES / "inv_nand2_buf.lib") == {"case_inv", "case_nand2", "case_buf"}


# LIBRARIES THAT CANNOT MAP
def test_buffer_only_library_fails():
    with pytest.raises(mapping.MappingError, match="yosys failed"):
        mapping.check(CASES / "buf_only.lib", DESIGN)


def test_two_function_classes_fail():
    with pytest.raises(mapping.MappingError, match="yosys failed"):
        mapping.check(CASES / "inv_nand2.lib", DESIGN)


def test_library_without_buffer_fails():
    with pytest.raises(mapping.MappingError, match="yosys failed"):
        mapping.check(CASES / "inv_nand2_nor2.lib", DESIGN)


# MISSING OR GARBLED INPUT
def test_missing_liberty_fails():
    with pytest.raises(mapping.MappingError, match="cannot read"):
        mapping.check(CASES / "absent.lib", DESIGN)


def test_garbled_liberty_fails():
    with pytest.raises(mapping.MappingError, match="not readable Liberty"):
        mapping.check(CASES / "garbled.lib", DESIGN)


def test_garbled_liberty_stops_yosys():
    with pytest.raises(mapping.MappingError, match="yosys failed"):
        mapping.map_design(CASES / "garbled.lib", DESIGN)


def test_missing_design_fails():
    with pytest.raises(mapping.MappingError, match="does not exist"):
        mapping.check(CASES / "inv_nand2_buf.lib", CASES / "absent.v")


def test_wrong_top_fails():
    with pytest.raises(mapping.MappingError, match="yosys failed"):
        mapping.check(CASES / "inv_nand2_buf.lib", DESIGN, top="nokit_top")


# CELL TYPES
LIBRARY = {"case_inv", "case_nand2"}


@pytest.mark.parametrize("kind", ["$_AND_", "$_NOT_", "$and", "$lt"])
def test_internal_gate_fails(kind):
    found = mapping.problems({"case_inv": 4, kind: 1}, LIBRARY)
    assert found == [f"1 unmapped {kind}"]


def test_foreign_cell_fails():
    found = mapping.problems({"case_inv": 4, "case_nor2": 2}, LIBRARY)
    assert found == ["2 case_nor2, which is not in the library"]


def test_cell_name_case_matters():
    assert mapping.problems({"CASE_INV": 1}, LIBRARY) == ["1 CASE_INV, which is not in the library"]


def test_empty_netlist_fails():
    assert mapping.problems({}, LIBRARY) == ["the mapped netlist holds no cell"]


def test_library_cells_pass():
    assert mapping.problems({"case_inv": 21, "case_nand2": 22}, LIBRARY) == []


def test_command_reports_each_library(capsys):
    status = mapping.main([str(CASES / "inv_nand2_buf.lib"), str(CASES / "buf_only.lib"),
                           "--design", str(DESIGN)])
    output = capsys.readouterr()
    assert status == 1
    assert "inv_nand2_buf.lib: case_" in output.out
    assert "buf_only.lib" in output.err
