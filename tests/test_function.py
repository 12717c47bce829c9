import itertools
from pathlib import Path

import pytest

from cellgen import function, sweep
from cellgen.function import FunctionError, make_function

ROOT = Path(__file__).resolve().parent.parent
FOUR = ["A", "B", "C", "D"]


def threshold_model(set_function):
    def step(levels, previous):
        if set_function(levels):
            return 1
        return 0 if not any(levels.values()) else previous
    return step


def replay(arc, step):
    # the arc's stimulus on a plain model: start, side inputs in every order, then the pin
    levels = dict(arc.start)
    value = step(levels, None)
    assert value is not None, f"{arc.name}: the start leaves X unknown"
    before = value
    for order in itertools.permutations(arc.side):
        state, held = dict(levels), before
        for pin in order:
            state[pin] = 1 - state[pin]
            held = step(state, held)
            assert held == before, f"{arc.name}: X moved on side input {pin}"
    for pin in arc.side:
        levels[pin] = 1 - levels[pin]
    levels[arc.pin] = 1 - levels[arc.pin]
    return before, step(levels, before)


def side_states(arcs, pin, edge):
    return sorted(tuple(level for _, level in arc.side_state) for arc in arcs
                  if arc.pin == pin and arc.edge == edge)


def test_ab_cd_gate_arcs_switch_x_on_the_pin_alone():
    # thxor0_1: B, C and D raised together set X through CD before A moves
    gate = make_function("thxor0_1", "threshold", "A B + C D", FOUR, "X")
    step = threshold_model(lambda v: (v["A"] and v["B"]) or (v["C"] and v["D"]))
    raised = dict(A=0, B=1, C=1, D=1)
    assert step(raised, 0) == 1

    arcs = function.arcs(gate)
    assert side_states(arcs, "A", "rise") == [(1, 0, 0), (1, 0, 1), (1, 1, 0)]
    assert side_states(arcs, "A", "fall") == [(0, 0, 0)]
    assert side_states(arcs, "C", "rise") == [(0, 0, 1), (0, 1, 1), (1, 0, 1)]
    assert side_states(arcs, "C", "fall") == [(0, 0, 0)]
    assert len(arcs) == 16
    for arc in arcs:
        before, after = replay(arc, step)
        assert (before, after) == ((0, 1) if arc.edge == "rise" else (1, 0)), arc.name
        assert arc.sense == "positive_unate"


def test_th22_arcs_are_the_hand_ones():
    arcs = function.arcs(make_function("th22_1", "threshold", "A B", ["A", "B"], "X"))
    assert [(arc.name, arc.start, arc.side) for arc in arcs] == [
        ("A->X rise (B=1)", (("A", 0), ("B", 0)), ("B",)),
        ("A->X fall (B=0)", (("A", 1), ("B", 1)), ("B",)),
        ("B->X rise (A=1)", (("A", 0), ("B", 0)), ("A",)),
        ("B->X fall (A=0)", (("A", 1), ("B", 1)), ("A",)),
    ]


@pytest.mark.parametrize("inputs", [FOUR, FOUR[::-1]], ids=["ABCD", "DCBA"])
def test_th24comp_arcs_start_one_input_from_their_state(inputs):
    gate = make_function("th24comp_1", "threshold", "(A + B)(C + D)", inputs, "X")
    step = threshold_model(lambda v: (v["A"] or v["B"]) and (v["C"] or v["D"]))
    arcs = function.arcs(gate)
    for pin in FOUR:
        assert len([arc for arc in arcs if arc.pin == pin and arc.edge == "rise"]) == 3
        fall, = [arc for arc in arcs if arc.pin == pin and arc.edge == "fall"]
        assert len(fall.side) == 1
    for arc in arcs:
        assert replay(arc, step) == ((0, 1) if arc.edge == "rise" else (1, 0)), arc.name


def test_or_gate_needs_no_side_input_to_fall():
    arcs = function.arcs(make_function("th12_1", "threshold", "A + B", ["A", "B"], "X"))
    fall, = [arc for arc in arcs if arc.pin == "A" and arc.edge == "fall"]
    assert fall.start == (("A", 1), ("B", 0)) and fall.side == ()


def test_xor_has_arcs_of_both_senses_without_side_moves():
    arcs = function.arcs(make_function("xor2_1", "logic", "A ^ B", ["A", "B"], "X"))
    assert len(arcs) == 8 and all(arc.side == () for arc in arcs)
    senses = {(arc.pin, arc.edge, arc.sense): dict(arc.side_state) for arc in arcs}
    assert senses[("A", "rise", "positive_unate")] == {"B": 0}
    assert senses[("A", "rise", "negative_unate")] == {"B": 1}
    assert senses[("B", "fall", "negative_unate")] == {"A": 1}


def test_arc_that_cannot_be_reached_with_side_inputs_moving_together_fails():
    gate = make_function("odd", "threshold", "A !B + C", ["A", "B", "C"], "X")
    with pytest.raises(FunctionError, match="B rise arc from A=1 B=1 C=0 has no start that sets X=0"):
        function.arcs(gate)


@pytest.mark.parametrize("text", [
    "A B + C D", "A&B | C*D", "(A B) + (C D)", "A B+C D", "((A) (B)) | (C & D)", "!(!(A B) !(C D))",
])
def test_expression_forms_agree(text):
    tree = function.parse(text)
    for values in itertools.product((0, 1), repeat=4):
        levels = dict(zip(FOUR, values))
        assert function.evaluate(tree, levels) == int((values[0] and values[1]) or (values[2] and values[3]))


@pytest.mark.parametrize("text, expected", [
    ("A + B C", lambda a, b, c: a or (b and c)),
    ("!A B", lambda a, b, c: (not a) and b),
    ("A' B", lambda a, b, c: (not a) and b),
    ("A ^ B C", lambda a, b, c: (a ^ b) and c),
    ("A B ^ C", lambda a, b, c: a and (b ^ c)),
    ("A + 0", lambda a, b, c: a),
    ("A 1", lambda a, b, c: a),
])
def test_operator_precedence(text, expected):
    tree = function.parse(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert function.evaluate(tree, dict(A=a, B=b, C=c)) == int(bool(expected(a, b, c))), (a, b, c)


@pytest.mark.parametrize("text, message", [
    ("", "empty"), ("   ", "empty"), ("A +", "ends too early"), ("(A B", "ends too early"),
    ("A B)", r"unexpected '\)'"), ("A $ B", r"unexpected '\$'"), ("+ A", r"unexpected '\+'"),
    ("A (B + C) D)", r"unexpected '\)'"),
])
def test_garbled_expression_fails(text, message):
    with pytest.raises(FunctionError, match=message):
        function.parse(text)


@pytest.mark.parametrize("kind, text, inputs, message", [
    ("threshold", "A B + C", ["A", "B"], "C in 'A B \\+ C' is not an input"),
    ("threshold", "A", ["A", "B"], "input B does not appear"),
    ("threshold", "A X", ["A"], "reads the output X"),
    ("majority", "A B", ["A", "B"], "unknown kind 'majority'"),
    ("threshold", "!A + B", ["A", "B"], "true with every input low"),
    ("threshold", "A !B", ["A", "B"], "false with every input high"),
    ("threshold", "A B +", ["A", "B"], "ends too early"),
])
def test_bad_function_fails(kind, text, inputs, message):
    with pytest.raises(FunctionError, match=message):
        make_function("cell", kind, text, inputs, "X")


@pytest.mark.parametrize("text, message", [
    (None, "function table not found"),
    ("[th22_1\nthreshold = 'A B'\n", "functions.toml"),
    ("[th22_1]\nthreshold = 'A B'\nlogic = 'A B'\n", "exactly one of threshold, logic"),
    ("[th22_1]\nset = 'A B'\n", "exactly one of threshold, logic"),
    ("th22_1 = 'A B'\n", "th22_1 is not a table"),
    ("[th22_1]\nthreshold = 3\n", "th22_1: threshold is not a string"),
    ("[th33_1]\nthreshold = 'A B'\n", "th22_1 has no entry"),
])
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "functions.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FunctionError, match=message):
        function.cell_function("th22_1", ["A", "B"], "X", path)


def test_every_cell_has_a_function_on_its_own_pins():
    schematics = sorted(ROOT.glob("cells/*/*.cdl"))
    assert schematics
    table = function.load_table()
    assert sorted(table) == sorted(path.stem for path in schematics)
    for path in schematics:
        cell = sweep.read_cell(path)
        assert sweep.cell_arcs(cell), cell.name


def test_function_on_other_pins_than_the_netlist_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT th22_1 A C VGND X\n*.PININFO A:I C:I VGND:I X:O\n.ENDS th22_1\n")
    cell = sweep.read_cell(path)
    with pytest.raises(sweep.SweepError, match=r"B in 'A B' is not an input \(inputs: A C\)"):
        sweep.cell_arcs(cell)
    other = make_function("th22_1", "threshold", "A B", ["A", "B"], "X")
    with pytest.raises(sweep.SweepError, match="the function's pins A B -> X are not the netlist's A C -> X"):
        sweep.cell_arcs(cell, other)
