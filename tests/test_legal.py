import os
import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from etlow import legal

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEGAL = CASES / "legal"
LIBERTY = ROOT / "lib" / "etlow_tt_025C_0v80.lib"


def macros(lef: Path) -> dict[str, dict]:
    found = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", lef.read_text(), re.M | re.S):
        width, height = re.search(r"SIZE (\S+) BY (\S+) ;", body).groups()
        pins = re.findall(r"PIN (\S+)\n.*?LAYER (\S+) ;\n\s+RECT (\S+) \S+ (\S+) \S+ ;", body, re.S)
        found[name] = {"width": Decimal(width), "height": Decimal(height),
                       "pins": {pin: (layer, Decimal(left), Decimal(right)) for pin, layer, left, right in pins}}
    return found


# ABSTRACT LEF

def test_lef_of_two_cells(tmp_path):
    lef = tmp_path / "inv_nand2.lef"
    legal.abstract_lef(CASES / "inv_nand2.lib", lef)
    cells = macros(lef)

    assert sorted(cells) == ["case_inv", "case_nand2"]
    assert cells["case_inv"]["width"] == Decimal("1.38")  # 3.0 um2 is 2.4 sites
    assert cells["case_nand2"]["width"] == Decimal("1.84")  # 4.0 um2 is 3.2 sites
    assert {cell["height"] for cell in cells.values()} == {Decimal("2.72")}

    nand2 = cells["case_nand2"]["pins"]
    assert sorted(nand2) == ["A", "B", "VGND", "VPWR", "Y"]
    assert [nand2[pin] for pin in ("A", "B", "Y")] == [
        ("li1", Decimal("0.145"), Decimal("0.315")),
        ("li1", Decimal("0.605"), Decimal("0.775")),
        ("li1", Decimal("1.065"), Decimal("1.235"))]
    assert nand2["VPWR"] == ("met1", Decimal("0"), Decimal("1.84"))
    assert lef.read_text().rstrip().endswith("END LIBRARY")


def test_lef_widths_at_the_edges(tmp_path):
    lef = tmp_path / "sites.lef"
    legal.abstract_lef(LEGAL / "sites.lib", lef)
    widths = {name: cell["width"] for name, cell in macros(lef).items()}

    # exactly four sites, below the two-site floor, and four pins on three sites of area
    assert widths == {"case_exact": Decimal("1.84"), "case_small": Decimal("0.92"),
                      "case_crowded": Decimal("1.84")}


@pytest.mark.parametrize("liberty, message", [("no_area.lib", "case_nand2 has no area"),
                                              ("no_cell.lib", "holds no cell")])
def test_lef_of_incomplete_liberty_fails(tmp_path, liberty, message):
    with pytest.raises(legal.LegalError, match=message):
        legal.abstract_lef(LEGAL / liberty, tmp_path / "cells.lef")


# CHECK REPORT

def test_empty_report_has_no_violator():
    assert legal.violators("") == []
    assert legal.violators("\n\n\n") == []
    assert legal.violators("max slew\n\nmax capacitance\n\n") == []


def test_met_rows_are_not_violators():
    assert legal.violators((LEGAL / "met_check.rpt").read_text()) == []


def check_mux4(found):
    assert len(found) == 40
    assert {violator.check for violator in found} == {"max slew", "max capacitance"}

    slew = [violator for violator in found if violator.check == "max slew"]
    capacitance = [violator for violator in found if violator.check == "max capacitance"]
    assert len(slew) == 36
    assert [violator.pin for violator in capacitance] == ["s[1]", "s[0]", "_41_/Y", "_40_/Y"]

    first = next(violator for violator in slew if violator.pin == "s[1]")
    assert (first.limit, first.value, first.slack) == pytest.approx((2.20, 4.85, -2.65), abs=1e-9)
    last = capacitance[-1]
    assert (last.limit, last.value, last.slack) == pytest.approx((0.02, 0.05, -0.03), abs=1e-9)


def test_report_with_slew_first():
    check_mux4(legal.violators((LEGAL / "mux4_check.rpt").read_text()))


def test_report_with_capacitance_first():
    slew, capacitance = (LEGAL / "mux4_check.rpt").read_text().split("max capacitance")
    check_mux4(legal.violators("max capacitance" + capacitance + "\n" + slew))


def test_report_with_fanout():
    found = legal.violators((LEGAL / "fanout_check.rpt").read_text())
    fanout = [violator for violator in found if violator.check == "max fanout"]

    assert len(found) == 19
    assert fanout == [legal.Violator("max fanout", "drive/Y", 4.0, 16.0, -12.0)]


@pytest.mark.parametrize("damage", [("-2.65 (VIOLATED)", "(VIOLATED)"),
                                    ("4.85", "4.8x5"),
                                    ("Slew   Slack", "Cap    Slack")])
def test_garbled_report_fails(damage):
    text = (LEGAL / "mux4_check.rpt").read_text().replace(*damage, 1)
    with pytest.raises(legal.LegalError, match="does not parse"):
        legal.violators(text)


def test_text_that_is_no_report_fails():
    with pytest.raises(legal.LegalError, match="line 1 "):
        legal.violators("Error: legal.tcl, 19 STA-1398\n")


# REPAIR

@pytest.fixture(scope="module")
def mux4(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("mux4") / "mux4_mapped.v"
    script = "; ".join([f'read_liberty -lib "{LIBERTY}"', f'read_verilog "{LEGAL / "mux4.v"}"',
                        "synth -top mux4", f'abc -liberty "{LIBERTY}"', "opt_clean",
                        f'write_verilog -noattr "{netlist}"'])

    # abc hangs with a long TMPDIR or a dumb terminal
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    subprocess.run(["yosys", "-q", "-p", script], env=environment, capture_output=True, check=True, timeout=120)
    return netlist


def test_legalise_mux4(tmp_path, mux4):
    out = tmp_path / "mux4_legal.v"
    result = legal.legalise(LIBERTY, mux4, "mux4", out, tmp_path / "work", load=0.005)

    assert result.buffers > 0
    assert result.port_buffers == 18
    assert result.violators == []
    assert result.netlist == out and "module mux4" in out.read_text()
    assert "capacitance violations" in result.log.read_text()


def test_legalise_wrong_top_fails(tmp_path, mux4):
    with pytest.raises(legal.LegalError, match="openroad failed on nokit_top"):
        legal.legalise(LIBERTY, mux4, "nokit_top", tmp_path / "out.v", tmp_path / "work", load=0.005)


def test_legalise_missing_netlist_fails(tmp_path):
    with pytest.raises(legal.LegalError, match="absent.v does not exist"):
        legal.legalise(LIBERTY, LEGAL / "absent.v", "mux4", tmp_path / "out.v", tmp_path / "work", load=0.005)


def test_legalise_without_flow_scripts_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    netlist = tmp_path / "small.v"
    netlist.write_text("module small (a, y);\n  input a;\n  output y;\n  etlow_inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(legal.LegalError, match="FLOW_HOME"):
        legal.legalise(LIBERTY, netlist, "small", tmp_path / "out.v", tmp_path / "work", load=0.004)


# WIRES THROUGH THE LIBRARY (DR35)

WIRE = 1.72375e-15      # F, 10 um of met1 to one load pin


def input_capacitances(path: Path) -> dict:
    from liberty.parser import parse_liberty
    found = {}
    for cell in parse_liberty(path.read_text()).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            direction = str(pin.get("direction"))
            found[(str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'))] = (
                direction, tuple(None if pin.get(name) is None else float(pin.get(name))
                                 for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")))
    return found


def test_the_wired_library_adds_the_wire_to_every_input_and_nothing_else(tmp_path):
    before = input_capacitances(LIBERTY)
    after = input_capacitances(legal.wired_library(LIBERTY, tmp_path / "wired.lib", WIRE))
    assert set(after) == set(before)
    for key, (direction, values) in before.items():
        if direction == "input":
            assert after[key][1][:3] == pytest.approx([value + 0.00172375 for value in values[:3]], rel=0, abs=1e-9)
        else:
            assert after[key] == (direction, values)


def test_a_wired_library_needs_every_input_capacitance(tmp_path):
    # the case library gives its inputs a capacitance and no rise or fall capacitance
    with pytest.raises(legal.LegalError, match="input case_inv/A has no rise_capacitance"):
        legal.wired_library(CASES / "inv_nand2.lib", tmp_path / "wired.lib", WIRE)
    path = tmp_path / "bare.lib"
    path.write_text("library (x) {\n")
    with pytest.raises(legal.LegalError):
        legal.wired_library(path, tmp_path / "wired.lib", WIRE)


def test_legalise_refuses_unknown_parasitics(tmp_path, mux4):
    with pytest.raises(legal.LegalError, match="no parasitics 'spef'"):
        legal.legalise(LIBERTY, mux4, "mux4", tmp_path / "out.v", tmp_path / "work", load=0.005, parasitics="spef")


@pytest.fixture(scope="module")
def fanout(tmp_path_factory):
    """The eight-way select of tests/cases/paths/fanout.v, mapped at 1.8 V."""
    nom = ROOT / "lib" / "etlow_tt_025C_1v80.lib"
    netlist = tmp_path_factory.mktemp("fanout") / "fanout_mapped.v"
    script = "; ".join([f'read_liberty -lib "{nom}"', f'read_verilog "{CASES / "paths" / "fanout.v"}"',
                        "synth -flatten -top fanout", f'abc -liberty "{nom}" -dont_use etlow_inv_4', "opt_clean -purge",
                        "splitnets -ports", f'write_verilog -noattr -noexpr "{netlist}"'])
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    subprocess.run(["yosys", "-q", "-p", script], env=environment, capture_output=True, check=True, timeout=120)
    return nom, netlist


@pytest.mark.parametrize("passes, left", [(1, True), (2, False)])
def test_a_second_pass_splits_what_the_first_left_on_eight_select_inputs(tmp_path, monkeypatch, fanout, passes, left):
    # a select input takes 18.06 fF with its wire at 1.8 V, so one buffer of 20 fF drives exactly one
    nom, netlist = fanout
    monkeypatch.setattr(legal, "PASSES", passes)
    wired = legal.wired_library(nom, tmp_path / "wired.lib", WIRE)
    result = legal.legalise(wired, netlist, "fanout", tmp_path / "out.v", tmp_path / "work", load=0.004 + 0.00172375,
                            margin=0, parasitics="none", avoid=("etlow_inv_4",))
    assert bool(result.violators) is left
    assert "etlow_inv_4" not in result.netlist.read_text()
    assert "estimate_parasitics" not in result.log.read_text()
