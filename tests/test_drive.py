import numpy as np
import pytest

from etlow import characterise
from etlow.drive import RAMP, Drive, DriveError, transition

LEVELS = (0.0, 0.2, 0.5, 0.8, 1.0)
SLEWS = (100e-12, 200e-12, 400e-12)
# every entry differs, and the shape changes from row to row
RISE = ((0.0, 30e-12, 80e-12, 130e-12, 260e-12),
        (0.0, 50e-12, 150e-12, 250e-12, 470e-12),
        (0.0, 90e-12, 290e-12, 490e-12, 1000e-12))
FALL = ((0.0, 20e-12, 60e-12, 120e-12, 200e-12),
        (0.0, 40e-12, 130e-12, 240e-12, 390e-12),
        (0.0, 70e-12, 250e-12, 470e-12, 750e-12))


def drive() -> Drive:
    return Drive("test", LEVELS, SLEWS, RISE, FALL)


def test_index_rows_are_taken_as_written():
    for k, slew in enumerate(SLEWS):
        assert tuple(drive().times(slew, "rise")) == RISE[k]
        assert tuple(drive().times(slew, "fall")) == FALL[k]


@pytest.mark.parametrize("slew, lower", [(130e-12, 0), (350e-12, 1)])
def test_between_index_slews_each_time_is_interpolated_on_the_slew(slew, lower):
    fraction = (slew - SLEWS[lower]) / (SLEWS[lower + 1] - SLEWS[lower])
    for edge, rows in (("rise", RISE), ("fall", FALL)):
        expected = [a + fraction * (b - a) for a, b in zip(rows[lower], rows[lower + 1])]
        assert drive().times(slew, edge) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew", [100e-12, 130e-12, 200e-12, 350e-12, 400e-12])
def test_twenty_to_eighty_equals_the_slew_on_and_between_index_points(slew):
    for edge in ("rise", "fall"):
        assert transition(LEVELS, drive().times(slew, edge)) == pytest.approx(slew, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, row", [(50e-12, 0), (800e-12, 2)])
@pytest.mark.parametrize("edge, rows", [("rise", RISE), ("fall", FALL)])
def test_outside_the_index_the_nearest_row_is_scaled(slew, row, edge, rows):
    times = drive().times(slew, edge)
    assert times == pytest.approx(np.array(rows[row]) * slew / SLEWS[row], rel=1e-12, abs=0)
    assert transition(LEVELS, times) == pytest.approx(slew, rel=1e-12, abs=0)


def test_the_ramp_takes_slew_over_0_6_for_the_whole_swing():
    assert RAMP.times(300e-12, "fall") == pytest.approx([0.0, 500e-12], rel=1e-12, abs=0)
    assert RAMP.span(300e-12) == pytest.approx(500e-12, rel=1e-12, abs=0)
    assert characterise.ramp(300e-12) == pytest.approx((60e-12, 560e-12), rel=1e-12, abs=0)


def test_span_is_the_longer_edge():
    assert drive().span(200e-12) == 470e-12
    swapped = Drive("swapped", LEVELS, SLEWS, FALL, RISE)
    assert swapped.span(200e-12) == 470e-12


def test_shape_is_in_units_of_the_transition_from_the_middle():
    shape = drive().shape("rise")
    assert shape[0] == pytest.approx([-80 / 100, -50 / 100, 0.0, 0.5, 180 / 100], rel=1e-12, abs=0)


def test_pwl_of_a_falling_input_runs_from_vdd_down():
    text = characterise.edge_pwl(drive(), 200e-12, "fall", 0.8, 10e-12)
    pairs = [float(word) for word in text.split()]
    times, volts = pairs[0::2], pairs[1::2]
    assert volts == pytest.approx([0.8, 0.8, 0.64, 0.4, 0.16, 0.0, 0.0], abs=1e-12)
    assert times[1:-1] == pytest.approx([10e-12 + t for t in FALL[1]], rel=1e-6, abs=0)
    assert times[0] == 0 and times[-1] == 1


def test_pwl_of_the_ramp_is_the_straight_ramp():
    start, end = characterise.ramp(300e-12)
    assert characterise.edge_pwl(RAMP, 300e-12, "rise", 1.8, start) == "0 0 6e-11 0 5.6e-10 1.8 1 1.8"
    assert (start, end) == pytest.approx((60e-12, 560e-12), rel=1e-12, abs=0)


@pytest.mark.parametrize("change, says", [
    (dict(levels=(0.1, 0.2, 0.5, 0.8, 1.0)), "not from 0 to 1"),
    (dict(levels=(0.0, 0.2, 0.5, 0.8, 0.9)), "not from 0 to 1"),
    (dict(levels=(0.0, 0.5, 0.2, 0.8, 1.0)), "do not ascend"),
    (dict(rise=(RISE[0], (0.0, 50e-12, 40e-12, 250e-12, 470e-12), RISE[2])), "not monotonic"),
    (dict(fall=(FALL[0], FALL[1], (0.0, 70e-12, 250e-12, 250e-12, 750e-12))), "not monotonic"),
    (dict(rise=(RISE[0], (1e-12, 50e-12, 150e-12, 250e-12, 470e-12), RISE[2])), "starts at"),
    (dict(rise=RISE[:2]), "2 rise rows for 3 slews"),
    (dict(fall=(FALL[0], FALL[1], FALL[2][:4])), "one time for each share"),
    (dict(slews=(100e-12, 100e-12, 400e-12)), "not positive and ascending"),
    (dict(slews=(0.0, 200e-12, 400e-12)), "not positive and ascending"),
    (dict(rise=(RISE[0], RISE[1], (0.0, float("nan"), 290e-12, 490e-12, 1000e-12))), "one time for each share"),
])
def test_a_garbled_waveform_is_refused(change, says):
    fields = dict(name="bad", levels=LEVELS, slews=SLEWS, rise=RISE, fall=FALL) | change
    with pytest.raises(DriveError, match=says):
        Drive(**fields)


def test_a_slew_that_is_not_positive_or_an_unknown_edge_is_refused():
    with pytest.raises(DriveError, match="not positive"):
        drive().times(0.0, "rise")
    with pytest.raises(DriveError, match="no input edge"):
        drive().times(100e-12, "up")
