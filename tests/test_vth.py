import math
import tomllib
from pathlib import Path

import pytest

from etlow import cells, cli, kit, characterise, spice, vth
from etlow.vth import CurrentCheck, GmCheck, GmFit, Threshold, Transistor, VthError

ROOT = Path(__file__).resolve().parents[1]

# proposed by the run of etlow vth on the committed cells
NOM, MID, NEAR = 1.80, 1.20, 0.80

NFET = Transistor("nfet", cells.NFET, 0.50, 0.30)
PFET = Transistor("pfet", cells.PFET, 1.00, 0.15)


def threshold(device, linear, process="tt", temp=25.0, saturation=0.5):
    return Threshold(device, process, temp, linear, saturation)


# DEVICES AND DECKS

def test_fingers_collapse_to_one_device():
    found = vth.cell_devices({"etlow_inv_1": cells.CELLS["etlow_inv_1"]})
    assert [(d.type, d.w, d.l) for d in found] == [("nfet", 0.50, 0.30), ("pfet", 1.00, 0.15)]
    assert len(vth.cell_devices()) < sum(len(c.devices) for c in cells.CELLS.values())


def test_empty_table_and_bad_device_fail():
    with pytest.raises(VthError, match="no devices"):
        vth.cell_devices({})
    with pytest.raises(VthError, match="neither"):
        Transistor("jfet", cells.NFET, 1.0, 0.3)
    with pytest.raises(VthError, match="no device size"):
        Transistor("nfet", cells.NFET, 0.0, 0.3)


def test_extraction_deck():
    deck = vth.extraction_deck(PFET, "ss", -40.0)
    lines = deck.text.splitlines()
    assert lines[0].startswith("* etlow vth: sky130_fd_pr__pfet_01v8 w=1 l=0.15")
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert f".option {spice.OPTIONS}" in lines
    assert ".temp -40" in lines
    assert "vsource s 0 1.8" in lines
    assert "alter vds dc=-1.8" in lines
    assert "meas dc m0_lin find vgate when id=6.666667e-07" in lines
    assert deck.measures == ("m0_lin", "m0_sat")
    assert deck.includes == kit.corner_section("ss")[1]


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        vth.extraction_deck(NFET, "tt", 25.0, kit_name="nokit")


# READING

def test_failed_or_missing_measure_fails_with_device_and_corner():
    deck = vth.extraction_deck(NFET, "ff", 125.0)
    failed = spice.Result(deck, {"m0_sat": 0.5}, {"m0_lin"})
    with pytest.raises(VthError, match=r"nfet_01v8 0\.50/0\.30 at ff, 125 C: .* linear sweep"):
        vth.read_threshold(NFET, "ff", 125.0, failed)
    missing = spice.Result(deck, {"m0_lin": 0.6})
    with pytest.raises(VthError, match="saturation sweep"):
        vth.read_threshold(NFET, "ff", 125.0, missing)


def test_wrong_sign_fails():
    deck = vth.extraction_deck(PFET, "tt", 25.0)
    with pytest.raises(VthError, match="wrong sign"):
        vth.read_threshold(PFET, "tt", 25.0, spice.Result(deck, {"m0_lin": 0.77, "m0_sat": -0.52}))
    read = vth.read_threshold(PFET, "tt", 25.0, spice.Result(deck, {"m0_lin": -0.77, "m0_sat": -0.52}))
    assert (read.linear, read.saturation) == (0.77, 0.52)


def test_sweep_short_of_the_criterion_fails():
    deck = vth.extraction_deck(NFET, "ss", -40.0, swing=0.2)
    (result,) = spice.simulate([deck])
    assert result.failed == {"m0_lin", "m0_sat"}
    with pytest.raises(VthError, match=r"nfet_01v8 0\.50/0\.30 at ss, -40 C: the drain current never reaches"):
        vth.read_threshold(NFET, "ss", -40.0, result, swing=0.2)


def test_sweep_points_missing_or_extra_fail():
    grid = [0.0, 0.1, 0.2]
    assert vth.read_sweep("gm", {"m0_id": 1e-9, "m1_id": 2e-9, "m2_id": 3e-9}, grid)[1] == [1e-9, 2e-9, 3e-9]
    with pytest.raises(VthError, match="point 1"):
        vth.read_sweep("gm", {"m0_id": 1e-9, "m2_id": 3e-9}, grid)
    with pytest.raises(VthError, match="off the sweep grid"):
        vth.read_sweep("gm", {"m0_id": 1e-9, "m1_id": 2e-9, "m2_id": 3e-9, "m3_id": 4e-9}, grid)


# CHECKS

@pytest.mark.parametrize("factor, passed", [(1.0201, False), (1.0199, True), (0.9799, False), (0.9801, True)])
def test_current_check_limit(factor, passed):
    check = CurrentCheck("probe", 0.6, 1e-7, 1e-7 * factor)
    assert check.passed is passed


@pytest.mark.parametrize("measured", [0.0, -1e-7, math.nan, math.inf, None])
def test_current_check_refuses_garbled_current(measured):
    with pytest.raises(VthError):
        CurrentCheck("probe", 0.6, 1e-7, measured)


@pytest.mark.parametrize("offset, passed", [(0.1501, False), (0.1499, True), (-0.1501, False), (-0.1499, True)])
def test_gm_check_limit(offset, passed):
    check = GmCheck("probe", 0.6, GmFit(0.9, 1e-5, 3e-6, 0.6 + offset))
    assert check.passed is passed


def test_gm_check_refuses_garbled_values():
    with pytest.raises(VthError):
        GmCheck("probe", 0.6, GmFit(0.9, 1e-5, 3e-6, math.nan))
    with pytest.raises(VthError):
        GmCheck("probe", -0.6, GmFit(0.9, 1e-5, 3e-6, 0.6))


def steep_at(start):
    """Currents rising by 0.01 a step, and by 0.2 over the two steps after start."""
    volts = [k * 0.1 for k in range(11)]
    current, value = [], 0.001
    for k in range(11):
        current.append(value)
        value += 0.2 if start <= k < start + 2 else 0.01
    return volts, current


@pytest.mark.parametrize("start", [3, 6])
def test_gm_threshold_finds_the_steepest_point(start):
    volts, current = steep_at(start)
    fit = vth.gm_threshold(volts, current, 0.05)
    # central difference at the middle of the steep pair is 0.4 / 0.2 = 2 S
    assert fit.vgs == pytest.approx(volts[start + 1], rel=1e-6, abs=0)
    assert fit.gm == pytest.approx(2.0, rel=1e-6, abs=0)
    want = volts[start + 1] - current[start + 1] / 2.0 - 0.025
    assert fit.threshold == pytest.approx(want, rel=1e-6, abs=0)


@pytest.mark.parametrize("volts, current, message", [
    ([], [], "empty"),
    (None, None, "empty"),
    ([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [1e-9, 2e-9, 5e-9, 4e-9, 8e-9, 9e-9], "not positive and rising"),
    ([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [1e-9, 2e-9, None, 4e-9, 8e-9, 9e-9], "missing"),
    ([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [1e-9, 2e-9, math.nan, 4e-9, 8e-9, 9e-9], "not finite"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [1e-9, 2e-9, 3e-9, 4e-9, 8e-9, 9e-9], "voltages against"),
    ([0.0, 0.1, 0.1, 0.3, 0.4, 0.5], [1e-9, 2e-9, 3e-9, 4e-9, 8e-9, 9e-9], "voltages do not rise"),
    ([0.0, 0.1, 0.2], [1e-9, 2e-9, 3e-9], "too few"),
    ([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [1e-9, 2e-9, 4e-9, 8e-9, 16e-9, 32e-9], "end of the sweep"),
])
def test_garbled_gm_sweep_fails(volts, current, message):
    with pytest.raises(VthError, match=message):
        vth.gm_threshold(volts, current, 0.05)


# PROPOSAL

@pytest.mark.parametrize("first, second", [(0.62, 0.77), (0.77, 0.62)])
def test_near_takes_the_highest_in_both_orders(first, second):
    found = [threshold(NFET, first), threshold(PFET, second)]
    for order in (found, found[::-1]):
        proposal = vth.propose(order, [NFET, PFET])
        assert (proposal.nom, proposal.mid, proposal.near) == (1.80, 1.20, 0.80)
        assert proposal.highest.linear == 0.77


def test_near_reads_tt_25_only():
    found = [threshold(NFET, 0.62), threshold(PFET, 0.66), threshold(PFET, 0.95, process="ss"),
             threshold(PFET, 0.91, temp=-40.0)]
    assert vth.propose(found, [NFET, PFET]).near == 0.70


@pytest.mark.parametrize("highest, near, mid", [
    (0.7499, 0.75, 1.15),    # sqrt(1.35) = 1.162
    (0.7501, 0.80, 1.20),
    (0.75, 0.75, 1.15),
    (0.60, 0.60, 1.05),      # sqrt(1.08) = 1.039
    (0.70, 0.70, 1.10),      # sqrt(1.26) = 1.122
])
def test_rounding(highest, near, mid):
    proposal = vth.propose([threshold(NFET, 0.3), threshold(PFET, highest)], [NFET, PFET])
    assert (proposal.near, proposal.mid) == (near, mid)


def test_proposal_inputs_fail():
    with pytest.raises(VthError, match=r"pfet_01v8 1\.00/0\.15"):
        vth.propose([threshold(NFET, 0.6), threshold(PFET, 0.7, process="ss")], [NFET, PFET])
    with pytest.raises(VthError, match="no cell devices"):
        vth.propose([threshold(NFET, 0.6)], [])
    with pytest.raises(VthError, match="not below nom"):
        vth.propose([threshold(NFET, 1.79)], [NFET])
    with pytest.raises(VthError, match="positive"):
        threshold(NFET, math.nan)


def test_supplies_text_layout():
    proposal = vth.propose([threshold(NFET, 0.6), threshold(PFET, 0.77)], [NFET, PFET])
    text = vth.supplies_text(proposal)
    assert text.startswith("# etlow vth wrote this file")
    assert tomllib.loads(text) == {"supply": {"nom": {"vdd": 1.8}, "mid": {"vdd": 1.2}, "near": {"vdd": 0.8}}}
    assert "vdd = 1.20\n" in text


# RUNS

def test_proposal_of_the_cells():
    study = vth.run(temps=[25.0], processes=["tt"])
    assert (study.proposal.nom, study.proposal.mid, study.proposal.near) == (NOM, MID, NEAR)
    assert study.proposal.highest.device == PFET
    assert study.misses == []
    assert [check.device for check in study.currents] == [d.label for d in vth.cell_devices()]
    assert characterise.supplies(ROOT / "etlow" / "supplies.toml") == {"nom": NOM, "mid": MID, "near": NEAR}


def test_cross_check_miss_keeps_the_supplies(tmp_path):
    study = vth.run(temps=[25.0], processes=["tt"])
    study.currents[0] = CurrentCheck(study.currents[0].device, 0.6, 1e-7, 1.03e-7)
    with pytest.raises(VthError, match=r"cross-check missed.*\+3\.00 %"):
        vth.write(study, tmp_path)
    assert "| miss |" in (tmp_path / "reports" / "vth.md").read_text()
    assert not (tmp_path / "etlow" / "supplies.toml").exists()


def test_temperature_outside_the_models(tmp_path):
    study = vth.run(temps=[150.0], processes=["tt"], devices=[PFET])
    assert [(t.device, t.process, t.temp) for t in study.thresholds] == [(PFET, "tt", 150.0)]
    assert len(study.reference) == len(vth.cell_devices())
    assert study.extrapolated == [150.0]
    assert "The models extrapolate at 150 C" in vth.report(study)
    inside = vth.run(temps=[-40.0, 125.0], processes=["tt"], devices=[PFET])
    assert inside.extrapolated == []
    assert "models extrapolate" not in vth.report(inside)


def test_command_writes_both_files(tmp_path, capsys):
    assert cli.main(["vth", "--temps", "150", "--out", str(tmp_path)]) == 0
    assert "extrapolate there" in capsys.readouterr().err
    report = (tmp_path / "reports" / "vth.md").read_text()
    assert report.splitlines()[0].startswith(f"<!-- etlow vth --temps 150 --out {tmp_path} wrote this report")
    assert "The models extrapolate at 150 C" in report
    assert report.count("| 150 |") == len(vth.PROCESSES) * len(vth.cell_devices())
    supplies = tmp_path / "etlow" / "supplies.toml"
    assert supplies.read_text().startswith("# etlow vth --temps 150")
    assert characterise.supplies(supplies) == {"nom": NOM, "mid": MID, "near": NEAR}
