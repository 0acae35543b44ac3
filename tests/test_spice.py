import os
import stat
from dataclasses import dataclass

import pytest

from etlow import kit, spice

RC = """* rc step
vin in 0 pwl(0 0 1n 0 1.01n 1 1 1)
r1 in out 1k
c1 out 0 $cap
.control
tran 1p $stop
meas tran m0_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
quit
.endc
.end
"""


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("ETLOW_BUILD", str(tmp_path / "build"))
    return tmp_path


def rc_deck(cap="1p", stop="10n", name="rc"):
    return spice.Deck(name, spice.render(RC, {"cap": cap, "stop": stop}, name), (), ("m0_delay",))


# RENDERING

def test_render_fails_on_unfilled_placeholder():
    with pytest.raises(spice.SpiceError, match=r"\$stop"):
        spice.render(RC, {"cap": "1p"}, "rc")


def test_render_fails_on_malformed_placeholder():
    with pytest.raises(spice.SpiceError, match="malformed"):
        spice.render("* title\nr1 a b $\n", {}, "bad")


def test_render_wants_a_title_line():
    with pytest.raises(spice.SpiceError, match="title"):
        spice.render("r1 a b 1k\n", {}, "untitled")


# PARSING

def deck(*names):
    return spice.Deck("probe", "* probe\n", (), names)


def test_parse_reads_measures_and_failures():
    output = ("m0_delay            =  7.202227e-10 targ=  2.13e-09 trig=  1.41e-09\n"
              "Error: measure  m1_delay  trig(TARG) : out of interval\n"
              " meas tran m1_delay trig v(a) val=0.4 rise=1 targ v(y) val=0.4 rise=1 failed!\n")
    result = spice.parse(deck("m0_delay", "m1_delay"), output)
    assert result.values == {"m0_delay": pytest.approx(7.202227e-10, rel=1e-9, abs=0)}
    assert result.failed == {"m1_delay"}


def test_parse_fails_on_garbled_line():
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse(deck("m0_delay"), "m0_delay = 7.2e-10 targ\n")
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse(deck("m0_delay"), "m0_delay = abc\n")


def test_parse_fails_on_missing_name():
    with pytest.raises(spice.SpiceError, match="m1_slew is missing"):
        spice.parse(deck("m0_delay", "m1_slew"), "m0_delay = 1e-10\n")


def test_parse_fails_on_twice_and_unexpected():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse(deck("m0_delay"), "m0_delay = 1e-10\nm0_delay = 2e-10\n")
    with pytest.raises(spice.SpiceError, match="unexpected"):
        spice.parse(deck("m0_delay"), "m0_delay = 1e-10\nm1_delay = 2e-10\n")


def test_parse_fails_on_non_finite_value():
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse(deck("m0_delay"), "m0_delay = nan\n")


# RUNS

def test_run_measures_an_rc_delay(build):
    values = spice.measure([rc_deck()])[0]
    assert values["m0_delay"] == pytest.approx(0.693e-9, rel=0.02, abs=0)


def test_failed_measure_raises_with_the_deck_name(build):
    with pytest.raises(spice.SpiceError, match="deck slowrc: measure m0_delay failed"):
        spice.measure([rc_deck(cap="1u", stop="2n", name="slowrc")])


def test_ngspice_error_raises_with_the_deck_name(build):
    text = "* broken\nm1 d g s b nosuchmodel w=1 l=1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="deck broken"):
        spice.measure([spice.Deck("broken", text, (), ())])


# CACHE

def test_cache_key_follows_deck_text_and_model_files(build, tmp_path):
    model = tmp_path / "model.spice"
    nested = tmp_path / "nested.spice"
    model.write_text(f".include {nested.name}\n")
    nested.write_text("* first\n")
    first = spice.Deck("a", "* a\n", (model,), ())
    key = spice.cache_key(first)
    assert spice.cache_key(spice.Deck("a", "* a\n", (model,), ())) == key
    assert spice.cache_key(spice.Deck("a", "* b\n", (model,), ())) != key
    nested.write_text("* second, one byte longer\n")
    assert spice.cache_key(first) != key


def test_cache_key_fails_on_missing_model(tmp_path, build):
    with pytest.raises(kit.KitError, match="missing"):
        spice.cache_key(spice.Deck("a", "* a\n", (tmp_path / "gone.spice",), ()))


def counting_shim(folder, log):
    shim = folder / "ngspice"
    shim.write_text(f'#!/bin/sh\necho "$@" >> {log}\nexec {spice.ngspice_executable()} "$@"\n')
    shim.chmod(shim.stat().st_mode | stat.S_IEXEC)
    return shim


def test_warm_cache_starts_no_ngspice(build, tmp_path, monkeypatch):
    log = tmp_path / "starts.txt"
    shim_dir = tmp_path / "shim"
    shim_dir.mkdir()
    counting_shim(shim_dir, log)
    monkeypatch.setenv("PATH", f"{shim_dir}{os.pathsep}{os.environ['PATH']}")
    decks = [rc_deck(cap=f"{k}p") for k in (1, 2, 3)]
    cold = spice.measure(decks)
    assert len(log.read_text().splitlines()) == 4            # the version query and three decks
    log.write_text("")
    assert spice.measure(decks) == cold
    assert log.read_text() == ""


def test_a_deck_given_twice_runs_once(build, tmp_path, monkeypatch):
    log = tmp_path / "starts.txt"
    shim_dir = tmp_path / "shim"
    shim_dir.mkdir()
    counting_shim(shim_dir, log)
    monkeypatch.setenv("PATH", f"{shim_dir}{os.pathsep}{os.environ['PATH']}")
    twice = [rc_deck(cap="1p"), rc_deck(cap="2p"), rc_deck(cap="1p"), rc_deck(cap="1p")]
    found = spice.measure(twice)
    assert len(log.read_text().splitlines()) == 3            # the version query and two decks
    assert found[0] == found[2] == found[3] != found[1]


# STOP TIME

@dataclass(frozen=True)
class Step:
    cap: str
    stop: float


def step_deck(points, tag):
    point = points[0]
    return rc_deck(cap=point.cap, stop=spice.spice_number(point.stop), name=f"rc-{tag}")


def test_stop_time_grows_until_the_output_crosses(build):
    # 1 ns of delay needs a stop time past 1.7 ns; 0.2 ns grows to 0.8, 3.2
    values = spice.measure_points([Step("1.443p", 0.2e-9)], step_deck, per_deck=1)
    assert values[0]["delay"] == pytest.approx(1e-9, rel=0.02, abs=0)


def test_the_final_points_carry_their_grown_stop_times(build):
    # 0.2 ns grows twice to 3.2 ns for the 1 ns delay, while 3 ns crosses at once
    final = []
    spice.measure_points([Step("1.443p", 0.2e-9), Step("1.443p", 3e-9)], step_deck, per_deck=1, final=final)
    assert [point.stop for point in final] == pytest.approx([3.2e-9, 3e-9], abs=1e-15)


def test_stop_time_growth_is_limited_by_count(build):
    # 100 ns of delay: 0.2 ns grows three times to 12.8 ns, and the point fails
    with pytest.raises(spice.SpiceError, match="did not cross after 3 growths"):
        spice.measure_points([Step("144.3p", 0.2e-9)], step_deck, per_deck=1)


def test_kept_failure_leaves_its_place_empty(build):
    points = [Step("144.3p", 0.2e-9), Step("1.443p", 0.2e-9)]
    values = spice.measure_points(points, step_deck, per_deck=1, keep_failures=True)
    assert values[0] is None
    assert values[1]["delay"] == pytest.approx(1e-9, rel=0.02, abs=0)


# CONVERGENCE

def test_convergence_limits():
    assert spice.convergence_misses([{"d": 100e-12}], [{"d": 100.49e-12}]) == []
    assert len(spice.convergence_misses([{"d": 100e-12}], [{"d": 100.51e-12}])) == 1
    assert len(spice.convergence_misses([{"d": 100.51e-12}], [{"d": 100e-12}])) == 1
    assert spice.convergence_misses([{"d": 10e-12}], [{"d": 10.19e-12}]) == []
    assert len(spice.convergence_misses([{"d": 10e-12}], [{"d": 10.21e-12}])) == 1


def test_convergence_refuses_garbled_input():
    with pytest.raises(spice.SpiceError):
        spice.convergence_misses([{"d": 1.0}], [])
    with pytest.raises(spice.SpiceError):
        spice.convergence_misses([{"d": 1.0}], [{"s": 1.0}])


def test_chunks_gather_each_group_whatever_the_order():
    points = ["a", "b", "a", "b", "a"]
    chunks = spice._chunks(list(range(5)), points, 2, lambda point: point)
    assert chunks == [[0, 2], [4], [1, 3]]
