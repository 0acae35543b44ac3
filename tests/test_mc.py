import re

import numpy as np
import pytest

from etlow import cells, characterise, liberty, mc

ARC = "etlow_inv_1/A"


def results(folder, run, sigma_rise=10e-12, sigma_fall=5e-12, seed=3):
    rng = np.random.default_rng(seed)
    rows = []
    for sample in range(run.n):
        rows.append({"sample": sample, "arc": ARC, "edge": "rise", "delay": repr(1e-9 + sigma_rise * rng.standard_normal()),
                     "slew": "1e-10"})
        rows.append({"sample": sample, "arc": ARC, "edge": "fall", "delay": repr(8e-10 + sigma_fall * rng.standard_normal()),
                     "slew": "1e-10"})
    return mc.write_results(run, rows, folder)


# FILES

def test_result_name_round_trip(tmp_path):
    run = mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 50, 1)
    path = results(tmp_path, run)
    assert path.name == "etlow_inv_1_near_mismatch_lhs_n50_s1.csv"
    found, delays = mc.read_results(path)
    assert found == run
    assert delays[(ARC, "rise")].shape == (50,)


def test_name_and_contents_must_agree(tmp_path):
    path = results(tmp_path, mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 50, 1))
    renamed = path.with_name("etlow_inv_1_near_both_lhs_n50_s1.csv")
    path.rename(renamed)
    with pytest.raises(mc.MonteCarloError, match="does not say"):
        mc.read_results(renamed)


def test_garbled_or_short_results_fail(tmp_path):
    path = results(tmp_path, mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 50, 1))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(mc.MonteCarloError, match="49 samples"):
        mc.read_results(path)
    garbled = lines[:3] + [f"0,{ARC},rise,abc,1e-10"] + lines[4:]
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(mc.MonteCarloError, match="garbled"):
        mc.read_results(path)
    infinite = lines[:3] + [f"0,{ARC},rise,inf,1e-10"] + lines[4:]
    path.write_text("\n".join(infinite) + "\n")
    with pytest.raises(mc.MonteCarloError, match="not finite"):
        mc.read_results(path)
    with pytest.raises(mc.MonteCarloError, match="missing"):
        mc.read_results(tmp_path / "etlow_inv_1_near_mismatch_lhs_n50_s9.csv")


def test_unknown_names_fail():
    with pytest.raises(mc.MonteCarloError):
        mc.run_of_name("etlow_inv_1_near_mismatch_latin_n50_s1")
    with pytest.raises(mc.MonteCarloError):
        mc.Run("etlow_inv_1", "near", "global", "lhs", 50, 1)


# COMPARISON

def test_cross_mode_comparison_is_refused(tmp_path):
    sampled = results(tmp_path, mc.Run("etlow_inv_1", "near", "both", "lhs", 50, 1))
    reference = results(tmp_path, mc.Run("etlow_inv_1", "near", "mismatch", "reference", 200, 1000))
    with pytest.raises(mc.MonteCarloError, match="variation"):
        mc.compare(sampled, reference)


def test_comparison_against_a_reference(tmp_path):
    sampled = results(tmp_path, mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 50, 1), seed=4)
    reference = results(tmp_path, mc.Run("etlow_inv_1", "near", "mismatch", "reference", 200, 1000), seed=5)
    found = {c.edge: c for c in mc.compare(sampled, reference)}
    assert found["rise"].reference == pytest.approx(10e-12, rel=0.15, abs=0)
    assert found["fall"].reference == pytest.approx(5e-12, rel=0.15, abs=0)
    assert 3 < found["rise"].reference_se_pct < 7          # about 1/sqrt(2 * 199) for a Gaussian
    assert found["rise"].key == f"study:lhs:{ARC}/rise/tt_025C_0v80/mismatch"


def comparison(sigma, reference):
    return mc.Comparison(mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 50, 1), ARC, "rise", sigma, reference, 5.0)


@pytest.mark.parametrize("sigma, reference, passed", [
    (11.99e-12, 10e-12, True), (12.01e-12, 10e-12, False),      # 20 % above, both sides of the bound
    (8.01e-12, 10e-12, True), (7.99e-12, 10e-12, False),        # 20 % below
    (3.99e-12, 3e-12, True), (4.01e-12, 3e-12, False),          # the 1 ps floor
    (10e-12, 12.01e-12, True), (10e-12, 12.6e-12, False),       # the orders swapped
])
def test_bound_of_twenty_percent_or_one_picosecond(sigma, reference, passed):
    assert comparison(sigma, reference).passed is passed


@pytest.mark.parametrize("se, text", [(5.1, "5.1 % high"), (4.9, "4.9 %"), (5.0, "5.0 %")])
def test_report_marks_a_reference_error_above_five_percent(se, text):
    found = mc.Comparison(mc.Run("etlow_inv_1", "near", "mismatch", "lhs", 50, 1), ARC, "rise", 10e-12, 10e-12, se)
    rows = [line.split(" | ") for line in mc.report([found], [], "etlow mc", "no commit").splitlines()
            if line.startswith(f"| `{ARC}`")]
    assert [row[3] for row in rows] == [text]


def test_bootstrap_error_of_a_gaussian_sigma():
    values = np.random.default_rng(11).normal(0, 1, 200)
    assert mc.bootstrap_se(values) == pytest.approx(1 / np.sqrt(2 * 199), rel=0.2, abs=0)


# SUMMARY

def test_summary_rerun_within_one_percent(tmp_path):
    rows = mc.summary_rows([comparison(10e-12, 10.5e-12)])
    committed, built = tmp_path / "committed.csv", tmp_path / "built.csv"
    for path, value in ((committed, "10"), (built, "10.09")):
        rows[0]["sigma_ps"] = value
        with open(path, "w", newline="") as out:
            writer = mc.csv.DictWriter(out, mc.SUMMARY_FIELDS)
            writer.writeheader()
            writer.writerows(rows)
    assert mc.compare_summaries(committed, built) == []
    rows[0]["sigma_ps"] = "10.6"
    with open(built, "w", newline="") as out:
        writer = mc.csv.DictWriter(out, mc.SUMMARY_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    assert len(mc.compare_summaries(committed, built)) == 1
    with pytest.raises(mc.MonteCarloError, match="missing"):
        mc.compare_summaries(tmp_path / "absent.csv", built)


def write_summary(path, rows):
    with open(path, "w", newline="") as out:
        writer = mc.csv.DictWriter(out, mc.SUMMARY_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


@pytest.mark.parametrize("name, committed, built, misses", [
    ("sigma_ps", "100", "101.01", 1), ("sigma_ps", "100", "100.99", 0),     # 1 %, both sides
    ("sigma_ps", "100", "98.99", 1), ("sigma_ps", "100", "99.01", 0),
    ("reference_ps", "100", "101.01", 1), ("reference_ps", "100", "100.99", 0),
    ("sigma_ps", "20", "20.51", 1), ("sigma_ps", "20", "20.49", 0),         # the 0.5 ps floor
    ("reference_ps", "20", "19.49", 1), ("reference_ps", "20", "19.51", 0),
    ("passed", "yes", "no", 1),
])
def test_summary_figures_within_bounds(tmp_path, name, committed, built, misses):
    rows = mc.summary_rows([comparison(10e-12, 10.5e-12)])
    files = []
    for value in (committed, built):
        rows[0][name] = value
        files.append(write_summary(tmp_path / f"{len(files)}.csv", rows))
    found = mc.compare_summaries(*files)
    assert len(found) == misses, found
    assert all(name in line for line in found)


def test_summary_committed_arc_missing_from_the_rerun(tmp_path):
    rows = mc.summary_rows([comparison(10e-12, 10.5e-12)])
    fall = dict(rows[0], edge="fall")
    other = dict(rows[0], seed="2")
    committed = write_summary(tmp_path / "committed.csv", rows + [fall, other])

    # a run that the rerun leaves out is no miss
    assert mc.compare_summaries(committed, write_summary(tmp_path / "both.csv", rows + [fall])) == []
    found = mc.compare_summaries(committed, write_summary(tmp_path / "rise.csv", rows))
    assert len(found) == 1 and f"{ARC} fall: in {committed}, missing from the rerun" in found[0]


# SHARED SCORES

def test_cells_of_one_width_share_their_scores():
    runs = [mc.Run(cell, "near", "mismatch", "lhs", 50, 1) for cell in ("etlow_inv_1", "etlow_inv_4", "etlow_buf_1")]
    lines = mc.shared_scores(runs)
    assert len(lines) == 1
    assert lines[0].startswith("mismatch, n = 50, seed 1: `etlow_inv_1` and `etlow_inv_4` take one score matrix")
    assert "(lhs)" in lines[0] and "0.14 (1/√n)" in lines[0]
    alone = mc.shared_scores([mc.Run("etlow_inv_1", "near", "both", "random", 50, 1)])
    assert alone == ["both, n = 50, seed 1: no two cells take one score matrix."]


def test_shared_scores_leave_the_reference_out():
    assert mc.shared_scores([mc.Run("etlow_inv_1", "near", "mismatch", mc.REFERENCE, 200, 1000)]) == []


# NETLISTS

def test_device_netlist_sets_each_mm_z():
    cell = cells.CELLS["etlow_inv_1"]
    text = mc.device_netlist(cell, {"X0": 0.5, "X1": -1.25})
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines[0].endswith("mm_z=0.5") and lines[1].endswith("mm_z=-1.25")
    with pytest.raises(mc.MonteCarloError):
        mc.device_netlist(cell, {"X7": 1.0})


def test_gate_source_sits_in_series_with_one_gate():
    subject = characterise.own_subjects(["etlow_inv_1"])[0]
    shifted = mc.gate_shifted(subject, "X1", 0.005)
    lines = shifted.netlist.splitlines()
    device = [line for line in lines if line.startswith("X1 ")][0]
    assert device.split()[2] == "shifted_x1"
    assert "vshift_x1 shifted_x1 A dc 0.005" in lines
    assert [line for line in lines if line.startswith("X0 ")] == [line for line in subject.netlist.splitlines()
                                                                  if line.startswith("X0 ")]
    with pytest.raises(mc.MonteCarloError):
        mc.gate_shifted(subject, "X9", 0.005)


# PELGROM

@pytest.mark.parametrize("sampled, passed", [(12.9e-12, True), (13.1e-12, False), (7.1e-12, True), (6.9e-12, False),
                                             (0.0, False), (float("nan"), False)])
def test_pelgrom_bound_and_zero(sampled, passed):
    assert mc.Pelgrom(ARC, "rise", 10e-12, sampled, ()).passed is passed


# DECKS

def test_sampled_deck_sets_each_process_variable_once(tmp_path, monkeypatch):
    monkeypatch.setenv("ETLOW_BUILD", str(tmp_path / "build"))
    run = mc.Run("etlow_inv_1", "near", "both", "lhs", 2, 1)
    condition = characterise.Condition("tt", 25, 0.8)
    variables = mc.kit.process_variables("tt")
    devices = mc.devices_of("etlow_inv_1")
    draw = mc.sampling.normal_scores("lhs", 2, len(variables) + len(devices), 1)
    wanted = mc.middle_points(characterise.own_subjects(["etlow_inv_1"])[0], "near")
    points = [mc.SamplePoint(arc, slew, load, edge, 1e-8, sample=1) for arc, edge, slew, load in wanted]
    deck = mc.sampled_decks(run, condition, variables, draw, devices)(points, "probe")
    lines = deck.text.splitlines()
    for variable in variables:
        setting = [line for line in lines if re.match(rf"^\.(param|func)\s+{re.escape(variable.name)}\b", line)]
        assert len(setting) == 1, variable.name
    assert any(re.search(r"MC_MM_SWITCH\s*=\s*1", line) for line in lines)
    assert not any(re.search(r"MC_MM_SWITCH\s*=\s*0", line) for line in lines)
    assert any(re.search(r"MC_PR_SWITCH\s*=\s*0", line) for line in lines)
    assert sum("mm_z=" in line for line in lines if line.startswith("X")) == len(devices)


def test_sample_points_take_the_edge_of_the_typical_library(monkeypatch):
    monkeypatch.setattr(characterise, "pilot", lambda arcs, condition, first=None: (characterise.Pilot(
        {(arc.key, edge): [(1e-15, 1e-10, 1e-10), (2e-15, 2e-10, 2e-10)] for arc in arcs for edge in ("rise", "fall")}),
        []))
    seen = []
    monkeypatch.setattr(mc.spice, "measure_points", lambda points, make_deck, per_deck, group: seen.extend(points) or [
        {"delay": 1e-10, "slew": 1e-10} for _ in points])
    run = mc.Run("etlow_nand2_1", "near", "mismatch", "lhs", 2, 1)
    mc._measure(run, characterise.Condition("tt", 25, 0.8), None)
    drives = liberty.driver_waveforms("lib/etlow_tt_025C_0v80.lib")
    assert len(seen) == 2 * 2 * 2
    for point in seen:
        assert point.drive == drives[("etlow_nand2_1", point.arc.pin)]
        assert point.drive.name == f"etlow_nand2_1_{point.arc.pin}"


def test_derived_models_track_the_kits_own_draws(tmp_path):
    """200 samples of mm_z from a seeded generator against 200 of the kit's own AGAUSS, on etlow_inv_1 at
    near: each sigma ratio must lie within 25 %, the bound set by their two standard errors."""
    folder = tmp_path / "mc"
    sampled = mc.sampled_run("etlow_inv_1", "near", "mismatch", "random", 200, 2, folder)
    reference = mc.reference_run("etlow_inv_1", "near", "mismatch", folder)
    for found in mc.compare(sampled, reference):
        assert abs(found.sigma / found.reference - 1) <= 0.25, (found.arc, found.edge, found.error_pct)
