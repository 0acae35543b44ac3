import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from etlow import characterise, cli, corners, spice

NEAR = characterise.supplies()["near"]
SF_COLD = characterise.Condition("sf", -40.0, 0.72)


# CORNER NAMES

def locked_corners() -> list[str]:
    with open("signoff/etlow.limits.toml", "rb") as source:
        return [corner["name"] for corner in tomllib.load(source)["corner"]]


def test_every_locked_corner_reads_back_from_its_name():
    for name in locked_corners():
        condition = characterise.parse_corner(name)
        assert condition.name == name


def test_the_lock_holds_exactly_the_corners_that_etlow_writes():
    written = set()
    for supply, vdd in characterise.supplies().items():
        written.add(characterise.Condition("tt", 25.0, vdd).name)
        for corner in ("slow", "fast") + (("skewed",) if supply in corners.SKEWED_SUPPLIES else ()):
            written |= {condition.name for condition in characterise.corner_conditions(corner, vdd)}
    assert sorted(written) == sorted(locked_corners())
    assert len(written) == 23


@pytest.mark.parametrize("process, temp, vdd, name", [("sf", -40.0, 0.72, "sf_n40C_0v72"), ("fs", 125.0, 0.88, "fs_125C_0v88"),
                                                      ("tt", 25.0, 1.8, "tt_025C_1v80"), ("ss", -5.0, 1.08, "ss_n05C_1v08")])
def test_corner_names_from_process_supply_and_temperature(process, temp, vdd, name):
    assert characterise.Condition(process, temp, vdd).name == name
    assert characterise.parse_corner(name) == characterise.Condition(process, temp, vdd)


@pytest.mark.parametrize("name", ["sf_n40C_0v7", "sf_n40_0v72", "xx_025C_1v80", "sf_n4C_0v72", "SF_n40C_0v72",
                                  "sf_n40C_0v72.lib", "etlow_sf_n40C_0v72", "nokit", "", "sf_025C_0v720", "tt_25C_1v80"])
def test_a_garbled_corner_name_fails(name):
    with pytest.raises(characterise.CharacterisationError, match="not a corner name"):
        characterise.parse_corner(name)


def test_the_skewed_libraries_of_near_in_the_order_of_the_lock():
    names = [condition.name for condition in characterise.corner_conditions("skewed", NEAR)]
    assert names == [name for name in locked_corners() if name[:2] in characterise.SKEWED]


@pytest.mark.parametrize("which, process", [("slow", "ss"), ("fast", "ff")])
def test_a_sign_off_set_holds_its_pair_and_the_skewed_libraries_of_its_voltage(which, process):
    found = characterise.sign_off_set(which, NEAR)
    assert len(found) == 6
    assert {condition.vdd for condition in found} == {0.72 if which == "slow" else 0.88}
    assert sorted({condition.process for condition in found}) == sorted({process, "sf", "fs"})
    assert {condition.temp for condition in found} == {-40.0, 125.0}


def test_an_unknown_set_fails():
    with pytest.raises(characterise.CharacterisationError, match="sign-off set"):
        characterise.sign_off_set("typical", NEAR)


@pytest.mark.parametrize("only, message", [(["ss_n40C_0v72"], "not a skewed library of near"),
                                           (["sf_n40C_0v8"], "not a corner name")])
def test_lib_refuses_a_library_outside_its_corner(tmp_path, capsys, only, message):
    code = cli.main(["lib", "--supply", "near", "--corner", "skewed", "--only", *only, "--out", str(tmp_path)])
    assert code == 1
    assert message in capsys.readouterr().err


# PILOTS

def test_the_first_guess_is_the_slow_guess_at_sf_and_fs_alone(monkeypatch):
    monkeypatch.setattr(characterise, "slow_guess", lambda supply, root=".": f"slow guess of {supply}")
    for condition in characterise.corner_conditions("skewed", NEAR):
        assert characterise.first_guess("near", condition) == "slow guess of near"
    for process in ("tt", "ss", "ff"):
        assert characterise.first_guess("near", characterise.Condition(process, -40.0, 0.72)) is None


def test_a_pilot_past_the_growths_of_the_supply_guess_crosses_from_the_slow_guess():
    # the A2 rise of etlow_a21oi_1 at sf, -40 C and 0.72 V needs about 335 ns at the smallest load, past the
    # 220 ns that three fourfold growths of the supply's own guess reach
    subject = characterise.own_subjects(["etlow_a21oi_1"])[0]
    arc = next(arc for arc in characterise.arcs_of(subject) if arc.pin == "A2")
    reach = characterise.first_stop(SF_COLD.vdd, characterise.MIN_LOAD) * spice.STOP_GROWTH ** spice.STOP_TRIES
    first = characterise.first_guess("near", SF_COLD)
    assert first(arc, "rise", characterise.MIN_LOAD) > reach
    guide, _ = characterise.pilot([arc], SF_COLD, first)
    assert guide.first is first
    (_, delay, slew), _ = guide.response[(arc.key, "rise")]
    assert delay + slew > reach
    with pytest.raises(spice.SpiceError, match="did not cross after 3 growths"):
        characterise.pilot([arc], SF_COLD)


# A SKEWED ARC AGAINST A SECOND SIMULATION

SECOND_DECK = """* etlow_nor3_1 A to a rising Y at $corner, written apart from etlow's decks
.lib "$models" $process
.include "$netlist"
.temp $temp
.option method=gear reltol=1e-4
vpwr vpwr 0 $vdd
vgnd vgnd 0 0
va a 0 pwl($pwl)
vb b 0 0
vc c 0 0
xcell a b c vgnd vgnd vpwr vpwr y etlow_nor3_1
cy y 0 $load
.tran $step $stop 0 $step
.meas tran delay trig v(a) val=$half fall=1 targ v(y) val=$half rise=1
.end
"""


def second_delay(process: str, library: Path, tmp_path: Path) -> tuple[float, float]:
    """The table's cell_rise of etlow_nor3_1 A at the middle of its index, and the delay of a deck that
    loads the kit's section through .lib and drives A with the library's own falling waveform."""
    cell = next(group for group in parse_liberty(library.read_text()).get_groups("cell")
                if str(group.args[0]).strip('"') == "etlow_nor3_1")
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    timing = next(timing for timing in pins["Y"].get_groups("timing")
                  if str(timing["related_pin"]).strip('"') == "A" and timing.get("when") is None)
    table = timing.get_groups("cell_rise")[0]
    slews = np.array(table.get_array("index_1")).ravel()
    loads = np.array(table.get_array("index_2")).ravel()
    name = str(pins["A"]["driver_waveform_fall"]).strip('"')
    waveform = next(group for group in parse_liberty(library.read_text()).get_groups("normalized_driver_waveform")
                    if str(group["driver_waveform_name"]).strip('"') == name)
    rows = list(np.array(waveform.get_array("index_1")).ravel())
    shares = np.array(waveform.get_array("index_2")).ravel()
    # the middle slew of the table that is a row of the waveform, since refinement adds slews of its own
    i = min((k for k in range(len(slews)) if slews[k] in rows), key=lambda k: abs(k - len(slews) // 2))
    j = len(loads) // 2
    expected = float(table.get_array("values")[i, j]) * 1e-9
    times = waveform.get_array("values")[rows.index(slews[i])] * 1e-9
    vdd = 0.72
    start = 1e-9
    pwl = " ".join([f"0 {vdd}"] + [f"{start + t:.6e} {(1 - share) * vdd:.6g}" for t, share in zip(times, shares)])
    stop = start + times[-1] + 4 * expected
    text = SECOND_DECK
    for key, value in {"corner": library.stem, "models": f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice",
                       "process": process, "netlist": str(Path("netlists/etlow_nor3_1.spice").resolve()),
                       "temp": "-40", "vdd": str(vdd), "pwl": pwl, "load": f"{loads[j] * 1e-12:.6e}",
                       "step": f"{stop / 4000:.4e}", "stop": f"{stop:.4e}", "half": str(vdd / 2)}.items():
        text = text.replace(f"${key}", value)
    (tmp_path / "second.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=600)
    match = re.search(r"^delay\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert match, run.stdout[-2000:] + run.stderr[-2000:]
    return expected, float(match.group(1))


def test_a_skewed_arc_agrees_with_a_second_simulation_at_its_own_process(tmp_path):
    expected, simulated = second_delay("sf", Path("lib/etlow_sf_n40C_0v72.lib"), tmp_path)
    assert simulated == pytest.approx(expected, rel=0.02, abs=0)


def test_the_second_simulation_tells_sf_from_fs(tmp_path):
    # the same deck at the other skewed section misses by far more than the 2 % above
    expected, simulated = second_delay("fs", Path("lib/etlow_sf_n40C_0v72.lib"), tmp_path)
    assert abs(simulated / expected - 1) > 0.2
