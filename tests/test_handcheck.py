import math

import pytest

from etlow import characterise, handcheck, liberty

NEAR = characterise.Condition("tt", 25, 0.8)


# LIMITS

@pytest.mark.parametrize("measured, within", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_limit_of_ten_percent(measured, within):
    assert handcheck.within(measured, 100.0) is within


def test_deviation_refuses_garbled_input():
    for measured, reference in [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)]:
        with pytest.raises(characterise.CharacterisationError):
            handcheck.deviation_pct(measured, reference)


# ONE POINT: etlow_inv_1 AT NEAR

@pytest.fixture(scope="module")
def figures():
    drives = liberty.driver_waveforms("lib/etlow_tt_025C_0v80.lib")
    return handcheck.load_check(characterise.own_subjects(["etlow_inv_1"])[0], NEAR, drives)


def test_switched_energy_is_c_v_squared(figures):
    supplied, expected = figures["switched energy"]
    assert handcheck.within(supplied, expected)
    assert supplied > expected                     # the cell's own energy comes on top


def test_leakage_does_not_follow_gmin(figures):
    pairs = {name: pair for name, pair in figures.items() if name.startswith("leakage")}
    assert set(pairs) == {"leakage 0", "leakage 1"}
    for first, second in pairs.values():
        assert handcheck.within(first, second)
    # the standard-threshold PMOS is off with the input high, and it leaks more than the NMOS
    assert pairs["leakage 1"][0] > 10 * pairs["leakage 0"][0]


def test_pin_capacitance_is_charge_over_swing(figures):
    for edge in ("rise", "fall"):
        edge_charge, step = figures[f"{edge}_capacitance A"]
        assert handcheck.within(edge_charge, step)
