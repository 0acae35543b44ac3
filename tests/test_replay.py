import math

import numpy as np
import pytest

from etlow import cells, characterise, kit, mc, replay

CONDITION = characterise.Condition("tt", 25, 0.8)
KEY = ("etlow_inv_1/A", "rise")


def found(reference, replayed, scores=None, n=None):
    n = n or len(reference)
    run = mc.Run("etlow_inv_1", "near", "mismatch", mc.REFERENCE, n, 1000)
    scores = np.zeros((n, 2)) if scores is None else np.asarray(scores)
    return replay.Replay(run, ("X0", "X1"), scores, {KEY: np.array(reference)}, {KEY: np.array(replayed)})


# AGREEMENT BOUND

@pytest.mark.parametrize("replayed, agrees", [
    (1000.09e-12, True), (1000.11e-12, False),          # 0.01 % of 1 ns
    (999.91e-12, True), (999.89e-12, False),
    (50.009e-12, True), (50.011e-12, False),            # the 0.01 ps floor
])
def test_agreement_bound(replayed, agrees):
    reference = 1000e-12 if replayed > 500e-12 else 50e-12
    assert found([reference], [replayed]).agrees is agrees


def test_worst_difference_in_both_orders():
    reference = [100e-12, 200e-12, 300e-12]
    replayed = [100.001e-12, 200.5e-12, 300.002e-12]
    first = found(reference, replayed).worst()
    second = found(reference[::-1], replayed[::-1]).worst()
    assert first[1] == second[1] == KEY
    assert (first[2], second[2]) == (1, 1)
    assert first[0] == pytest.approx(0.5 / 0.02, rel=1e-9, abs=0)


# LEAN OF THE BLOCK

def test_lean_in_standard_errors_largest_first():
    scores = np.array([[0.1, -0.4], [0.3, -0.2], [0.2, -0.3], [0.2, -0.3]])
    lean = found([1e-9] * 4, [1e-9] * 4, scores).lean()
    assert [name for name, *_ in lean] == ["X1", "X0"]
    assert lean[0][1] == pytest.approx(-0.3, rel=1e-12, abs=0)
    assert lean[0][2] == pytest.approx(-0.6, rel=1e-12, abs=0)         # mean times sqrt(4)
    swapped = found([1e-9] * 4, [1e-9] * 4, -scores[:, ::-1]).lean()
    assert [name for name, *_ in swapped] == ["X0", "X1"]


@pytest.mark.parametrize("mean, marked", [(2.01 / math.sqrt(4), True), (1.99 / math.sqrt(4), False)])
def test_report_marks_a_lean_past_two_standard_errors(mean, marked):
    scores = np.array([[mean, 0.0]] * 4)
    text = replay.report(found([1e-9] * 4, [1e-9] * 4, scores), {}, "etlow replay", "no commit")
    row = [line for line in text.splitlines() if line.startswith("| `X0` |")][0]
    assert row.endswith("lean |") is marked


def test_report_gives_the_sigma_of_each_block():
    rng = np.random.default_rng(4)
    blocks = {1000: {KEY: 1e-9 + 10e-12 * rng.standard_normal(200)},
              2000: {KEY: 1e-9 + 20e-12 * rng.standard_normal(200)}}
    result = found(list(blocks[1000][KEY]), list(blocks[1000][KEY]), np.zeros((200, 2)))
    text = replay.report(result, blocks, "etlow replay", "no commit")
    row = [line for line in text.splitlines() if line.startswith(f"| `{KEY[0]}` | rise |")][0].split(" | ")
    first, second, others = (float(cell.split()[0]) for cell in row[2:5])
    assert first == pytest.approx(10, rel=0.15, abs=0) and second == pytest.approx(20, rel=0.15, abs=0)
    assert others == second                     # the mean of the blocks other than the reference's own


# SCORES FROM DRAWN VALUES

@pytest.mark.parametrize("distribution, percent", [("gauss", False), ("gauss", True), ("lognormal", False)])
def test_process_score_inverts_the_value(distribution, percent):
    variable = kit.ProcessVariable("sw_x", 2e-9, distribution, 3.0 if percent else 0.2 if distribution == "lognormal"
                                   else 5e-10, percent, "nowhere:1", "vary")
    for z in (-2.5, 0.0, 0.7):
        assert replay._process_score(variable, variable.value(z)) == pytest.approx(z, abs=1e-9)


def test_garbled_draws_fail():
    lognormal = kit.ProcessVariable("sw_x", 2e-9, "lognormal", 0.2, False, "nowhere:1", "vary")
    gauss = kit.ProcessVariable("sw_y", 0.0, "gauss", 5e-10, False, "nowhere:2", "vary")
    for variable, value in ((lognormal, -1e-9), (lognormal, 0.0), (gauss, math.nan), (gauss, math.inf)):
        with pytest.raises(replay.ReplayError):
            replay._process_score(variable, value)


def test_device_score_inverts_the_kits_threshold_shift():
    device = cells.CELLS["etlow_a21oi_1"].devices[3]
    shift = kit.threshold_shift(device.model, device.w, device.l, device.fingers, {kit.SCORE: -1.3})
    assert replay._device_score(device, shift, {}, "tt") == pytest.approx(-1.3, abs=1e-9)


def test_replay_refuses_a_sampler_run(tmp_path):
    with pytest.raises(replay.ReplayError, match="not a reference"):
        replay.replay(mc.Run("etlow_inv_1", "near", "both", "lhs", 3, 1), tmp_path)


# AGAINST NGSPICE

def test_references_of_two_cells_share_their_draws():
    """ngspice draws the process variables first and then the transistors in netlist order, so one seed gives
    every cell's reference the same process and the same scores on its first transistors."""
    _, small = replay.drawn_scores(mc.Run("etlow_inv_1", "near", "both", mc.REFERENCE, 2, 1000), CONDITION)
    _, large = replay.drawn_scores(mc.Run("etlow_a21oi_1", "near", "both", mc.REFERENCE, 2, 1000), CONDITION)
    assert np.allclose(small, large[:, :small.shape[1]], rtol=1e-6, atol=1e-6)
    assert np.all(np.abs(small) < 6) and np.ptp(small) > 0


def test_replay_of_the_both_mode_reference(tmp_path):
    """The first three samples of the both-mode reference of etlow_a21oi_1 at near, read back and run through
    the samplers' decks, give the reference's own delays."""
    run = mc.Run("etlow_a21oi_1", "near", "both", mc.REFERENCE, 3, mc.REFERENCE_SEED)
    result = replay.replay(run, tmp_path)
    ratio, key, sample = result.worst()
    assert result.agrees, f"{key} sample {sample}: {ratio:.3g} of the bound"
    assert result.scores.shape == (3, mc.score_width("etlow_a21oi_1", "both"))
    assert math.isfinite(ratio)
