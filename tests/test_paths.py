import json
from pathlib import Path

import pytest

from etlow import paths, sensitise

CASES = Path(__file__).parent / "cases" / "paths"
ROOT = Path(__file__).parent.parent
NEAR = ROOT / "lib" / "etlow_tt_025C_0v80.lib"


def small_netlist() -> sensitise.Netlist:
    """a drives an inverter, whose output feeds a NAND2 with b, into y."""
    return sensitise.Netlist("small", ["a", "b"], ["y"], {
        "u1": sensitise.Instance("u1", "etlow_inv_1", {"A": "a", "Y": "n1"}),
        "u2": sensitise.Instance("u2", "etlow_nand2_1", {"A": "n1", "B": "b", "Y": "y"}),
    })


@pytest.fixture(scope="module")
def functions():
    return sensitise.functions(NEAR)


# WIRES AND SPEF

def test_wire_is_ten_um_of_met1():
    # 10 um at 0.8929 ohm/um and 0.172375 fF/um (sky130hd setRC.tcl, met1)
    ohms, farads = paths.wire()
    assert ohms == pytest.approx(8.929, abs=1e-9)
    assert farads == pytest.approx(1.72375e-15, abs=1e-21)


def test_spef_holds_a_pi_to_each_load(functions):
    found = paths.nets(small_netlist(), functions)
    text = paths.spef_text(found, "small")
    assert "*D_NET n1 1.72375\n*CONN\n*I u1:Y O\n*I u2:A I\n*CAP\n1 u1:Y 0.861875\n2 u2:A 0.861875\n*RES\n" \
           "1 u1:Y u2:A 8.929\n*END" in text
    assert "*D_NET y 1.72375\n*CONN\n*I u2:Y O\n*P y O\n" in text
    assert "*D_NET a 1.72375\n*CONN\n*P a I\n*I u1:A I\n" in text
    assert paths.spef_misses(text, found) == []


def test_spef_with_a_missing_net_is_refused(functions):
    found = paths.nets(small_netlist(), functions)
    text = paths.spef_text(found, "small")
    start = text.index("*D_NET n1")
    cut = text[:start] + text[text.index("*END", start) + len("*END"):]
    assert paths.spef_misses(cut, found) == ["net n1 has no parasitics"]


def test_spef_with_a_garbled_net_line_fails():
    with pytest.raises(paths.PathError, match="garbled SPEF"):
        paths.read_spef_nets("*D_NET n1\n")


def test_a_net_without_a_driver_fails(functions):
    netlist = small_netlist()
    netlist.instances["u3"] = sensitise.Instance("u3", "etlow_inv_1", {"A": "floating", "Y": "n3"})
    with pytest.raises(paths.PathError, match="net floating has no driver"):
        paths.nets(netlist, functions)


def test_a_cell_that_the_library_lacks_fails(functions):
    netlist = small_netlist()
    netlist.instances["u3"] = sensitise.Instance("u3", "nokit_inv_1", {"A": "a", "Y": "n3"})
    with pytest.raises(paths.PathError, match="nokit_inv_1, which the library lacks"):
        paths.nets(netlist, functions)


# NETLIST DUMP

def test_netlist_dump_is_read(tmp_path):
    dump = tmp_path / "netlist.tsv"
    dump.write_text("port\ta\tinput\nport\ty\toutput\ninstance\tu1\tetlow_inv_1\tA=input=a\tY=output=y\n")
    netlist = paths.read_netlist(dump, "small")
    assert netlist.inputs == ["a"] and netlist.outputs == ["y"]
    assert netlist.instances["u1"].pins == {"A": "a", "Y": "y"}


@pytest.mark.parametrize("line", ["port\ta\tinout", "instance\tu1\tetlow_inv_1\tA=a", "wire\tn1",
                                  "instance\tu1\tetlow_inv_1\tA=input="])
def test_garbled_netlist_dump_fails(tmp_path, line):
    dump = tmp_path / "netlist.tsv"
    dump.write_text(f"port\ta\tinput\nport\ty\toutput\ninstance\tu0\tetlow_inv_1\tA=input=a\tY=output=y\n{line}\n")
    with pytest.raises(paths.PathError):
        paths.read_netlist(dump, "small")


def test_missing_netlist_dump_fails(tmp_path):
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.read_netlist(tmp_path / "none.tsv", "small")


# OPENSTA REPORTS

def point(pin, instance="", cell="small", arrival=0.0, slew=1e-10):
    return {"instance": instance, "cell": cell, "verilog_src": "", "pin": pin, "arrival": arrival, "slew": slew}


def report(tmp_path, checks) -> Path:
    base = tmp_path / "report"
    Path(f"{base}.json").write_text(json.dumps({"checks": checks}))
    Path(f"{base}.arrivals").write_text("".join(
        "path\n" + "".join(f"{item['pin']}\t{item['arrival'] * 1e12:.6f}\n" for item in check["source_path"])
        for check in checks))
    return base


def two_stage_check():
    return {"startpoint": "a", "endpoint": "y", "source_path": [
        point("a"), point("u1/A", "u1", "etlow_inv_1", 1e-10), point("u1/Y", "u1", "etlow_inv_1", 3e-10, 2e-10),
        point("u2/A", "u2", "etlow_nand2_1", 3.1e-10, 2e-10), point("u2/Y", "u2", "etlow_nand2_1", 6e-10, 3e-10),
        point("y", arrival=6.2e-10, slew=3e-10)]}


def test_report_gives_stages_and_delay(tmp_path):
    timed = paths.one_report(report(tmp_path, [two_stage_check()]))
    assert [(item.instance, item.input, item.output) for item in timed.stages] == [("u1", "A", "Y"), ("u2", "A", "Y")]
    # from the first stage's input pin, so the driving cell's delay is left out
    assert timed.delay == pytest.approx(5.2e-10, abs=1e-15)
    figures = timed.stage_figures()
    assert figures[0][0] == pytest.approx(2e-10, abs=1e-15)
    assert figures[1][0] == pytest.approx(2.9e-10, abs=1e-15)
    assert figures[1][1] == pytest.approx(3e-10, abs=1e-15)


def test_garbled_report_fails(tmp_path):
    base = report(tmp_path, [two_stage_check()])
    Path(f"{base}.json").write_text('{"checks": [ {"startpoint": "a", ')
    with pytest.raises(paths.PathError, match="not an OpenSTA JSON report"):
        paths.read_report(base)


def test_arrivals_are_taken_from_the_path_objects(tmp_path):
    base = report(tmp_path, [two_stage_check()])
    Path(f"{base}.arrivals").write_text(Path(f"{base}.arrivals").read_text().replace("600.000000", "600.123456"))
    timed = paths.one_report(base)
    assert timed.points[4].arrival == pytest.approx(600.123456e-12, abs=1e-18)


@pytest.mark.parametrize("change", [("u1/Y\t", "u9/Y\t"), ("300.000000", "3x0"), ("path\n", ""),
                                    ("600.000000", "600.0\textra")])
def test_garbled_arrivals_fail(tmp_path, change):
    base = report(tmp_path, [two_stage_check()])
    Path(f"{base}.arrivals").write_text(Path(f"{base}.arrivals").read_text().replace(*change))
    with pytest.raises(paths.PathError):
        paths.read_report(base)


def test_report_point_without_slew_fails(tmp_path):
    base = report(tmp_path, [two_stage_check()])
    check = two_stage_check()
    del check["source_path"][2]["slew"]
    Path(f"{base}.json").write_text(json.dumps({"checks": [check]}))
    with pytest.raises(paths.PathError, match="lacks"):
        paths.read_report(base)


def test_report_with_an_unpaired_pin_fails(tmp_path):
    check = two_stage_check()
    del check["source_path"][2]
    with pytest.raises(paths.PathError):
        paths.one_report(report(tmp_path, [check])).stages


def test_report_with_no_path_where_one_was_asked_fails(tmp_path):
    with pytest.raises(paths.PathError, match="0 paths"):
        paths.one_report(report(tmp_path, []))


def test_missing_report_fails(tmp_path):
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.read_report(tmp_path / "none")
    base = report(tmp_path, [two_stage_check()])
    Path(f"{base}.arrivals").unlink()
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.read_report(base)


def test_endpoint_that_does_not_exist_fails(tmp_path):
    mapped = tmp_path / "small.v"
    mapped.write_text("module small (a, y);\n  input a;\n  output y;\n  etlow_inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    read = f"etlow_read {paths.tcl_word(NEAR)} {paths.tcl_word(mapped)} small"
    call = paths.path_call(str(tmp_path / "p"), "a", "rise", [sensitise.Stage("u1", "A", "Y")], "nosuch", "fall", {})
    with pytest.raises(paths.PathError, match="port 'nosuch' not found"):
        paths.run_sta([read, "etlow_constrain 0.004", "etlow_drive a etlow_buf_1 X 0.3", call], tmp_path, "small", "paths")


# GATE AND PICK

def compared(error_pct: float, design="d", endpoint="y") -> paths.Compared:
    spice_delay = 1e-9
    case = paths.Timed("a", endpoint, (paths.Point("a", "", "", 0.0, 1e-10), paths.Point("u/A", "u", "c", 0.0, 1e-10),
                                       paths.Point("u/Y", "u", "c", spice_delay * (1 + error_pct / 100), 1e-10),
                                       paths.Point(endpoint, "", "", spice_delay * (1 + error_pct / 100), 1e-10)))
    result = paths.Compared("etlow_tt_025C_0v80", design, endpoint, "rise", "compared", "a", "rise",
                            (sensitise.Stage("u", "A", "Y"),), (), case, case, case,
                            paths.Simulated(spice_delay, [(spice_delay, 1e-10)], [], []))
    return result


def test_path_just_inside_the_gate_passes():
    assert paths.gate_misses([compared(9.99)]) == []
    assert paths.gate_misses([compared(-9.99)]) == []


def test_path_just_past_the_gate_fails():
    assert len(paths.gate_misses([compared(10.01)])) == 1
    assert len(paths.gate_misses([compared(-10.01)])) == 1


def test_design_with_no_compared_path_fails():
    result = paths.Compared("etlow_tt_025C_0v80", "d", "y", "rise", "no vector")
    assert paths.gate_misses([result]) == ["etlow_tt_025C_0v80 d: no path was compared"]


def test_switched_side_input_is_no_error_figure():
    result = compared(30.0)
    result.status = "side input u/B switched"
    assert paths.gate_misses([result, compared(1.0)]) == []


def test_worst_path_pick_in_both_orders():
    small, large = compared(-3.0, endpoint="p"), compared(-7.5, endpoint="q")
    assert paths.worst_result([small, large]).endpoint == "q"
    assert paths.worst_result([large, small]).endpoint == "q"
    small, large = compared(2.0, endpoint="p"), compared(6.0, endpoint="q")
    assert paths.worst_result([small, large]).endpoint == "q"
    assert paths.worst_result([large, small]).endpoint == "q"


def test_worst_stage_pick_in_both_orders():
    result = compared(1.0)
    result.stages = (sensitise.Stage("u", "A", "Y"), sensitise.Stage("v", "A", "Y"))
    result.case = paths.Timed("a", "y", (paths.Point("a", "", "", 0.0, 1e-10), paths.Point("u/A", "u", "c", 0.0, 1e-10),
                                         paths.Point("u/Y", "u", "c", 1.1e-9, 1e-10),
                                         paths.Point("v/A", "v", "c", 1.1e-9, 1e-10),
                                         paths.Point("v/Y", "v", "c", 2.05e-9, 1e-10),
                                         paths.Point("y", "", "", 2.05e-9, 1e-10)))
    result.spice = paths.Simulated(2e-9, [(1e-9, 1e-10), (1e-9, 1e-10)], [], [])
    assert result.worst_stage()[0] == "u/A"
    result.spice = paths.Simulated(2e-9, [(1.1e-9, 1e-10), (0.9e-9, 1e-10)], [], [])
    assert result.worst_stage()[0] == "v/A"


# DESIGNS

def test_designs_file_is_read():
    found = paths.designs(CASES / "designs.toml")
    assert {"chain", "weak", "adder4", "parity8"} <= set(found)
    assert found["adder4"].synthesise and not found["chain"].synthesise
    assert found["chain"].prefer["aoi_b1_01_a2"] == 1


@pytest.mark.parametrize("text", ['[x]\nsynthesise = true\n', '[x]\nfile = "x.v"\n',
                                  '[x]\nfile = "x.v"\nsynthesise = true\nprefer = { a = 2 }\n', '[x\n'])
def test_garbled_designs_file_fails(tmp_path, text):
    path = tmp_path / "designs.toml"
    path.write_text(text)
    with pytest.raises(paths.PathError):
        paths.designs(path)


# SDF

def test_sdf_cond_must_be_the_librarys():
    conds = {"etlow_a21oi_1": {"A1 == 1'b0 && A2 == 1'b0"}}
    text = ('(CELL\n  (CELLTYPE "etlow_a21oi_1")\n  (INSTANCE u)\n  (DELAY\n   (ABSOLUTE\n'
            "    (COND A1 == 1'b0 && A2 == 1'b0\n     (IOPATH B1 Y (1::1) (1::1)))\n")
    assert paths.sdf_cond_misses(text, conds) == []
    assert len(paths.sdf_cond_misses(text.replace("A2 == 1'b0\n", "A2 == 1'b1\n"), conds)) == 1


def test_annotated_report_is_read():
    text = ("                                                          Not   \n"
            "Delay type                        Total    Annotated   Annotated\n"
            "----------------------------------------------------------------\n"
            "cell arcs                            87          87           0\n"
            "internal net arcs                    17          17           0\n"
            "----------------------------------------------------------------\n"
            "                                    104         104           0\n")
    paths.check_annotated(text, "chain")
    with pytest.raises(paths.PathError, match="1 of 87 cell arcs"):
        paths.check_annotated(text.replace("87          87           0", "87          86           1"), "chain")
    with pytest.raises(paths.PathError, match="no count"):
        paths.check_annotated("", "chain")


def test_parasitic_annotation_report_is_read():
    paths.check_annotation("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n", "chain")
    with pytest.raises(paths.PathError, match="2 nets"):
        paths.check_annotation("Found 2 unannotated drivers.\n", "chain")
    with pytest.raises(paths.PathError, match="no count"):
        paths.check_annotation("", "chain")


# CASE ANALYSIS (DR31) AND LEGALITY (DR32)

def test_side_state_arc_timed_with_and_without_case_analysis(tmp_path):
    design = paths.designs(CASES / "cases.toml")["side_state"]
    mapped = paths.map_design(design, NEAR, tmp_path)
    assert mapped.constants == {}
    read = f"etlow_read {paths.tcl_word(NEAR)} {paths.tcl_word(mapped.netlist)} side_state"
    stages = [sensitise.Stage("aoi", "B1", "Y")]
    calls = [paths.path_call(str(tmp_path / f"p{k}"), "a", "fall", stages, "y", "rise", {"a1": a1, "a2": a2})
             for k, (a1, a2) in enumerate(((0, 0), (0, 1), (1, 0)))]
    paths.run_sta([read, "etlow_constrain 0.004", "etlow_drive a etlow_buf_1 X 0.3",
                   "etlow_drive a1 etlow_buf_1 X 0.3", "etlow_drive a2 etlow_buf_1 X 0.3"] + calls,
                  tmp_path, "side_state", "paths")
    case = [paths.one_report(tmp_path / f"p{k}.case").delay for k in range(3)]
    worst = [paths.one_report(tmp_path / f"p{k}.worst").delay for k in range(3)]
    # without case analysis OpenSTA takes the slowest state, whichever the deck holds
    assert worst[0] == pytest.approx(worst[1], abs=1e-15) == pytest.approx(worst[2], abs=1e-15)
    assert max(case) == pytest.approx(worst[0], abs=1e-15)
    # with both A inputs low both pull-up branches conduct, so the rise is the fastest of the three
    assert case[0] < case[1] - 1e-12 and case[0] < case[2] - 1e-12


def test_design_past_max_capacitance_fails(tmp_path):
    design = paths.designs(CASES / "cases.toml")["overloaded"]
    with pytest.raises(paths.PathError, match=r"not legal: drive/X max slew"):
        paths.run_design(design, NEAR, paths.stage.condition_of(NEAR), tmp_path)


def test_design_declared_illegal_is_reported_with_its_violation(tmp_path):
    design = paths.designs(CASES / "cases.toml")["overloaded_declared"]
    found = paths.run_design(design, NEAR, paths.stage.condition_of(NEAR), tmp_path)
    assert len(found) == 1 and found[0].status.startswith("not legal (drive/X max slew")
    assert paths.gate_misses(found) == []


def test_design_declared_illegal_that_is_legal_fails(tmp_path):
    design = paths.designs(CASES / "cases.toml")["side_state_declared"]
    with pytest.raises(paths.PathError, match="is legal at tt_025C_0v80"):
        paths.run_design(design, NEAR, paths.stage.condition_of(NEAR), tmp_path)


# DECK

def small_point(functions, launch_driver="etlow_buf_1", watch=()) -> paths.PathPoint:
    from etlow import liberty
    netlist = small_netlist()
    found = paths.nets(netlist, functions)
    drive = liberty.driver_waveforms(NEAR)[(launch_driver, "A")]
    return paths.PathPoint("small", netlist, tuple(found.values()), "a", "rise", (("b", 1),),
                           (sensitise.Stage("u1", "A", "Y"), sensitise.Stage("u2", "A", "Y")),
                           (("rise", "fall"), ("fall", "rise")), "y", watch,
                           (("a", launch_driver), ("b", "etlow_buf_1")), drive, 3e-10, 2e-8, 1e-10)


def test_deck_holds_the_wires_drivers_and_load(functions):
    text = paths.deck([small_point(functions)], paths.stage.condition_of(NEAR), "t").text
    # a pi of 8.929 ohm and 2 x 0.861875 fF to each of the four loads (u1/A, u2/A, u2/B and the port y),
    # and 4 fF on the output
    assert text.count(" 8.929\n") == 4
    assert text.count(" 8.61875e-16\n") == 8
    assert "4e-15\n" in text
    # a driving cell on each input, one switched and one held high
    assert len([line for line in text.splitlines() if line.startswith("xd")]) == 2
    assert "vd1 d1 0 0.8\n" in text
    assert "meas tran m0_s0_in when v(" in text and "rise=last" in text


def test_inverting_driving_cell_takes_the_other_edge(functions):
    condition = paths.stage.condition_of(NEAR)
    rising = paths.deck([small_point(functions)], condition, "t").text
    inverted = paths.deck([small_point(functions, "etlow_inv_4")], condition, "t").text
    source = [line for line in rising.splitlines() if line.startswith("vd0")][0]
    flipped = [line for line in inverted.splitlines() if line.startswith("vd0")][0]
    # a rising source starts at 0 V, and the one before an inverter at the supply
    assert source.startswith("vd0 d0 0 pwl(0 0 ")
    assert flipped.startswith("vd0 d0 0 pwl(0 0.8 ")


def test_side_input_that_moves_past_half_the_supply_has_switched(functions):
    point = small_point(functions, watch=(("u2", "B", 1),))
    values = {"s0_in": 1e-9, "s0_lo": 1.5e-9, "s0_mid": 2e-9, "s0_hi": 2.5e-9, "s1_in": 2e-9, "s1_lo": 2.6e-9,
              "s1_mid": 3e-9, "s1_hi": 3.4e-9, "end": 3.1e-9,
              "g0_max": 0.8, "g0_min": 0.41}
    inside = paths.simulated(values, point, 0.8)
    assert inside.switched == [] and inside.glitches[0] == pytest.approx(0.39, abs=1e-9)
    assert inside.delay == pytest.approx(2.1e-9, abs=1e-15)
    assert inside.stages[1][1] == pytest.approx(0.8e-9, abs=1e-15)
    past = paths.simulated(dict(values, g0_min=0.39), point, 0.8)
    assert past.switched == ["u2/B"]


# GOAL ROWS

def test_path_just_past_the_goal_is_a_pending_row():
    rows = paths.goal_rows([compared(5.01, endpoint="p"), compared(-5.01, endpoint="q"), compared(4.99),
                            compared(-4.99)])
    assert [row.split()[0] for row in rows] == ["goal:tt_025C_0v80:d/p/rise", "goal:tt_025C_0v80:d/q/rise"]


def test_goal_row_missing_or_stale_fails():
    results = [compared(6.0, endpoint="p"), compared(1.0, endpoint="q")]
    assert paths.goal_misses(results, {"goal:tt_025C_0v80:d/p/rise"}) == []
    assert paths.goal_misses(results, set()) == [
        "goal:tt_025C_0v80:d/p/rise misses the goal and is not on the pending list"]
    assert paths.goal_misses(results, {"goal:tt_025C_0v80:d/p/rise", "goal:tt_025C_0v80:d/q/rise"}) == [
        "goal:tt_025C_0v80:d/q/rise stands on the pending list, but nothing misses under it now"]
    # rows of a library or design that was not run are left alone
    assert paths.goal_misses(results, {"goal:tt_025C_0v80:d/p/rise", "goal:tt_025C_1v80:d/q/rise",
                                       "goal:tt_025C_0v80:other/q/rise"}) == []


def test_goal_rows_of_outputs_not_timed_are_left_alone_only_when_outputs_are_chosen():
    results = [compared(6.0, endpoint="p"), compared(1.0, endpoint="q")]
    other = "goal:tt_025C_0v80:d/r/rise"
    # with every output timed, a row of the design that no path holds now is stale
    assert paths.goal_misses(results, {"goal:tt_025C_0v80:d/p/rise", other}) == [
        f"{other} stands on the pending list, but nothing misses under it now"]
    # with outputs chosen, it is judged only where its endpoint was run
    assert paths.goal_misses(results, {"goal:tt_025C_0v80:d/p/rise", other}, ["p", "q"]) == []
    assert paths.goal_misses(results, {"goal:tt_025C_0v80:d/p/rise", "goal:tt_025C_0v80:d/q/rise"}, ["p", "q"]) == [
        "goal:tt_025C_0v80:d/q/rise stands on the pending list, but nothing misses under it now"]
    assert paths.goal_misses(results, set(), ["p", "q"]) == [
        "goal:tt_025C_0v80:d/p/rise misses the goal and is not on the pending list"]
    # a design that failed before any output was timed is judged whole
    failed = [paths.Compared("etlow_tt_025C_0v80", "d", "", "", "failed: probe")]
    assert paths.goal_misses(failed, {other}, ["r"]) == [f"{other} stands on the pending list, but nothing misses under it now"]


def test_the_chosen_outputs_keep_the_netlist_order_and_an_unknown_one_fails():
    outputs = ["z[0]", "y[0]", "z[10]"]
    assert paths.timed_outputs(outputs, {}) == outputs
    assert paths.timed_outputs(outputs, {}, ["z[10]", "z[0]"]) == ["z[0]", "z[10]"]
    # an output held at a constant is a known name, reported as held and not timed
    assert paths.timed_outputs(outputs, {"k": 0}, ["k", "y[0]"]) == ["y[0]"]
    with pytest.raises(paths.PathError, match=r"z\[1\] is no output of the design"):
        paths.timed_outputs(outputs, {}, ["z[1]"])


def test_goal_rows_are_no_accuracy_rows():
    from etlow import pending
    rows, _ = pending.parse(paths.goal_rows([compared(6.0)])[0] + "\n")
    assert pending.accuracy_rows(rows) == []


def test_report_marks_the_worst_path_in_both_orders(monkeypatch):
    monkeypatch.setattr(paths.provenance, "commit_label", lambda: "commit test")
    monkeypatch.setattr(paths.spice, "ngspice_version", lambda: "45")
    short, long = compared(1.0, endpoint="p"), compared(2.0, endpoint="q")
    for order in ([short, long], [long, short]):
        text = paths.report(order, "etlow paths")
        assert "`q` (worst path)" in text and "`p` (worst path)" not in text


# DESIGNS FILE, ASSIGNS AND FAILING DESIGNS (DR35)

def test_a_bad_designs_entry_names_every_key_it_takes(tmp_path):
    path = tmp_path / "designs.toml"
    path.write_text('[x]\nfile = "x.v"\nsynthesise = true\nmodule = "y"\n')
    with pytest.raises(paths.PathError, match="needs file and synthesise, and takes prefer, drivers, only, reason "
                                              "and top"):
        paths.designs(path)


def test_an_output_passed_through_gets_a_buffer_and_a_constant_keeps_its_assign(tmp_path):
    design = paths.designs(CASES / "cases.toml")["passthrough"]
    mapped = paths.map_design(design, NEAR, tmp_path)
    text = mapped.netlist.read_text()
    assert mapped.constants == {"k": 0}
    assert [line.strip() for line in text.splitlines() if "assign" in line] == ["assign k = 1'b0;"]
    assert text.count("etlow_buf_1") == 2            # y = a and w = z, each through a buffer
    assert "1'h0" not in text


def test_a_hand_made_netlist_with_an_assign_still_fails(tmp_path):
    design = paths.designs(CASES / "cases.toml")["assign_through"]
    with pytest.raises(paths.PathError, match="the mapped netlist holds an assign, which neither the deck nor SPEF "
                                              "carries"):
        paths.map_design(design, NEAR, tmp_path)


def test_a_failing_design_between_two_good_ones_is_named_and_the_others_run(tmp_path, capsys):
    from etlow import cli
    code = cli.main(["paths", "--library", str(NEAR), "--designs", str(CASES / "failing.toml"),
                     "--out", str(tmp_path), "--report", str(tmp_path / "paths.md")])
    out, err = capsys.readouterr()
    assert code == 1
    report = (tmp_path / "paths.md").read_text()
    for name in ("first", "last"):
        assert f"| {name} | `y`" in report
    assert "assign_through: failed: assign_through: the mapped netlist holds an assign" in report
    assert "etlow paths: assign_through at tt_025C_0v80 failed" in err
    assert err.count("failed") == 1


def test_a_failed_design_is_no_missing_path_of_the_gate():
    result = paths.Compared("etlow_tt_025C_0v80", "d", "", "", "failed: a tool error")
    assert paths.gate_misses([result]) == []


# WIRES IN THE REPAIR (DR35)

def test_etlow_inv_4_is_undrivable_at_nom_and_mid_and_not_at_near():
    assert paths.undrivable(ROOT / "lib" / "etlow_tt_025C_1v80.lib") == ("etlow_inv_4",)
    assert paths.undrivable(ROOT / "lib" / "etlow_tt_025C_1v20.lib") == ("etlow_inv_4",)
    assert paths.undrivable(NEAR) == ()


def probe_library(tmp_path, big: float, limit: float, other_limit: float):
    """Two cells: a big input of big pF, whose own output may drive limit, and an x1 cell of other_limit."""
    text = f"""library ("probe") {{
  cell ("big") {{ area : 1; pin ("A") {{ direction : input; capacitance : {big}; }}
    pin ("Y") {{ direction : output; function : "(!A)"; max_capacitance : {limit}; }} }}
  cell ("small") {{ area : 1; pin ("A") {{ direction : input; capacitance : 0.002; }}
    pin ("Y") {{ direction : output; function : "(!A)"; max_capacitance : {other_limit}; }} }}
}}
"""
    path = tmp_path / "probe.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("big, undrivable", [(0.0182, ()), (0.0183, ("big",))])
def test_a_cell_just_past_every_other_cells_limit_is_undrivable(tmp_path, big, undrivable):
    # 1.72375 fF of wire: 18.2 fF with it is 19.924 fF, within 20 fF, and 18.3 fF is 20.024 fF, past it
    assert paths.undrivable(probe_library(tmp_path, big, 0.08, 0.02)) == undrivable


@pytest.mark.parametrize("limits", [(0.02, 0.03), (0.03, 0.02)])
def test_a_cell_that_one_other_cell_may_drive_is_drivable_in_either_order(tmp_path, limits):
    # the big input, 25 fF with its wire, is past one of the two other limits and within the other
    path = tmp_path / "two.lib"
    text = probe_library(tmp_path, 0.0233, 0.08, limits[0]).read_text()
    text = text.replace('}\n}\n', f"""}}
  cell ("third") {{ area : 1; pin ("A") {{ direction : input; capacitance : 0.002; }}
    pin ("Y") {{ direction : output; function : "(!A)"; max_capacitance : {limits[1]}; }} }}
}}
""")
    path.write_text(text)
    assert paths.undrivable(path) == ()


def test_undrivable_fails_on_a_library_without_limits(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text('library ("bare") { cell ("a") { area : 1; pin ("A") { direction : input; capacitance : 1; } } }\n')
    with pytest.raises(paths.PathError, match="max_capacitance"):
        paths.undrivable(path)
    path.write_text('library ("bare") { cell (\n')
    with pytest.raises(paths.PathError):
        paths.undrivable(path)


# GLITCHES AND THE FIGURE WITHOUT CASE ANALYSIS

@pytest.mark.parametrize("moves, flagged", [((0.0799,), False), ((0.0801,), True), ((0.01, 0.0801), True),
                                            ((0.0801, 0.01), True), ((0.01, 0.02), False)])
def test_a_held_input_glitches_past_a_tenth_of_the_supply(moves, flagged):
    # at 0.8 V a tenth of the supply is 80 mV; the largest move of any held input decides
    result = compared(1.0)
    result.spice = paths.Simulated(result.spice.delay, result.spice.stages, list(moves), [])
    assert (paths.glitches([result]) == [result]) is flagged


@pytest.mark.parametrize("worst_pct", [7.5, -4.0])
def test_the_worst_state_figure_of_known_delays(worst_pct):
    result = compared(1.0)
    delay = result.spice.delay * (1 + worst_pct / 100)
    result.worst = paths.Timed("a", "y", (paths.Point("a", "", "", 0.0, 1e-10), paths.Point("u/A", "u", "c", 0.0, 1e-10),
                                          paths.Point("y", "", "", delay, 1e-10)))
    assert result.worst_error_pct == pytest.approx(worst_pct, rel=1e-9, abs=0)
