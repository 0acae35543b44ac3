import random
from itertools import product
from pathlib import Path

import pytest

from etlow import sensitise
from etlow.sensitise import (CellFunction, ConeInput, Instance, Netlist, SensitiseError, SideInput, Stage,
                             evaluate, functions, parse, value)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "lib" / "etlow_tt_025C_0v80.lib"


@pytest.fixture(scope="module")
def cells():
    return functions(LIBRARY)


def netlist(inputs, outputs, *instances):
    return Netlist("case", list(inputs), list(outputs),
                   {name: Instance(name, cell, dict(pins)) for name, cell, pins in instances})


def table(function: CellFunction) -> dict:
    tree = parse(function.expression)
    return {levels: value(tree, dict(zip(function.inputs, levels)))
            for levels in product((0, 1), repeat=len(function.inputs))}


# LIBERTY FUNCTIONS

def test_every_cell_of_the_library_has_a_function(cells):
    assert sorted(cells) == ["etlow_a21oi_1", "etlow_buf_1", "etlow_inv_1", "etlow_inv_4",
                             "etlow_mux2_1", "etlow_nand2_1", "etlow_nor3_1"]
    assert cells["etlow_a21oi_1"] == CellFunction(("A1", "A2", "B1"), "Y", "(!((A1&A2)|B1))")
    assert cells["etlow_mux2_1"].output == "X"
    assert table(cells["etlow_inv_4"]) == {(0,): 1, (1,): 0}
    assert table(cells["etlow_buf_1"]) == {(0,): 0, (1,): 1}
    assert table(cells["etlow_nor3_1"]) == {levels: int(levels == (0, 0, 0))
                                            for levels in product((0, 1), repeat=3)}


def test_nand2_truth_table(cells):
    assert table(cells["etlow_nand2_1"]) == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}


def test_a21oi_truth_table(cells):
    # A1 A2 B1
    assert table(cells["etlow_a21oi_1"]) == {
        (0, 0, 0): 1, (0, 0, 1): 0, (0, 1, 0): 1, (0, 1, 1): 0,
        (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 0, (1, 1, 1): 0,
    }


def test_mux2_truth_table(cells):
    # A0 A1 S
    assert table(cells["etlow_mux2_1"]) == {
        (0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1,
    }


def test_case_library_keeps_single_output_cells_only():
    found = functions(CASES / "function_syntax.lib")
    assert sorted(found) == ["case_and_space", "case_aoi_plus", "case_inv_postfix",
                             "case_tie_hi", "case_xnor"]
    assert table(found["case_inv_postfix"]) == {(0,): 1, (1,): 0}
    assert table(found["case_and_space"]) == {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    assert table(found["case_aoi_plus"]) == {levels: int(not (levels[0] and levels[1] or levels[2]))
                                             for levels in product((0, 1), repeat=3)}
    assert table(found["case_xnor"]) == {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    assert table(found["case_tie_hi"]) == {(): 1}


@pytest.mark.parametrize("expression, reference", [
    ("A|B&C", lambda a, b, c: a | (b & c)),
    ("A+B*C", lambda a, b, c: a | (b & c)),
    ("A B + C", lambda a, b, c: (a & b) | c),
    ("A^B&C", lambda a, b, c: (a ^ b) & c),
    ("A|B^C", lambda a, b, c: a | (b ^ c)),
    ("!A^B", lambda a, b, c: (1 - a) ^ b),
    ("A'B'", lambda a, b, c: (1 - a) & (1 - b)),
    ("(A|B)' C", lambda a, b, c: (1 - (a | b)) & c),
    ("!!A & 1 | 0", lambda a, b, c: a),
    ("A & 0 | C''", lambda a, b, c: c),
    ("A (B|C)", lambda a, b, c: a & (b | c)),
])
def test_operators_and_precedence(expression, reference):
    tree = parse(expression)
    for a, b, c in product((0, 1), repeat=3):
        assert value(tree, {"A": a, "B": b, "C": c}) == reference(a, b, c), (expression, a, b, c)


@pytest.mark.parametrize("expression", ["", "A&", "(A|B", "A|B)", "A&&B", "!", "A % B", "2&A", "'A"])
def test_broken_expressions_fail(expression):
    with pytest.raises(SensitiseError):
        parse(expression)


# INVERTER INTO A21OI B1

def a21oi_after_inverter():
    return netlist(["a", "a1", "a2"], ["y"],
                   ("u1", "etlow_inv_1", {"A": "a", "Y": "n1"}),
                   ("u2", "etlow_a21oi_1", {"A1": "a1", "A2": "a2", "B1": "n1", "Y": "y"}))


B1_PATH = [Stage("u1", "A", "Y"), Stage("u2", "B1", "Y")]


def test_evaluate_gives_every_net(cells):
    assert evaluate(a21oi_after_inverter(), cells, {"a": 1, "a1": 1, "a2": 0}) == {
        "a": 1, "a1": 1, "a2": 0, "n1": 0, "y": 1}
    assert evaluate(a21oi_after_inverter(), cells, {"a": 1, "a1": 1, "a2": 1})["y"] == 0


def test_evaluate_needs_every_input(cells):
    with pytest.raises(SensitiseError, match="a2"):
        evaluate(a21oi_after_inverter(), cells, {"a": 1, "a1": 1})


def test_b1_path_is_sensitised_exactly(cells):
    found = sensitise.sensitise(a21oi_after_inverter(), cells, "a", B1_PATH, "rise")
    assert found.held == {"a1": 0, "a2": 0}
    assert found.launch_edge == "rise"
    assert found.endpoint == "y" and found.endpoint_edge == "rise"
    assert [(stage.stage, stage.input_edge, stage.output_edge) for stage in found.stages] == [
        (B1_PATH[0], "rise", "fall"), (B1_PATH[1], "fall", "rise")]
    assert found.stages[0].sides == ()
    assert found.stages[1].sides == (SideInput("u2", "A1", "a1", 0), SideInput("u2", "A2", "a2", 0))
    assert not found.stages[1].positive
    assert found.in_cone == []
    assert found.tried == 1


def test_b1_path_falling_endpoint_launches_a_fall(cells):
    found = sensitise.sensitise(a21oi_after_inverter(), cells, "a", B1_PATH, "fall")
    assert found.launch_edge == "fall"
    assert [(stage.input_edge, stage.output_edge) for stage in found.stages] == [
        ("fall", "rise"), ("rise", "fall")]


@pytest.mark.parametrize("a1, a2", [(0, 0), (0, 1), (1, 0)])
def test_prefer_chooses_each_side_state(cells, a1, a2):
    found = sensitise.sensitise(a21oi_after_inverter(), cells, "a", B1_PATH, "rise",
                                prefer={"a1": a1, "a2": a2})
    assert found.held == {"a1": a1, "a2": a2}
    assert found.stages[1].sides == (SideInput("u2", "A1", "a1", a1), SideInput("u2", "A2", "a2", a2))
    assert found.tried == 1


def test_prefer_of_both_sides_high_is_refused(cells):
    found = sensitise.sensitise(a21oi_after_inverter(), cells, "a", B1_PATH, "rise",
                                prefer={"a1": 1, "a2": 1})
    assert found.held == {"a1": 0, "a2": 0}
    assert found.tried == 2
    assert sensitise.sensitise(a21oi_after_inverter(), cells, "a", B1_PATH, "rise",
                               prefer={"a1": 1, "a2": 1}, limit=1) is None


def test_partial_prefer_counts_the_rest(cells):
    found = sensitise.sensitise(a21oi_after_inverter(), cells, "a", B1_PATH, "rise", prefer={"a1": 1})
    assert found.held == {"a1": 1, "a2": 0}
    assert found.tried == 1


def test_same_answer_every_time(cells):
    runs = [sensitise.sensitise(a21oi_after_inverter(), cells, "a", B1_PATH, "rise") for _ in range(3)]
    assert runs[0] == runs[1] == runs[2]


# MUX2 SELECT

def mux():
    return netlist(["a0", "a1", "s"], ["x"],
                   ("u1", "etlow_mux2_1", {"A0": "a0", "A1": "a1", "S": "s", "X": "x"}))


S_PATH = [Stage("u1", "S", "X")]


@pytest.mark.parametrize("endpoint_edge", ["rise", "fall"])
def test_mux_select_positive_sense(cells, endpoint_edge):
    found = sensitise.sensitise(mux(), cells, "s", S_PATH, endpoint_edge, prefer={"a0": 0, "a1": 1})
    assert found.held == {"a0": 0, "a1": 1}
    assert found.launch_edge == endpoint_edge
    assert found.stages[0].input_edge == found.stages[0].output_edge == endpoint_edge
    assert found.stages[0].positive


@pytest.mark.parametrize("endpoint_edge, launch_edge", [("rise", "fall"), ("fall", "rise")])
def test_mux_select_negative_sense(cells, endpoint_edge, launch_edge):
    found = sensitise.sensitise(mux(), cells, "s", S_PATH, endpoint_edge, prefer={"a0": 1, "a1": 0})
    assert found.held == {"a0": 1, "a1": 0}
    assert found.launch_edge == launch_edge
    assert (found.stages[0].input_edge, found.stages[0].output_edge) == (launch_edge, endpoint_edge)
    assert not found.stages[0].positive


def test_preference_for_the_launching_input_is_ignored(cells):
    found = sensitise.sensitise(mux(), cells, "s", S_PATH, "rise", prefer={"s": 0, "a0": 1, "a1": 0})
    assert found.held == {"a0": 1, "a1": 0}
    assert found.launch_edge == "fall"


def test_mux_select_without_prefer_takes_the_first_count(cells):
    found = sensitise.sensitise(mux(), cells, "s", S_PATH, "fall")
    assert found.held == {"a0": 0, "a1": 1}
    assert found.launch_edge == "fall"
    assert found.tried == 2


# XOR OF FOUR NAND2

def xor():
    nand = "etlow_nand2_1"
    return netlist(["a", "b"], ["y"],
                   ("u1", nand, {"A": "a", "B": "b", "Y": "n1"}),
                   ("u2", nand, {"A": "a", "B": "n1", "Y": "n2"}),
                   ("u3", nand, {"A": "b", "B": "n1", "Y": "n3"}),
                   ("u4", nand, {"A": "n2", "B": "n3", "Y": "y"}))


def test_xor_path_through_first_nand_has_no_static_vector(cells):
    # u2 sees the launching input on A and again through u1 on B
    path = [Stage("u1", "A", "Y"), Stage("u2", "B", "Y"), Stage("u4", "A", "Y")]
    assert sensitise.sensitise(xor(), cells, "a", path, "rise") is None
    assert sensitise.sensitise(xor(), cells, "a", path, "fall") is None


def test_xor_path_through_second_nand_holds_a_reconvergent_side(cells):
    path = [Stage("u2", "A", "Y"), Stage("u4", "A", "Y")]
    found = sensitise.sensitise(xor(), cells, "a", path, "rise")
    assert found.held == {"b": 0}
    assert found.launch_edge == "rise"
    assert [(stage.input_edge, stage.output_edge) for stage in found.stages] == [
        ("rise", "fall"), ("fall", "rise")]
    assert found.stages[0].sides == (SideInput("u2", "B", "n1", 1),)
    assert found.in_cone == [("u2", "B", 1), ("u4", "B", 1)]


def test_xor_path_through_third_nand_holds_a_reconvergent_side(cells):
    path = [Stage("u1", "A", "Y"), Stage("u3", "B", "Y"), Stage("u4", "B", "Y")]
    found = sensitise.sensitise(xor(), cells, "a", path, "fall")
    assert found.held == {"b": 1}
    assert found.launch_edge == "rise"
    assert found.stages[2].sides == (SideInput("u4", "A", "n2", 1),)
    assert found.in_cone == [ConeInput("u4", "A", 1)]
    assert found.edges == [("rise", "fall"), ("fall", "rise"), ("rise", "fall")]
    assert found.tried == 2


# VECTOR LIMIT

def a21oi_alone():
    return netlist(["a1", "a2", "b1"], ["y"],
                   ("u1", "etlow_a21oi_1", {"A1": "a1", "A2": "a2", "B1": "b1", "Y": "y"}))


def test_limit_just_past_the_working_vector(cells):
    # a2 b1 counts 00, 01, 10, and only the third holds A2 high and B1 low
    found = sensitise.sensitise(a21oi_alone(), cells, "a1", [Stage("u1", "A1", "Y")], "fall", limit=3)
    assert found.held == {"a2": 1, "b1": 0}
    assert found.tried == 3


def test_limit_just_short_of_the_working_vector(cells):
    assert sensitise.sensitise(a21oi_alone(), cells, "a1", [Stage("u1", "A1", "Y")], "fall", limit=2) is None


def test_inputs_outside_the_path_cone_are_held_low_or_preferred(cells):
    design = a21oi_after_inverter()
    design.inputs = ["a", "a1", "a2", "spare[0]", "spare[1]"]
    found = sensitise.sensitise(design, cells, "a", B1_PATH, "rise", prefer={"spare[1]": 1}, limit=1)
    assert found.held == {"a1": 0, "a2": 0, "spare[0]": 0, "spare[1]": 1}


def test_fallback_drops_the_preference_everywhere(cells):
    design = a21oi_after_inverter()
    design.inputs = ["a", "a1", "a2", "spare[0]", "spare[1]"]
    found = sensitise.sensitise(design, cells, "a", B1_PATH, "rise",
                                prefer={"a1": 1, "a2": 1, "spare[1]": 1})
    assert found.held == {"a1": 0, "a2": 0, "spare[0]": 0, "spare[1]": 0}
    assert found.tried == 2


def test_limit_counts_across_many_inputs(cells):
    # Sixteen held inputs into a chain of NAND2 sides, which only the last count sensitises
    width = 16
    instances = [("u0", "etlow_nand2_1", {"A": "a", "B": "b[0]", "Y": "n0"})]
    for bit in range(1, width):
        instances.append((f"u{bit}", "etlow_nand2_1", {"A": f"n{bit - 1}", "B": f"b[{bit}]", "Y": f"n{bit}"}))
    design = netlist(["a"] + [f"b[{bit}]" for bit in range(width)], [f"n{width - 1}"], *instances)
    path = [Stage(f"u{bit}", "A", "Y") for bit in range(width)]

    found = sensitise.sensitise(design, cells, "a", path, "rise")
    assert found.tried == 1 << width
    assert set(found.held.values()) == {1}
    assert sensitise.sensitise(design, cells, "a", path, "rise", limit=(1 << width) - 1) is None


# CHECKS

def test_stage_instance_must_exist(cells):
    with pytest.raises(SensitiseError, match="no instance u9"):
        sensitise.sensitise(a21oi_after_inverter(), cells, "a", [Stage("u9", "A", "Y")], "rise")


@pytest.mark.parametrize("stage", [Stage("u2", "C1", "Y"), Stage("u2", "Y", "Y"), Stage("u2", "B1", "X")])
def test_stage_pins_must_exist(cells, stage):
    with pytest.raises(SensitiseError, match="has no (input|output) pin"):
        sensitise.sensitise(a21oi_after_inverter(), cells, "a", [Stage("u1", "A", "Y"), stage], "rise")


def test_stages_must_connect(cells):
    path = [Stage("u1", "A", "Y"), Stage("u4", "A", "Y")]
    with pytest.raises(SensitiseError, match="stage 1"):
        sensitise.sensitise(xor(), cells, "a", path, "rise")


def test_first_stage_must_take_the_launching_input(cells):
    with pytest.raises(SensitiseError, match="not on the launching input"):
        sensitise.sensitise(xor(), cells, "b", [Stage("u2", "A", "Y"), Stage("u4", "A", "Y")], "rise")


def test_last_stage_must_drive_a_primary_output(cells):
    with pytest.raises(SensitiseError, match="not a primary output"):
        sensitise.sensitise(xor(), cells, "a", [Stage("u1", "A", "Y")], "rise")


def test_launch_must_be_a_primary_input(cells):
    with pytest.raises(SensitiseError, match="not a primary input"):
        sensitise.sensitise(xor(), cells, "n1", [Stage("u3", "B", "Y"), Stage("u4", "B", "Y")], "rise")


def test_cell_without_function_fails():
    cells = functions(CASES / "inv_nand2.lib")
    with pytest.raises(SensitiseError, match="etlow_inv_1, which has no function"):
        sensitise.sensitise(a21oi_after_inverter(), cells, "a", B1_PATH, "rise")


def test_library_function_that_does_not_parse_fails():
    with pytest.raises(SensitiseError, match="case_nand2: function '!\\(A&' does not parse"):
        functions(CASES / "bad_function.lib")


def test_given_function_that_does_not_parse_fails(cells):
    broken = dict(cells, etlow_inv_1=CellFunction(("A",), "Y", "!(A"))
    with pytest.raises(SensitiseError, match="does not parse"):
        sensitise.sensitise(a21oi_after_inverter(), broken, "a", B1_PATH, "rise")
    with pytest.raises(SensitiseError, match="does not parse"):
        evaluate(a21oi_after_inverter(), broken, {"a": 0, "a1": 0, "a2": 0})


def test_function_naming_a_missing_pin_fails(cells):
    broken = dict(cells, etlow_inv_1=CellFunction(("A",), "Y", "!B"))
    with pytest.raises(SensitiseError, match="names B"):
        sensitise.sensitise(a21oi_after_inverter(), broken, "a", B1_PATH, "rise")


def test_net_without_driver_fails(cells):
    design = a21oi_after_inverter()
    design.instances["u2"] = Instance("u2", "etlow_a21oi_1", {"A1": "a1", "A2": "floating", "B1": "n1", "Y": "y"})
    with pytest.raises(SensitiseError, match="net floating .* has no driver"):
        sensitise.sensitise(design, cells, "a", B1_PATH, "rise")


def test_net_with_two_drivers_fails(cells):
    design = a21oi_after_inverter()
    design.instances["u3"] = Instance("u3", "etlow_buf_1", {"A": "a", "X": "n1"})
    with pytest.raises(SensitiseError, match="driven by both u1 and u3"):
        sensitise.sensitise(design, cells, "a", B1_PATH, "rise")


def test_combinational_loop_fails(cells):
    design = netlist(["a"], ["y"],
                     ("u1", "etlow_nand2_1", {"A": "a", "B": "n2", "Y": "n1"}),
                     ("u2", "etlow_inv_1", {"A": "n1", "Y": "n2"}),
                     ("u3", "etlow_buf_1", {"A": "n1", "X": "y"}))
    with pytest.raises(SensitiseError, match="combinational loop through (u1, u2|u2, u1)"):
        sensitise.sensitise(design, cells, "a", [Stage("u1", "A", "Y"), Stage("u3", "A", "X")], "rise")
    with pytest.raises(SensitiseError, match="combinational loop"):
        evaluate(design, cells, {"a": 0})


def test_arguments_are_checked(cells):
    with pytest.raises(SensitiseError, match="neither rise nor fall"):
        sensitise.sensitise(mux(), cells, "s", S_PATH, "up")
    with pytest.raises(SensitiseError, match="prefer sets nothere"):
        sensitise.sensitise(mux(), cells, "s", S_PATH, "rise", prefer={"nothere": 1})
    with pytest.raises(SensitiseError, match="not 0 or 1"):
        sensitise.sensitise(mux(), cells, "s", S_PATH, "rise", prefer={"a0": 2})


# AGAINST A PLAIN COUNT

def plain_count(design, cells, launch, stages, prefer):
    others = sorted(name for name in design.inputs if name != launch)
    free = [name for name in others if name not in prefer]
    vectors = [dict(prefer, **dict(zip(free, levels))) for levels in product((0, 1), repeat=len(free))]
    vectors += [dict(zip(others, levels)) for levels in product((0, 1), repeat=len(others))]
    for vector in vectors:
        low = evaluate(design, cells, {**vector, launch: 0})
        high = evaluate(design, cells, {**vector, launch: 1})
        steady = True
        for stage in stages:
            instance = design.instances[stage.instance]
            for pin in cells[instance.cell].inputs + (stage.output,):
                moves = low[instance.pins[pin]] != high[instance.pins[pin]]
                steady &= moves == (pin in (stage.input, stage.output))
        if steady:
            return vector
    return None


def random_path(generator, cells):
    kinds = sorted(cells)
    inputs = [f"i[{bit}]" for bit in range(generator.randint(2, 6))]
    nets, instances = list(inputs), []
    for number in range(generator.randint(2, 8)):
        kind = kinds[generator.randrange(len(kinds))]
        function = cells[kind]
        pins = {pin: nets[generator.randrange(len(nets))] for pin in function.inputs}
        pins[function.output] = f"n{number}"
        instances.append((f"u{number}", kind, pins))
        nets.append(f"n{number}")
    design = netlist(inputs, [nets[-1]], *instances)

    stages, name = [], instances[-1][0]
    while True:
        instance = design.instances[name]
        function = cells[instance.cell]
        pin = function.inputs[generator.randrange(len(function.inputs))]
        stages.insert(0, Stage(name, pin, function.output))
        net = instance.pins[pin]
        if net in inputs:
            return design, net, stages
        name = "u" + net[1:]


def test_search_agrees_with_a_plain_count(cells):
    generator = random.Random(7)
    sensitised = 0
    for _ in range(150):
        design, launch, stages = random_path(generator, cells)
        prefer = {name: generator.randint(0, 1) for name in design.inputs
                  if name != launch and generator.random() < 0.4}
        edge = ("rise", "fall")[generator.randint(0, 1)]
        found = sensitise.sensitise(design, cells, launch, stages, edge, prefer=prefer)
        expected = plain_count(design, cells, launch, stages, prefer)
        if expected is None:
            assert found is None
            continue
        sensitised += 1
        assert found.held == expected
        assert found.stages[-1].output_edge == edge
    assert sensitised > 30
