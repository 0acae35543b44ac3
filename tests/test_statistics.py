import math
import re
from pathlib import Path

import pytest

from etlow import cells, kit, pending, spice, vth

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "statistics"             # our own variants of the excerpts
FIXTURES = Path(__file__).parent / "fixtures" / "statistics"       # lines taken from the kit's model files
SECTION = (".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
           ".param process_mc_factor=1", ".param mismatch_factor=1")
NFET_MC = "sw_vth0_sky130_fd_pr__nfet_01v8_mc"
WRAPPER = "sky130_fd_pr__nfet_g5v0d16v0"
VDD = 0.80
TEMP = 25.0
DEVICES = (vth.Transistor("nfet", cells.NFET, 1.0, 0.30), vth.Transistor("pfet", cells.PFET, 1.0, 0.15))


def read_cases(*names, models=(cells.NFET,)):
    paths = [FIXTURES / name if (FIXTURES / name).is_file() else CASES / name for name in names]
    return kit.read_process_variables(SECTION, paths, models, ROOT / "tests")


def by_name(variables):
    return {variable.name: variable for variable in variables}


def variable(**changes):
    fields = dict(name="sw_polycd", nominal=0.0, distribution="gauss", std=1.5e-9, percent=False,
                  source="fixtures/statistics/parameters.spice:2", origin="switch")
    return kit.ProcessVariable(**{**fields, **changes})


POLYCD = variable()
JUNCTION = variable(name="sw_nsd_pw_cj", nominal=0.00135, std=2.5, percent=True)
WELL = variable(name="sw_nw_rs_mult", nominal=1.0, distribution="lognormal", std=0.12)
THRESHOLD = variable(name=NFET_MC, std=0.006, source="fixtures/statistics/globals.spice:26", origin="vary")


# PARSING

def test_vary_and_switch_lines():
    found = by_name(read_cases("parameters.spice", "globals.spice", "device.spice"))
    assert set(found) == {"sw_polycd", "sw_activecd", "sw_nsd_pw_cj", "sw_tox_lv_mc", NFET_MC}
    assert found[NFET_MC] == THRESHOLD
    assert found["sw_polycd"] == POLYCD
    assert found["sw_nsd_pw_cj"] == variable(name="sw_nsd_pw_cj", nominal=0.00135, std=2.5, percent=True,
                                             source="fixtures/statistics/parameters.spice:5")


def test_lognormal_switch_line():
    (found,) = read_cases("parameters.spice", "globals.spice", "device.spice", models=(WRAPPER,))
    assert found == variable(name="sw_nw_rs_mult", nominal=1.0, distribution="lognormal", std=0.12,
                             source="fixtures/statistics/parameters.spice:4")


@pytest.mark.parametrize("names, message", [
    (("garbled_switch.spice", "globals.spice", "device.spice"), r"cases/statistics/garbled_switch\.spice:2: cannot read"),
    (("parameters.spice", "garbled_vary.spice", "device.spice"), r"cases/statistics/garbled_vary\.spice:24: cannot read"),
    (("parameters.spice", "missing_vary.spice", "device.spice"), rf"fixtures/statistics/device\.spice:5: {NFET_MC} moves"),
    (("parameters.spice", "disagree_vary.spice", "device.spice"), r"fixtures/statistics/parameters\.spice:2 and cases/statistics/disagree_vary\.spice:22"),
    (("parameters.spice", "globals.spice"), "defines the subcircuit"),
])
def test_garbled_or_missing_statistics_fail(names, message):
    with pytest.raises(kit.KitError, match=message):
        read_cases(*names)


def test_variables_of_the_cell_devices():
    found = by_name(kit.process_variables())
    assert set(found) == {"sw_polycd", "sw_activecd", "sw_nsd_pw_cj", "sw_psd_nw_cj", "sw_tox_lv_mc", NFET_MC,
                          "sw_vth0_sky130_fd_pr__pfet_01v8_mc", "sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc"}
    assert found[NFET_MC].source == "continuous/models_global.spice:139"
    assert found["sw_polycd"].source == "continuous/parameters_fet_tt.spice:19"


# VALUES

@pytest.mark.parametrize("subject, expected", [
    (POLYCD, (0.0, 1.5e-9, -1.5e-9)),
    (JUNCTION, (0.00135, 0.00138375, 0.00131625)),
    (variable(nominal=2.0, distribution="lognormal", std=0.12), (2.0, 2.2549937031587514, 1.773840873434315)),
])
def test_value_at_scores(subject, expected):
    assert [subject.value(z) for z in (0, 1, -1)] == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("changes, message", [
    ({"distribution": "uniform"}, "neither gauss nor lognormal"),
    ({"origin": "guess"}, "neither switch nor vary"),
    ({"distribution": "lognormal", "percent": True}, "only a gauss"),
    ({"std": 0.0}, "not a positive"),
    ({"std": float("nan")}, "not a positive"),
    ({"nominal": float("inf")}, "nominal"),
])
def test_garbled_variable_fails(changes, message):
    with pytest.raises(kit.KitError, match=message):
        variable(**changes)


def test_smallest_spread_is_accepted():
    assert variable(std=1e-300).value(1) == 1e-300


def test_process_params_lines():
    lines = kit.process_params([POLYCD, JUNCTION, THRESHOLD], {"sw_polycd": 2, "sw_nsd_pw_cj": -1, NFET_MC: 0.5})
    assert lines == [".func sw_polycd() {3e-09}", ".func sw_nsd_pw_cj() {0.00131625}", f".param {NFET_MC} = 0.003"]


def test_process_params_take_scores_in_order():
    assert kit.process_params([POLYCD, THRESHOLD], [2, 0.5]) == kit.process_params(
        [POLYCD, THRESHOLD], {NFET_MC: 0.5, "sw_polycd": 2})


@pytest.mark.parametrize("scores, message", [
    ({"sw_polycd": 1}, "missing"),
    ([1], "1 scores for 2"),
    ([1, 0, 0], "3 scores for 2"),
    ({"sw_polycd": 1, NFET_MC: 0, "sw_nldd": 0}, "unknown"),
    ({"sw_polycd": float("nan"), NFET_MC: 0}, "not a number"),
    ({"sw_polycd": "1", NFET_MC: 0}, "not a number"),
])
def test_process_params_refuse_bad_scores(scores, message):
    with pytest.raises(kit.KitError, match=message):
        kit.process_params([POLYCD, THRESHOLD], scores)


def test_process_params_refuse_a_repeated_variable():
    with pytest.raises(kit.KitError, match="repeat"):
        kit.process_params([POLYCD, POLYCD], {"sw_polycd": 0})


# REFERENCE LINES

def test_reference_lines_draw_each_variable_once():
    lines = kit.reference_lines("tt", "process", 3, [POLYCD, JUNCTION, WELL, THRESHOLD])
    assert lines == [
        ".option seed=3",
        ".func etlow_draw(nominal, deviation) {agauss(nominal, deviation, 1)}",
        ".param etlow_draw_sw_polycd = {etlow_draw(0, 1.5e-09)}",
        ".func sw_polycd() {etlow_draw_sw_polycd}",
        ".param etlow_draw_sw_nsd_pw_cj = {etlow_draw(0.00135, 3.375e-05)}",
        ".func sw_nsd_pw_cj() {etlow_draw_sw_nsd_pw_cj}",
        ".param etlow_draw_sw_nw_rs_mult = {1*exp(etlow_draw(0, 0.12))}",
        ".func sw_nw_rs_mult() {etlow_draw_sw_nw_rs_mult}",
        f".param {NFET_MC} = {{etlow_draw(0, 0.006)}}",
    ]


def test_reference_lines_of_mismatch_are_the_mm_switches():
    assert kit.reference_lines("tt", "mismatch", 1) == [".option seed=1", *kit.corner_section("tt_mm")[0]]
    assert ".param MC_MM_SWITCH=1" in kit.reference_lines("tt", "both", 1, [POLYCD])


@pytest.mark.parametrize("mode, seed, message", [
    ("global", 1, "unknown Monte Carlo mode"),
    ("both", 0, "not a positive integer"),
    ("both", True, "not a positive integer"),
    ("both", 1.0, "not a positive integer"),
])
def test_reference_lines_refuse_bad_mode_or_seed(mode, seed, message):
    with pytest.raises(kit.KitError, match=message):
        kit.reference_lines("tt", mode, seed, [POLYCD])


def test_reference_lines_need_an_mm_section():
    with pytest.raises(kit.KitError, match="no model section 'mc_mm'"):
        kit.reference_lines("mc", "mismatch", 1)


# DERIVED MODELS

def test_derived_copy_reads_mm_z(tmp_path):
    copy = kit.derived_fet_models(FIXTURES / "device.spice", tmp_path)
    lines = copy.read_text().splitlines()
    assert len(lines) == len((FIXTURES / "device.spice").read_text().splitlines())
    assert lines[0] == ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1 mm_z=0"
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*mm_z/sqrt(l*w*mult)" in lines[4]
    assert "AGAUSS" not in copy.read_text().upper()
    assert kit.derived_fet_models(FIXTURES / "device.spice", tmp_path) == copy


def test_changed_source_gives_a_new_copy(tmp_path):
    source = tmp_path / "models_fet.spice"
    source.write_text((FIXTURES / "device.spice").read_text())
    first = kit.derived_fet_models(source, tmp_path / "models")
    source.write_text(source.read_text().replace("0.992", "0.9925"))
    second = kit.derived_fet_models(source, tmp_path / "models")
    assert first != second and first.is_file() and second.is_file()


@pytest.mark.parametrize("text, message", [
    (".subckt x d g s b\nr1 d s {1+MC_MM_SWITCH*AGAUSS(0,1.0,1)+AGAUSS(0,1,1)}\n.ends\n", r":2: a random draw"),
    (".subckt x d g s b\nr1 d s 1\n.ends\n", "no MC_MM_SWITCH"),
    (".subckt x d g s b mm_z=1\nr1 d s {MC_MM_SWITCH*AGAUSS(0,1.0,1)}\n.ends\n", r":1: .* already has"),
])
def test_derivation_refuses_unexpected_text(text, message):
    with pytest.raises(kit.KitError, match=message):
        kit.derive_fet_text(text)


# THRESHOLD SIGMA

def test_threshold_sigma_by_hand():
    geometry = (0.008 * 8 / 0.30 + 0.992) * (0.035 * 7 / 1.0 + 0.965) * (0.001 * 56 / 0.30 + 0.999)
    want = 3.356e-3 / math.sqrt(0.30) * geometry
    assert kit.threshold_sigma(cells.NFET, 1.0, 0.30) == pytest.approx(want, rel=1e-9, abs=0)
    assert kit.threshold_sigma(cells.PFET, 1.0, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.15), rel=1e-9, abs=0)
    single = kit.threshold_sigma(cells.PFET, 1.0, 0.15)
    assert kit.threshold_sigma(cells.PFET, 1.0, 0.15, 4) == pytest.approx(single / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("model, w, l, mult, message", [
    ("sky130_fd_pr__nfet_bogus", 1.0, 0.30, 1, "no subcircuit"),
    (cells.NFET, 0.0, 0.30, 1, "w=0.0"),
    (cells.NFET, 1.0, float("nan"), 1, "l=nan"),
    (cells.NFET, 1.0, 0.30, -1, "mult=-1"),
])
def test_threshold_sigma_refuses_bad_devices(model, w, l, mult, message):
    with pytest.raises(kit.KitError, match=message):
        kit.threshold_sigma(model, w, l, mult)


@pytest.mark.parametrize("ratio, agrees", [
    (1.049, True), (0.951, True), (1.051, False), (0.949, False), (2.0, False), (0.5, False), (-1.0, False),
])
def test_sigma_comparison_limit(ratio, agrees):
    assert kit.sigma_agrees(ratio * 0.0106, 0.0106) is agrees


@pytest.mark.parametrize("measured, predicted", [(float("nan"), 0.01), (0.01, None), (0.01, 0.0)])
def test_sigma_comparison_refuses_garbled_values(measured, predicted):
    with pytest.raises(kit.KitError):
        kit.sigma_agrees(measured, predicted)


# SIMULATIONS

def derived(process="tt"):
    folder = spice.build_dir() / "models"
    return kit.derived_block(process, folder), kit.derived_section(process, folder)[1]


def inverter_deck(models, includes, tag, score=None):
    cell = cells.cell("etlow_inv_1")
    netlist = cell.netlist()
    if score is not None:
        netlist = re.sub(r"^(X\d+ .*)$", rf"\1 {kit.SCORE}={score}", netlist, flags=re.MULTILINE)
    steps = [
        "tran 1e-11 20n 0 2e-10",
        "meas tran m0_fall trig v(a) val=0.4 rise=1 targ v(y) val=0.4 fall=1",
        "meas tran m0_rise trig v(a) val=0.4 fall=1 targ v(y) val=0.4 rise=1",
        "meas tran m0_supply min i(vvpwr)",
    ]
    values = {
        "cell": cell.name, "what": f"delays and supply current ({tag})", "corner": kit.corner_name("tt", TEMP, VDD),
        "models": models, "temp": spice.spice_number(TEMP), "options": spice.OPTIONS, "netlist": netlist,
        "ports": " ".join(cell.ports), "vdd": spice.spice_number(VDD),
        "inputs": "vin_a A 0 pwl(0 0 1n 0 1.05n 0.8 10n 0.8 10.05n 0)", "output": cell.output,
        "steps": "\n".join(steps),
    }
    name = f"statistics_{cell.name}_{tag}"
    text = spice.render(spice.template("arc.sp"), values, name)
    return spice.Deck(name, text, tuple(includes), ("m0_fall", "m0_rise", "m0_supply"))


def scored_deck(device, lines=(), score=0, tag=""):
    """vth.py's extraction deck on the derived models, the device at mm_z = score, lines after the includes."""
    deck = vth.extraction_deck(device, "tt", TEMP)
    block, includes = derived()
    # the derived copy keeps the switch in front of mm_z, so a scored deck turns it on as etlow mc does
    block = block.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    text = deck.text.replace(kit.model_block("tt"), "\n".join([block, *lines]))
    text, count = re.subn(r"^(xdev .*)$", rf"\1 {kit.SCORE}={score}", text, flags=re.MULTILINE)
    assert count == 1 and block in text
    return spice.Deck(f"{deck.name}_{tag}", text, includes, deck.measures)


def signed_threshold(device, result):
    return device.sign * vth.read_threshold(device, "tt", TEMP, result).linear


def test_derived_copy_at_zero_matches_the_kit():
    own = inverter_deck(kit.model_block("tt"), kit.corner_section("tt")[1], "kit")
    copy = inverter_deck(*derived(), "mm_z0", score=0)
    first, second = spice.measure([own, copy])
    assert first == second
    assert first["m0_fall"] > 0 and first["m0_rise"] > 0 and first["m0_supply"] < 0


@pytest.mark.parametrize("device", DEVICES, ids=lambda device: device.type)
def test_threshold_sigma_matches_simulation(device):
    up, down = (signed_threshold(device, result) for result in
                spice.simulate([scored_deck(device, score=score, tag=f"z{score:+d}") for score in (1, -1)]))
    measured = (up - down) / 2
    predicted = kit.threshold_sigma(device.model, device.w, device.l)
    assert not kit.sigma_agrees(measured, 2 * predicted)
    assert not kit.sigma_agrees(measured, -predicted)
    # a miss stays a test case and must stand on the pending list under this key; a pass must not
    key = f"test:threshold_sigma:{device.name}/{device.size}"
    rows = {row.key for row in pending.read(ROOT / "signoff" / "pending")[0]}
    if kit.sigma_agrees(measured, predicted):
        assert key not in rows, f"{key} passes now ({measured / predicted:.3f}) and must leave signoff/pending"
    else:
        assert key in rows, (f"{device.label}: simulated {measured * 1e3:.3f} mV against {predicted * 1e3:.3f} mV "
                             f"({measured / predicted:.3f}), and {key} is not on signoff/pending")


def test_process_override_moves_the_threshold():
    device = DEVICES[0]
    variables = kit.process_variables()
    zero = {variable.name: 0 for variable in variables}
    shifted = dict(zero, **{NFET_MC: 2})
    wider = dict(zero, sw_polycd=3)
    plain_param = f".param sw_polycd = {by_name(variables)['sw_polycd'].value(3):.12g}"
    decks = [
        scored_deck(device, kit.process_params(variables, zero), tag="nominal"),
        scored_deck(device, kit.process_params(variables, shifted), tag="vth_mc"),
        scored_deck(device, kit.process_params(variables, wider), tag="polycd"),
        scored_deck(device, [plain_param], tag="polycd_param"),
        vth.extraction_deck(device, "tt", TEMP),
    ]
    nominal, moved, wide, ignored, own = (signed_threshold(device, result) for result in spice.simulate(decks))
    assert nominal == own
    value = by_name(variables)[NFET_MC].value(2)
    expected = (kit.threshold_shift(device.model, device.w, device.l, values={NFET_MC: value})
                - kit.threshold_shift(device.model, device.w, device.l))
    assert expected > 0 and kit.sigma_agrees(moved - nominal, expected), (moved - nominal, expected)
    assert wide != nominal
    # ngspice has turned the kit's drawing .param into a function, which a later .param does not reach
    assert ignored == nominal


PAIR = """.temp 25
xn1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3
xn2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3
vg g 0 0.4
vd1 d1 0 0.05
vd2 d2 0 0.05
"""

PAIR_STEPS = """op
let m0_one = -i(vd1)
let m0_two = -i(vd2)
print m0_one m0_two
alter vg dc=0.5
op
alter vg dc=0.4
tran 0.1n 2n
let m1_one = -i(vd1)[length(i(vd1)) - 1]
let m1_two = -i(vd2)[length(i(vd2)) - 1]
print m1_one m1_two"""


def reference_deck(mode, seed):
    name = f"statistics_reference_{mode}_{seed}"
    text = "\n".join([f"* etlow statistics: {mode} reference, seed {seed}", kit.model_block("tt"),
                      *kit.reference_lines("tt", mode, seed), PAIR, ".control", PAIR_STEPS, "quit", ".endc", ".end"])
    return spice.Deck(name, text, kit.corner_section("tt")[1], ("m0_one", "m0_two", "m1_one", "m1_two"))


def test_reference_decks_keep_their_draws_and_follow_the_seed():
    decks = [reference_deck(mode, seed) for mode in ("process", "mismatch") for seed in (1, 2)]
    process, process_other, mismatch, mismatch_other = spice.measure(decks)
    for values in (process, process_other, mismatch, mismatch_other):
        assert values["m1_one"] == pytest.approx(values["m0_one"], rel=1e-6, abs=0)
        assert values["m1_two"] == pytest.approx(values["m0_two"], rel=1e-6, abs=0)
    assert process["m0_one"] == pytest.approx(process["m0_two"], rel=1e-9, abs=0)
    assert process["m0_one"] != pytest.approx(process_other["m0_one"], rel=1e-3, abs=1e-12)
    assert mismatch["m0_one"] != pytest.approx(mismatch["m0_two"], rel=1e-3, abs=1e-12)
    pair, other_pair = (mismatch["m0_one"], mismatch["m0_two"]), (mismatch_other["m0_one"], mismatch_other["m0_two"])
    assert pair != pytest.approx(other_pair, rel=1e-3, abs=1e-12)


def test_kit_switch_terms_in_ngspice():
    probes = "\n".join(["vp1 p1 0 {sw_polycd}", "vp2 p2 0 {sw_polycd}", "vp3 p3 0 {sw_nsd_pw_cj}", "rp p1 0 1"])
    steps = "\n".join(["op", "let m0_first = v(p1)", "let m0_second = v(p2)", "let m0_junction = v(p3)",
                       "print m0_first m0_second m0_junction"])
    text = "\n".join(["* etlow statistics: the kit's own process draws in the mc section", kit.model_block("mc"),
                      ".option seed=1", probes, ".control", steps, "quit", ".endc", ".end"])
    deck = spice.Deck("statistics_kit_mc_draws", text, kit.corner_section("mc")[1],
                      ("m0_first", "m0_second", "m0_junction"))
    (values,) = spice.measure([deck])
    # every reference draws sw_polycd anew, and GAUSS(0, r, 1) leaves the junction capacitance at its nominal
    assert values["m0_first"] != 0 and values["m0_second"] != 0 and values["m0_first"] != values["m0_second"]
    assert values["m0_junction"] == 0.00135
