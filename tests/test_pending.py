import json
import subprocess
import sys
from pathlib import Path

import pytest

from etlow import pending

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "signoff" / "pending"

LEFT_OUT = "etlow:liberty:etlow_nand2_1/tt_025C_0v80/present  left out because its B to Y fall delay misses its bound by 6.1 %."
SAMPLER = "study:lhs:etlow_inv_1/A-Y/tt_025C_0v80  LHS sigma lies 23 % off the reference."


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# REAL LIST
def test_real_list_passes():
    rows, _ = pending.read(LIST)
    assert rows
    assert pending.accuracy_rows(rows) == []
    assert pending.main([str(LIST)]) == 0


def test_module_command_on_real_list():
    run = subprocess.run([sys.executable, "-m", "etlow.pending", str(LIST)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert "plan:lvf" in run.stdout


# ROWS AND COMMENTS
def test_rows_and_comments_are_read():
    rows, comments = pending.parse(f"# LEFT OUT\n\n{LEFT_OUT}\n   # indented note\n{SAMPLER}\n")
    assert [row.key for row in rows] == ["etlow:liberty:etlow_nand2_1/tt_025C_0v80/present",
                                         "study:lhs:etlow_inv_1/A-Y/tt_025C_0v80"]
    assert [row.line for row in rows] == [3, 5]
    assert rows[1].reason == "LHS sigma lies 23 % off the reference."
    assert comments == ["# LEFT OUT", "# indented note"]


def test_left_out_cells_and_sampler_misses_may_stand():
    rows, _ = pending.parse(f"{LEFT_OUT}\n{SAMPLER}\n")
    assert pending.accuracy_rows(rows) == []


# SEPARATOR LIMIT
def test_two_spaces_separate_key_and_reason():
    rows, _ = pending.parse("plan:boot  etlow boot is not built.\n")
    assert rows[0].reason == "etlow boot is not built."


def test_one_space_is_garbled():
    with pytest.raises(pending.PendingError, match="two or more spaces"):
        pending.parse("plan:boot etlow boot is not built.\n")


def test_tab_is_garbled():
    with pytest.raises(pending.PendingError, match="two or more spaces"):
        pending.parse("plan:boot\tetlow boot is not built.\n")


# GARBLED OR MISSING
def test_key_without_reason_fails(tmp_path):
    path = write(tmp_path, "plan:boot  etlow boot is not built.\nplan:lvf   \n")
    with pytest.raises(pending.PendingError, match=r"pending:2: plan:lvf has no reason"):
        pending.read(path)
    assert pending.main([str(path)]) == 2


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, "plan:boot  etlow boot is not built.\n  plan:lvf  indented row\n")
    with pytest.raises(pending.PendingError, match="first column"):
        pending.read(path)
    assert pending.main([str(path)]) == 2


def test_repeated_key_fails():
    with pytest.raises(pending.PendingError, match="listed again"):
        pending.parse("plan:boot  one reason.\nplan:boot  another reason.\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="cannot read"):
        pending.read(tmp_path / "absent")
    assert pending.main([str(tmp_path / "absent")]) == 2


def test_binary_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"plan:boot  \xff\xfe\n")
    assert pending.main([str(path)]) == 2


# ACCURACY GATES
@pytest.mark.parametrize("key, name", [
    ("twins:reference", "kit median"),
    ("twins:reference_median/sky130_fd_sc_hd__inv_1", "kit median"),
    ("etlow:unseen:etlow_inv_1/A-Y/tt_025C_0v80", "unseen points"),
    ("paths:cmp4/tt_025C_0v80", "timed paths"),
    ("etlow:timed_path:cmp4", "timed paths"),
    ("etlow:LVF:etlow_inv_1/tt_025C_0v80", "LVF sigma"),
    ("plan:lvf/etlow_inv_1", "LVF sigma"),
    ("plan:unseen:etlow_inv_1", "unseen points"),
])
def test_accuracy_row_fails(tmp_path, key, name, capsys):
    path = write(tmp_path, f"{key}  missed its bound.\n")
    rows, _ = pending.read(path)
    assert pending.accuracy_rows(rows) == rows
    assert pending.gate(key) == name
    assert pending.main([str(path)]) == 1
    assert f"{key} names the {name} gate" in capsys.readouterr().err


@pytest.mark.parametrize("key", ["plan:timed_paths", "plan:lvf", "plan:boot"])
def test_plan_rows_are_not_accuracy_misses(key):
    rows, _ = pending.parse(f"{key}  not built yet.\n")
    assert pending.accuracy_rows(rows) == []


def test_accuracy_row_found_in_both_orders():
    accuracy = "twins:reference  median off by 31 %."
    first, _ = pending.parse(f"{accuracy}\n{LEFT_OUT}\n")
    last, _ = pending.parse(f"{LEFT_OUT}\n{accuracy}\n")
    assert [row.key for row in pending.accuracy_rows(first)] == ["twins:reference"]
    assert [row.key for row in pending.accuracy_rows(last)] == ["twins:reference"]


# SIGN-OFF VERDICT

CELL_OPEN = {"name": "etlow_inv_4/sf_n40C_0v72/present", "status": "fail", "may_stand": True,
             "text": "etlow_inv_4 is not in the lib of corner sf_n40C_0v72", "pending": "unseen-point error +6.1 %"}
CORNER_OPEN = {"name": "sf_n40C_0v72/present", "status": "fail", "may_stand": True,
               "text": "corner sf_n40C_0v72 has no lib, so nothing is judged at it", "pending": "not built"}
PASSED = {"name": "tt_025C_0v80/opensta", "status": "pass", "text": "0 complaints from OpenSTA"}


def report(verdict, liberty=(), arcs=()):
    return {"verdict": verdict, "checks": {"liberty": {"status": "open" if liberty else "pass", "items": [PASSED, *liberty]},
                                           "arcs": {"status": "open" if arcs else "pass", "items": [PASSED, *arcs]}}}


def test_a_pass_is_taken():
    assert pending.open_misses(report("PASS")) == ([], [])


def test_open_on_cells_left_out_is_taken_and_named():
    other = dict(CELL_OPEN, name="etlow_nor3_1/fs_n40C_0v72/present")
    misses, left_out = pending.open_misses(report("OPEN", [CELL_OPEN, other]))
    assert misses == []
    assert left_out == ["etlow_inv_4 is not signed off at sf_n40C_0v72: unseen-point error +6.1 %",
                        "etlow_nor3_1 is not signed off at fs_n40C_0v72: unseen-point error +6.1 %"]


@pytest.mark.parametrize("liberty, arcs", [([CORNER_OPEN], []), ([CELL_OPEN, CORNER_OPEN], []),
                                           ([CORNER_OPEN, CELL_OPEN], []),
                                           ([CELL_OPEN], [dict(CELL_OPEN, name="etlow_inv_4/tt_025C_0v80/cell_rise")]),
                                           ([dict(CELL_OPEN, pending="")], []), ([], [])])
def test_open_on_anything_else_is_refused(liberty, arcs):
    misses, _ = pending.open_misses(report("OPEN", liberty, arcs))
    assert misses


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL", "ERROR", None])
def test_other_verdicts_are_refused(verdict):
    misses, _ = pending.open_misses(report(verdict, [CELL_OPEN]))
    assert misses == [f"the verdict is {verdict!r}, not PASS or OPEN"]


def test_the_verdict_command_on_an_open_report(tmp_path, capsys):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report("OPEN", [CELL_OPEN])))
    assert pending.main(["--verdict", str(path)]) == 0
    assert "etlow_inv_4 is not signed off at sf_n40C_0v72" in capsys.readouterr().out
    path.write_text(json.dumps(report("OPEN", [CORNER_OPEN])))
    assert pending.main(["--verdict", str(path)]) == 1


@pytest.mark.parametrize("text", ["", "{", '{"verdict": "PASS"}', "[1, 2]", "\xff\xfe"])
def test_a_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_bytes(text.encode("latin-1"))
    assert pending.main(["--verdict", str(path)]) == 2


def test_a_missing_report_fails(tmp_path):
    assert pending.main(["--verdict", str(tmp_path / "report.json")]) == 2
