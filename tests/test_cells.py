import math
import re
from pathlib import Path

import pytest

from etlow import cells, kit, spice, views
from etlow.cells import Balance, CellError, OnState

ROOT = Path(__file__).resolve().parents[1]

# truth tables written out by hand, vectors in binary order with the first input as the high bit
TRUTH = {
    "etlow_inv_1": "10",
    "etlow_inv_4": "10",
    "etlow_buf_1": "01",
    "etlow_nand2_1": "1110",
    "etlow_nor3_1": "10000000",
    "etlow_a21oi_1": "10101000",
    "etlow_mux2_1": "00011011",
}

PINS = {
    "etlow_inv_1": "A VGND VNB VPB VPWR Y",
    "etlow_inv_4": "A VGND VNB VPB VPWR Y",
    "etlow_buf_1": "A VGND VNB VPB VPWR X",
    "etlow_nand2_1": "A B VGND VNB VPB VPWR Y",
    "etlow_nor3_1": "A B C VGND VNB VPB VPWR Y",
    "etlow_a21oi_1": "A1 A2 B1 VGND VNB VPB VPWR Y",
    "etlow_mux2_1": "A0 A1 S VGND VNB VPB VPWR X",
}


def test_table_holds_every_cell():
    assert list(cells.CELLS) == list(TRUTH)


@pytest.mark.parametrize("name", TRUTH)
def test_evaluate_matches_function(name):
    cell = cells.cell(name)
    for vector, want in zip(cells.vectors(cell), TRUTH[name], strict=True):
        assert cells.function_value(cell.function, vector) == int(want), vector
        assert cells.evaluate(cell, vector) == int(want), vector


def test_logic_inputs_fail():
    cell = cells.cell("etlow_nand2_1")
    with pytest.raises(CellError, match="exactly the pins"):
        cells.evaluate(cell, {"A": 1})
    with pytest.raises(CellError, match="not 0 or 1"):
        cells.evaluate(cell, {"A": 1, "B": 2})
    with pytest.raises(CellError, match="unbalanced|ends early"):
        cells.function_value("(!(A&B)", {"A": 1, "B": 1})
    with pytest.raises(CellError, match="no value for pin C"):
        cells.function_value("(A&C)", {"A": 1, "B": 1})


def test_written_views(tmp_path):
    views.write_views(tmp_path)
    for name, pins in PINS.items():
        lines = (tmp_path / "netlists" / f"{name}.spice").read_text().splitlines()
        assert lines[0].startswith("* etlow cells build wrote this file")
        assert lines[1] == f".subckt {name} {pins}"
        twin = kit.twin_netlist(cells.cell(name).twin).splitlines()[0].split()[2:]
        assert lines[1].split()[2:] == twin
        for line in lines[2:-1]:
            _, _, _, _, body, model, w, l, *multiple = line.split()
            assert (model, body) in {("sky130_fd_pr__nfet_01v8", "VNB"), ("sky130_fd_pr__pfet_01v8", "VPB")}
            assert re.fullmatch(r"w=[0-9.]+", w) and re.fullmatch(r"l=0\.(3|15)", l)
            if multiple:
                m, mult = multiple
                assert re.fullmatch(r"m=\d+", m) and mult == "mult=" + m[2:]
        assert lines[-1] == f".ends {name}"
        verilog = (tmp_path / "verilog" / f"{name}.v").read_text()
        assert verilog.startswith("// etlow cells build wrote this file")
        assert verilog.count("`ifdef USE_POWER_PINS") == 2


def test_committed_views_match_the_table(tmp_path):
    (tmp_path / "lib").symlink_to(ROOT / "lib")
    views.write_views(tmp_path)
    for folder, suffix in (("netlists", "spice"), ("verilog", "v")):
        for name in cells.CELLS:
            written = (tmp_path / folder / f"{name}.{suffix}").read_text()
            assert (ROOT / folder / f"{name}.{suffix}").read_text() == written, f"{folder}/{name}: rerun etlow cells build"


def test_unknown_cell_fails():
    with pytest.raises(CellError, match="unknown cell 'etlow_xor9'"):
        cells.netlist("etlow_xor9")


@pytest.mark.parametrize("change, message", [
    (dict(w=0.40), "outside"),                                  # under 0.42
    (dict(w=0.70), "outside"),                                  # wider than an NMOS finger
    (dict(w=0.52), "grid"),
    (dict(body="VPB"), "body"),
    (dict(type="pfet_hvt"), "unknown device type"),
    (dict(source="B"), "input on a channel"),
])
def test_bad_device_fails(change, message):
    base = dict(name="X0", type="nfet", drain="Y", gate="A", source="VGND", body="VNB", w=0.5, l=0.3)
    devices = (cells.Device(**{**base, **change}),
               cells.Device("X1", "pfet", "Y", "A", "VPWR", "VPB", 1.0, 0.15))
    with pytest.raises(CellError, match=message):
        cells.Cell("t", ("A", "B"), "Y", "(!A)", "", devices)


def test_pfet_finger_limit():
    just_over = cells.Device("X1", "pfet", "Y", "A", "VPWR", "VPB", 1.05, 0.15)
    nfet = cells.Device("X0", "nfet", "Y", "A", "VGND", "VNB", 0.5, 0.3)
    with pytest.raises(CellError, match="outside"):
        cells.Cell("t", ("A",), "Y", "(!A)", "", (nfet, just_over))


def test_single_path_states():
    def labels(name, node):
        return [(s.network, s.label()) for s in cells.onstates(cells.cell(name), node)]
    assert labels("etlow_inv_4", "Y") == [("up", "A=0"), ("down", "A=1")]
    assert labels("etlow_nand2_1", "Y") == [("up", "A=0 B=1"), ("up", "A=1 B=0"), ("down", "A=1 B=1")]
    assert labels("etlow_nor3_1", "Y") == [("up", "A=0 B=0 C=0"), ("down", "A=0 B=0 C=1"),
                                           ("down", "A=0 B=1 C=0"), ("down", "A=1 B=0 C=0")]
    assert labels("etlow_mux2_1", "m") == [("up", "A0=0 A1=0 S=0"), ("up", "A0=0 A1=0 S=1"),
                                           ("down", "A0=0 A1=1 S=1"), ("down", "A0=1 A1=0 S=0")]


def _pairs(network, currents):
    return [(OnState("Y", network, (("A", k),)), current) for k, current in enumerate(currents)]


@pytest.mark.parametrize("ups, downs", [([5e-6, 7e-6], [9e-6, 6e-6]), ([7e-6, 5e-6], [6e-6, 9e-6])])
def test_worst_is_the_least_in_both_orders(ups, downs):
    result = cells.balance("c", "Y", _pairs("up", ups) + _pairs("down", downs))
    assert result.up[1] == 5e-6 and result.down[1] == 6e-6


@pytest.mark.parametrize("up, down, within", [
    (1.199, 1.0, True), (1.0, 1.199, True),
    (1.201, 1.0, False), (1.0, 1.201, False),
])
def test_balance_limit(up, down, within):
    result = Balance("c", "Y", _pairs("up", [up])[0], _pairs("down", [down])[0], ())
    assert result.within is within
    assert bool(cells.balance_misses([result])) is not within


def test_balance_needs_both_networks():
    with pytest.raises(CellError, match="pull-up and pull-down"):
        cells.balance("c", "Y", _pairs("up", [1e-6]))


def test_garbled_onstate_result_fails():
    deck, states = cells.onstate_deck(cells.cell("etlow_nand2_1"), "Y")
    good = {"m0_up": 1e-5, "m1_up": 1e-5, "m2_down": 1e-5}
    assert len(cells.read_currents(deck.name, states, good)) == 3
    for values, message in [
        ({"m0_up": 1e-5, "m1_up": 1e-5}, "missing"),
        ({**good, "m3_down": 1e-5}, "unexpected"),
        ({**good, "m2_down": -1e-5}, "not a positive"),
        ({**good, "m1_up": 0.0}, "not a positive"),
        ({**good, "m0_up": math.nan}, "not a positive"),
    ]:
        with pytest.raises(CellError, match=message):
            cells.read_currents(deck.name, states, values)
    output = "m0_up = 1.0e-05\nm1_up = 1.0e-05\n"
    with pytest.raises(spice.SpiceError, match="m2_down is missing"):
        spice.parse(deck, output)
    with pytest.raises(spice.SpiceError, match="unparsed value"):
        spice.parse(deck, output + "m2_down = 1.0e-05x\n")


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        cells.onstate_deck(cells.cell("etlow_inv_1"), "Y", kit_name="nokit")


def test_on_current_balance():
    balances = cells.onstate_currents()
    assert [(b.cell, b.node) for b in balances] == [
        (name, node) for name, cell in cells.CELLS.items() for node in cell.balanced_nodes]
    assert cells.balance_misses(balances) == []


def test_logic_margin():
    cell = cells.cell("etlow_inv_1")
    vecs = cells.vectors(cell)
    assert cells.logic_misses(cell, vecs, {"m0_out": 0.7201, "m1_out": 0.0799}) == []
    assert len(cells.logic_misses(cell, vecs, {"m0_out": 0.7199, "m1_out": 0.0799})) == 1
    assert len(cells.logic_misses(cell, vecs, {"m0_out": 0.7201, "m1_out": 0.0801})) == 1
    with pytest.raises(CellError, match="m1_out is missing"):
        cells.logic_misses(cell, vecs, {"m0_out": 0.8})


def test_logic_transient():
    plans = [(cell, *cells.logic_deck(cell)) for cell in cells.CELLS.values()]
    results = spice.measure([deck for _, deck, _ in plans])
    misses = [miss for (cell, _, vecs), values in zip(plans, results)
              for miss in cells.logic_misses(cell, vecs, values)]
    assert misses == []


def test_inverter_on_currents_against_its_devices_alone():
    """The pull-up and pull-down currents of etlow_inv_1 against each of its two transistors in a deck of its own."""
    vdd = cells.SIZING_VDD
    inverter = cells.cell("etlow_inv_1")
    measured = cells.onstate_currents([inverter])[0]
    lines = [f"* etlow_inv_1 devices alone at {vdd} V", kit.model_block("tt"), ".temp 25", f".option {spice.OPTIONS}"]
    for device in inverter.devices:
        terminals = f" {device.drain} {device.gate} {device.source} {device.body} "
        lines.append(device.line().replace(terminals, " dn gn 0 0 " if device.type == "nfet" else " dp gp sp sp "))
    lines += [f"vdn dn 0 {vdd}", f"vgn gn 0 {vdd}", f"vsp sp 0 {vdd}", "vdp dp 0 0", "vgp gp 0 0",
              ".control", "op", "let m0_down = -i(vdn)", "print m0_down", "let m1_up = i(vdp)", "print m1_up",
              "quit", ".endc", ".end"]
    deck = spice.Deck("inverter devices", "\n".join(lines) + "\n", kit.corner_section("tt")[1], ("m0_down", "m1_up"))
    alone = spice.measure([deck])[0]
    assert measured.down[1] == pytest.approx(alone["m0_down"], rel=0.01, abs=0)
    assert measured.up[1] == pytest.approx(alone["m1_up"], rel=0.01, abs=0)
