import numpy as np
import pytest

from etlow import liberty, report


def inverter_library(path, name, scale):
    slews, loads = [1e-11, 2e-11, 4e-11], [1e-15, 3e-15]
    values = np.array([[1.0, 2.0], [3.0, 5.0], [6.0, 9.0]]) * 1e-11 * scale
    tables = [liberty.Table(table, slews, loads, values) for table in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    pins = [liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 4e-11),
            liberty.Pin("Y", "output", function="(!A)", max_capacitance=3e-15,
                        timings=[liberty.Timing("A", "negative_unate", tables)])]
    liberty.write(path, "probe", "tt_025C_1v80", 1.0, 1.8, 25, slews, [liberty.CellView(name, 1.0, pins)],
                  "a test", liberty.read_header())


def test_twin_distance_catches_a_factor_of_two(tmp_path):
    inverter_library(tmp_path / "own.lib", "etlow_inv_1", 1.0)
    inverter_library(tmp_path / "twin.lib", "sky130_fd_sc_hd__inv_1", 2.0)
    assert report.twin_distance(tmp_path / "own.lib", tmp_path / "twin.lib") == {"etlow_inv_1": pytest.approx(50.0, abs=1e-9)}


def test_twin_distance_fails_without_the_twin(tmp_path):
    inverter_library(tmp_path / "own.lib", "etlow_inv_1", 1.0)
    inverter_library(tmp_path / "other.lib", "sky130_fd_sc_hd__inv_4", 1.0)
    with pytest.raises(report.ReportError, match="sky130_fd_sc_hd__inv_1"):
        report.twin_distance(tmp_path / "own.lib", tmp_path / "other.lib")


def test_summary_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.read_summary(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("cell,pin,error_pct,ratio\netlow_inv_1,A,abc,0.5\n")
    with pytest.raises(report.ReportError, match="garbled"):
        report.read_summary(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("cell,pin,error_pct,ratio\n")
    with pytest.raises(report.ReportError, match="no row"):
        report.read_summary(empty)


def edge_library(path, rise_scale, fall_scale, slews=(1e-11, 2e-11, 4e-11), name="etlow_inv_1"):
    loads = [1e-15, 3e-15]
    values = np.array([[1.0, 2.0], [3.0, 5.0], [6.0, 9.0]]) * 1e-11
    tables = [liberty.Table("cell_rise", list(slews), loads, values * rise_scale),
              liberty.Table("cell_fall", list(slews), loads, values * fall_scale),
              liberty.Table("rise_transition", list(slews), loads, values),
              liberty.Table("fall_transition", list(slews), loads, values)]
    pins = [liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 4e-11),
            liberty.Pin("Y", "output", function="(!A)", max_capacitance=3e-15,
                        timings=[liberty.Timing("A", "negative_unate", tables)])]
    liberty.write(path, "probe", "ss_n40C_0v72", 1.0, 0.72, -40, list(slews), [liberty.CellView(name, 1.0, pins)],
                  "a test", liberty.read_header())
    return path


def test_temperature_split_in_both_orders(tmp_path):
    cold = edge_library(tmp_path / "cold.lib", 1.2, 0.9)
    hot = edge_library(tmp_path / "hot.lib", 1.0, 1.0)
    slow = report.temperature_split(cold, hot, "slow")
    assert slow[("etlow_inv_1", "A", "negative_unate", "cell_rise")] == (6, 6)
    assert slow[("etlow_inv_1", "A", "negative_unate", "cell_fall")] == (0, 6)
    fast = report.temperature_split(cold, hot, "fast")
    assert fast[("etlow_inv_1", "A", "negative_unate", "cell_rise")] == (0, 6)
    assert fast[("etlow_inv_1", "A", "negative_unate", "cell_fall")] == (6, 6)
    swapped = report.temperature_split(hot, cold, "slow")
    assert swapped[("etlow_inv_1", "A", "negative_unate", "cell_rise")] == (0, 6)
    assert swapped[("etlow_inv_1", "A", "negative_unate", "cell_fall")] == (6, 6)


def test_temperature_split_counts_only_the_shared_range(tmp_path):
    cold = edge_library(tmp_path / "cold.lib", 1.001, 1.0, slews=(1e-11, 2e-11, 8e-11))
    hot = edge_library(tmp_path / "hot.lib", 1.0, 1.0)
    # 8e-11 lies beyond the hot index, so its row is not compared
    assert report.temperature_split(cold, hot, "slow")[("etlow_inv_1", "A", "negative_unate", "cell_rise")] == (4, 4)


@pytest.mark.parametrize("left_side", ["hot", "cold"])
def test_a_cell_left_out_of_one_library_of_the_pair_is_not_compared(tmp_path, left_side):
    # each library of the pair leaves out the cell that the other holds
    with_cell = edge_library(tmp_path / "with.lib", 1.2, 0.9)
    without = edge_library(tmp_path / "without.lib", 1.0, 1.0, name="etlow_inv_4")
    cold, hot = (with_cell, without) if left_side == "hot" else (without, with_cell)
    skipped = {without: {"etlow_inv_1"}, with_cell: {"etlow_inv_4"}}
    found = report.temperature_split(cold, hot, "slow", skipped)
    assert set(found) == {(cell, "A", "negative_unate", table) for cell in ("etlow_inv_1", "etlow_inv_4")
                          for table in ("cell_rise", "cell_fall")}
    assert all(counts is None for counts in found.values())
    # a cell that the summary does not list as left out still fails
    with pytest.raises(report.ReportError, match="has no cell_rise of etlow_inv_1"):
        report.temperature_split(cold, hot, "slow", {without: {"etlow_buf_1"}, with_cell: {"etlow_inv_4"}})


def test_left_out_cells_are_read_from_the_summary(tmp_path):
    library = tmp_path / "etlow_probe.lib"
    library.with_suffix(".csv").write_text("cell,pin,error_pct,ratio,written\netlow_inv_1,A,-37.8,1.64,0\n"
                                           "etlow_buf_1,A,-2.4,0.49,1\n")
    assert report.left_out(library) == {"etlow_inv_1"}
    library.with_suffix(".csv").write_text("cell,pin,error_pct,ratio,written\netlow_inv_1,A,x,1.64,0\n")
    with pytest.raises(report.ReportError, match="garbled row"):
        report.left_out(library)
    library.with_suffix(".csv").unlink()
    with pytest.raises(report.ReportError, match="is missing"):
        report.left_out(library)


def test_split_label_names_a_split_table():
    assert report.split_label(5, 5) == "-40 C"
    assert report.split_label(0, 5) == "125 C"
    assert report.split_label(2, 5) == "-40 C at 2 of 5 points, else 125 C"


def test_temperature_split_fails_without_the_other_cell_or_overlap(tmp_path):
    cold = edge_library(tmp_path / "cold.lib", 1.0, 1.0)
    other = edge_library(tmp_path / "other.lib", 1.0, 1.0, name="etlow_inv_4")
    # either cell that the other library lacks fails the pair
    with pytest.raises(report.ReportError, match=r"has no cell_rise of etlow_inv_[14]"):
        report.temperature_split(cold, other, "slow")
    apart = edge_library(tmp_path / "apart.lib", 1.0, 1.0, slews=(1e-9, 2e-9, 4e-9))
    with pytest.raises(report.ReportError, match="do not overlap"):
        report.temperature_split(cold, apart, "slow")
