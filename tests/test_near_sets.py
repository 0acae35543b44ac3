import os
import re
import subprocess
from pathlib import Path

import pytest

from etlow import characterise, corners, pending

SCRIPT = Path("sta/near_sets.tcl").resolve()
CASES = Path("tests/cases/sta").resolve()
DESIGN = CASES / "near_sets.v"
PENDING = Path("signoff/pending").resolve()
CORNER_LINE = re.compile(r"^corner (\S+) (max|min) arrival (\S+)$", re.MULTILINE)
# OpenSTA's link error for a cell that one library of the set does not hold
NOT_FOUND = re.compile(r"Liberty cell etlow_\w+/(\w+) for corner (\w+)/(?:min|max) not found")


def sets_run(tmp_path, which: str, design: str = "near_sets", lib: Path = Path("lib"),
             script: Path = SCRIPT) -> subprocess.CompletedProcess:
    environment = dict(os.environ, ETLOW_SET=which, ETLOW_LIB=str(lib.resolve()),
                       ETLOW_NETLIST=str(CASES / f"{design}.v"), ETLOW_TOP=design)
    return subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)


def run_sets(tmp_path, which: str, design: str = "near_sets", lib: Path = Path("lib"), script: Path = SCRIPT) -> str:
    run = sets_run(tmp_path, which, design, lib, script)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert not re.search(r"\b(Warning|Error)\b", run.stdout + run.stderr), run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def one_corner(tmp_path, corner: str, delay: str, design: str = "near_sets") -> float:
    """The worst arrival of the design with one library alone, in a run of its own."""
    script = tmp_path / "one.tcl"
    script.write_text(f"""read_liberty {Path('lib').resolve() / f'etlow_{corner}.lib'}
read_verilog {CASES / f'{design}.v'}
link_design {design}
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_load 0.004 [all_outputs]
set_driving_cell -lib_cell etlow_buf_1 -pin X [all_inputs]
set end [lindex [find_timing_paths -path_delay {delay}] 0]
puts "arrival [get_property [lindex [get_property $end points] end] arrival]"
""")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=300)
    match = re.search(r"^arrival (\S+)$", run.stdout, re.MULTILINE)
    assert match, run.stdout[-2000:] + run.stderr[-2000:]
    return float(match.group(1))


def left_out(design: str, which: str) -> set:
    """etlow:liberty:CELL/CORNER/present rows of the pending list for the design's cells at the set's corners."""
    cells = set(re.findall(r"^\s*(etlow_\w+)\s", (CASES / f"{design}.v").read_text(), re.MULTILINE))
    keys = {row.key for row in pending.read(PENDING)[0]}
    return {key for key in (f"etlow:liberty:{cell}/{condition.name}/present" for cell in cells
                            for condition in corners.set_conditions("near", which)) if key in keys}


@pytest.mark.parametrize("design", ["near_sets", "near_sets_mux"])
@pytest.mark.parametrize("which, delay", [("slow", "max"), ("fast", "min")])
def test_the_set_puts_its_worst_arrival_where_its_libraries_do(tmp_path, design, which, delay):
    listed = left_out(design, which)
    keys = {row.key for row in pending.read(PENDING)[0]}
    miss = f"test:near_sets:{design}/{which}"
    assert (miss in keys) == bool(listed), f"{miss} must stand on signoff/pending exactly while {design} has a cell left out"
    if listed:
        # a cell left out of one library of the set stops the set, and it stands on the pending list; the case
        # stays as a listed miss until every library of the set holds its cells
        run = sets_run(tmp_path, which, design)
        assert run.returncode != 0, f"{design} is timed over the {which} set, so {sorted(listed)} must leave the list"
        missing = {f"etlow:liberty:{cell}/{corner}/present" for cell, corner in NOT_FOUND.findall(run.stdout + run.stderr)}
        assert missing and missing <= listed, run.stdout[-2000:] + run.stderr[-2000:]
        return
    output = run_sets(tmp_path, which, design)
    found = {corner: float(value) for corner, kind, value in CORNER_LINE.findall(output) if kind == delay}
    names = [condition.name for condition in corners.set_conditions("near", which)]
    assert list(found) == names
    alone = {name: one_corner(tmp_path, name, delay, design) for name in names}
    for name in names:
        assert found[name] == pytest.approx(alone[name], rel=1e-6, abs=0)
    pick = max if which == "slow" else min
    expected = pick(alone, key=alone.__getitem__)
    reported = re.search(r"^Corner: (\S+)$", output, re.MULTILINE).group(1)
    assert reported == expected
    if which == "slow":
        # the worst setup arrival at near lies in a skewed library, not in the ss pair
        assert expected[:2] in characterise.SKEWED


def test_a_set_with_a_library_missing_fails(tmp_path):
    lib = tmp_path / "lib"
    lib.mkdir()
    for condition in corners.set_conditions("near", "slow"):
        if condition.name != "fs_125C_0v72":
            (lib / f"etlow_{condition.name}.lib").symlink_to(Path(f"lib/etlow_{condition.name}.lib").resolve())
    environment = dict(os.environ, ETLOW_SET="slow", ETLOW_LIB=str(lib), ETLOW_NETLIST=str(DESIGN),
                       ETLOW_TOP="near_sets")
    run = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert run.returncode == 1
    assert "etlow_fs_125C_0v72.lib of the slow set is missing" in run.stdout + run.stderr


@pytest.mark.parametrize("which", ["typical", ""])
def test_an_unknown_set_fails(tmp_path, which):
    environment = dict(os.environ, ETLOW_SET=which, ETLOW_NETLIST=str(DESIGN), ETLOW_TOP="near_sets")
    run = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert run.returncode == 1
    assert "ETLOW_SET is slow or fast" in run.stdout + run.stderr
