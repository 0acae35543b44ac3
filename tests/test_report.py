import numpy as np
import pytest

from etlow import libfile, report


def inverter_library(path, name, scale):
    slews, loads = [1e-11, 2e-11, 4e-11], [1e-15, 3e-15]
    values = np.array([[1.0, 2.0], [3.0, 5.0], [6.0, 9.0]]) * 1e-11 * scale
    tables = [libfile.Table(table, slews, loads, values) for table in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    pins = [libfile.Pin("A", "input", 1e-15, 1e-15, 1e-15, 4e-11),
            libfile.Pin("Y", "output", function="(!A)", max_capacitance=3e-15,
                        timings=[libfile.Timing("A", "negative_unate", tables)])]
    libfile.write(path, "probe", "tt_025C_1v80", 1.0, 1.8, 25, slews, [libfile.CellView(name, 1.0, pins)],
                  "a test", libfile.read_header())


def test_twin_distance_catches_a_factor_of_two(tmp_path):
    inverter_library(tmp_path / "own.lib", "etlow_inv_1", 1.0)
    inverter_library(tmp_path / "twin.lib", "sky130_fd_sc_hd__inv_1", 2.0)
    assert report.twin_distance(tmp_path / "own.lib", tmp_path / "twin.lib") == {"etlow_inv_1": pytest.approx(50.0)}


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
