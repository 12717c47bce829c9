import math
from pathlib import Path

import pytest

from cellgen import spice, sweep
from cellgen.function import Arc, make_function
from cellgen.sweep import SweepError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep"
TH22 = ROOT / "cells" / "th22" / "th22_1.cdl"
TH24COMP = ROOT / "cells" / "th24comp" / "th24comp_1.cdl"
THXOR0 = ROOT / "cells" / "thxor0" / "thxor0_1.cdl"

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"

RC_CELL = """\
.SUBCKT rc A VGND X
*.PININFO A:I VGND:I X:O
R1 A X 10k
.ENDS rc
"""

INVERTER_CELL = """\
.SUBCKT inv A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XN X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP X A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS inv
"""

BUFFER_CELL = """\
.SUBCKT buf A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
XN1 y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
RB B VGND 1k
.ENDS buf
"""

CHAIN_CELL = """\
.SUBCKT chain A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XN1 y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS chain
"""

BROKEN_CELL = """\
.SUBCKT broken A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XN X A VGND VNB no_such_model_nfet w=0.65 l=0.15
.ENDS broken
"""

# ports as Magic writes them, with no *.PININFO
EXTRACTED_CHAIN = """\
* chain, extracted
.subckt chain VGND VNB VPB VPWR A X
X0 y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X2 X y VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.65 l=0.15
X3 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
C0 X VGND 1e-16
.ends chain
"""

EXTRACTED_GATE = """\
.subckt gate X A VGND VNB VPB VPWR B
.ends gate
"""

INVERTER_ARCS = [Arc("A", "X", "rise", (("A", 1),)), Arc("A", "X", "fall", (("A", 0),))]
FOLLOWER_ARCS = [Arc("A", "X", "rise", (("A", 0),)), Arc("A", "X", "fall", (("A", 1),))]


@pytest.fixture(scope="module")
def corners():
    return spice.load_corners()


@pytest.fixture(scope="module")
def condition():
    return sweep.balance_condition()


def write_cell(folder, text, output=None):
    path = folder / "cell.cdl"
    path.write_text(text)
    return sweep.read_cell(path, output)


def ramp_rc_crossing(level, ramp, tau):
    def response(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)

    low, high = 0.0, ramp + 20 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < level else (low, middle)
    return low


def test_rc_delay_and_slew_match_hand_calculation(tmp_path, corners, condition):
    cell = write_cell(tmp_path, RC_CELL)
    results = sweep.simulate(cell, corners[TT], [{}], FOLLOWER_ARCS, condition, tmp_path)

    tau = 10e3 * condition.load
    ramp = condition.ramp
    delay = ramp_rc_crossing(0.5, ramp, tau) - ramp / 2
    slew = ramp_rc_crossing(0.8, ramp, tau) - ramp_rc_crossing(0.2, ramp, tau)
    for arc in FOLLOWER_ARCS:
        measured = results[0, arc.name]
        assert measured.delay == pytest.approx(delay, abs=0.5e-12)
        assert measured.slew == pytest.approx(slew, abs=0.5e-12)


def test_skewed_inverters_give_ratio_on_the_right_side(tmp_path, corners, condition):
    cell = write_cell(tmp_path, INVERTER_CELL)
    points = [{"XN": 1.3, "XP": 0.42}, {"XN": 0.42, "XP": 2.0}]
    results = sweep.simulate(cell, corners[TT], points, INVERTER_ARCS, condition, tmp_path)

    slow, = sweep.arc_ratios(results, INVERTER_ARCS, 0)
    assert slow.rise > slow.fall and slow.ratio > 1.3
    fast, = sweep.arc_ratios(results, INVERTER_ARCS, 1)
    assert fast.rise < fast.fall and fast.ratio < 1 / 1.3
    slow_rise, fast_rise = slow.ratio, fast.ratio

    expected = max((slow_rise, fast_rise), key=sweep.imbalance)
    assert sweep.worst_ratio([slow_rise, fast_rise]) == expected
    assert sweep.worst_ratio([fast_rise, slow_rise]) == expected


@pytest.mark.parametrize("ratios, worst", [
    ([1.2, 0.7], 0.7), ([0.7, 1.2], 0.7),
    ([1.3, 0.8], 1.3), ([0.8, 1.3], 1.3),
])
def test_worst_ratio_takes_the_larger_imbalance(ratios, worst):
    assert sweep.worst_ratio(ratios) == worst


def test_worst_ratio_of_nothing_fails():
    with pytest.raises(SweepError, match="no ratios"):
        sweep.worst_ratio([])


@pytest.mark.parametrize("corner, ratio, inside", [
    (TT, 1.25, True), (TT, 1.26, False), (TT, 0.80, True), (TT, 0.79, False),
    (SS, 1.50, True), (SS, 1.51, False), (SS, 0.67, True), (SS, 0.66, False),
])
def test_ratio_bands(corner, ratio, inside):
    assert sweep.in_band(ratio, sweep.ratio_bands()[corner]) is inside


def test_width_limits(tmp_path):
    cell = write_cell(tmp_path, INVERTER_CELL)
    sweep.check_width(cell, "XN", 0.42)
    with pytest.raises(SweepError, match="below"):
        sweep.check_width(cell, "XN", 0.41)
    with pytest.raises(SweepError, match="grid"):
        sweep.check_width(cell, "XN", 0.425)
    with pytest.raises(SweepError, match="no sized device"):
        sweep.check_width(cell, "XQ", 0.5)
    assert not sweep.is_folded("nfet", 0.65) and sweep.is_folded("nfet", 0.66)
    assert not sweep.is_folded("pfet", 1.00) and sweep.is_folded("pfet", 1.01)


def candidate(label, folded, ratios_tt, ratios_ss=(1.0, 1.0), width=1.0):
    return sweep.Candidate(label, folded, width, {TT: list(ratios_tt), SS: list(ratios_ss)})


def test_choose_prefers_ratio_near_one_in_both_orders():
    bands = sweep.ratio_bands()
    near = candidate("near", False, (1.02, 0.97))
    far = candidate("far", False, (1.10, 0.95))
    assert sweep.choose([near, far], bands).label == "near"
    assert sweep.choose([far, near], bands).label == "near"


def test_choose_prefers_unfolded_and_drops_points_out_of_band():
    bands = sweep.ratio_bands()
    folded = candidate("folded", True, (1.0, 1.0))
    unfolded = candidate("unfolded", False, (1.15, 0.9))
    outside = candidate("outside", False, (1.0, 1.0), (1.0, 1.51))
    assert sweep.choose([folded, unfolded, outside], bands).label == "unfolded"
    assert sweep.choose([outside, unfolded, folded], bands).label == "unfolded"
    assert sweep.choose([outside], bands) is None


def test_choose_takes_the_narrower_of_equal_points_in_both_orders():
    bands = sweep.ratio_bands()
    narrow = candidate("narrow", False, (1.05, 0.95), width=2.8)
    wide = candidate("wide", False, (1.05, 0.95), width=3.0)
    assert sweep.choose([narrow, wide], bands).label == "narrow"
    assert sweep.choose([wide, narrow], bands).label == "narrow"


@pytest.mark.parametrize("text, message", [
    ("XSETA", "NAME=WIDTH"), ("XSETA=wide", "not a number"),
])
def test_bad_set_option_fails(text, message):
    with pytest.raises(SweepError, match=message):
        sweep.parse_widths(text)


@pytest.mark.parametrize("text", ["XSETA", "XSETA=0.42:0.65", "XSETA=0.65:0.42:0.01", "XSETA=a,b"])
def test_bad_grid_option_fails(text):
    with pytest.raises(SweepError, match="--grid"):
        sweep.parse_grid(text)


def test_grid_points_tie_names_and_keep_fixed_widths():
    grids = [sweep.parse_grid("XSETA+XSETB=0.42:0.44:0.01"), sweep.parse_grid("XRSTA=0.9,1.0")]
    points = sweep.grid_points({"XRSTB": 1.0}, grids)
    assert len(points) == 6
    assert points[0] == {"XRSTB": 1.0, "XSETA": 0.42, "XSETB": 0.42, "XRSTA": 0.9}
    assert points[-1] == {"XRSTB": 1.0, "XSETA": 0.44, "XSETB": 0.44, "XRSTA": 1.0}


def test_missing_limits_fail(tmp_path):
    (tmp_path / "empty.toml").write_text("kind = 'cells'\n")
    with pytest.raises(SweepError, match=r"no \[balance\]"):
        sweep.balance_condition(tmp_path / "empty.toml")
    with pytest.raises(SweepError, match="balance_target"):
        sweep.ratio_bands(tmp_path / "empty.toml")


def test_hold_check_limits():
    rise, fall = FOLLOWER_ARCS
    sweep.check_hold(rise, 0.49 * 1.8, 1.8, "here")
    with pytest.raises(SweepError, match="X left its held level 0 V"):
        sweep.check_hold(rise, 0.51 * 1.8, 1.8, "here")
    sweep.check_hold(fall, 0.51 * 1.8, 1.8, "here")
    with pytest.raises(SweepError, match="X left its held level 1.8 V"):
        sweep.check_hold(fall, 0.49 * 1.8, 1.8, "here")


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(SweepError, match="netlist not found"):
        sweep.read_cell(tmp_path / "absent.cdl")
    assert sweep.main([str(tmp_path / "absent.cdl")]) == 2
    assert "netlist not found" in capsys.readouterr().err


@pytest.mark.parametrize("output, message", [
    ("@sweep point=0 arc=0 delay=1e-10 slew=5e-11 hold=0 left=nonsense\n", "unreadable 'left'"),
    ("@sweep point=0 arc\n", "garbled"),
    ("@sweep point=zero arc=0\n", "garbled"),
    ("Circuit: rc\n", r"arc A->X rise: ngspice stopped"),
    ("@sweep point=0 arc=0 delay= slew=5e-11 hold=0 left=0\n", "measure 'delay' failed"),
    ("@sweep point=0 arc=0 delay=1e-10 slew=5e-11 hold=0 left=1e-9\n", "transient stopped 1e-09 s before"),
    ("@sweep point=0 arc=0 delay=1e-10 slew=5e-11 hold= left=0\n", "measure 'hold' failed"),
    ("@sweep point=0 arc=0 delay=1e-10 slew=5e-11 hold=0\n", "measure 'left' failed"),
])
def test_garbled_output_fails(tmp_path, corners, condition, output, message):
    cell = write_cell(tmp_path, RC_CELL)
    with pytest.raises(SweepError, match=message):
        sweep.parse_results(output, cell, corners[TT], FOLLOWER_ARCS, [{}], condition)


def test_transient_may_end_one_print_step_short(tmp_path, corners, condition):
    cell = write_cell(tmp_path, RC_CELL)
    line = "@sweep point=0 arc={} delay=1e-10 slew=5e-11 hold={} left={}\n"
    ended = line.format(0, 0, "1e-12") + line.format(1, 1.8, "-1e-21")
    results = sweep.parse_results(ended, cell, corners[TT], FOLLOWER_ARCS, [{}], condition)
    assert len(results) == 2
    short = line.format(0, 0, "0") + line.format(1, 1.8, "1.1e-12")
    with pytest.raises(SweepError, match=r"arc A->X fall: transient stopped 1.1e-12 s before"):
        sweep.parse_results(short, cell, corners[TT], FOLLOWER_ARCS, [{}], condition)


# six digits of a 1 us run are 10 ps apart
def test_a_long_hold_runs_to_its_end(tmp_path, corners, condition):
    cell = write_cell(tmp_path, RC_CELL)
    results = sweep.simulate(cell, corners[TT], [{}], FOLLOWER_ARCS, condition, tmp_path,
                             stimulus=sweep.hold_stimulus(1.0003e-6))
    assert len(results) == 2


def test_ngspice_error_names_the_arc(tmp_path, corners, condition):
    cell = write_cell(tmp_path, BROKEN_CELL)
    with pytest.raises(SweepError, match=r"arc A->X rise: ngspice stopped .*no_such_model"):
        sweep.simulate(cell, corners[TT], [{}], INVERTER_ARCS, condition, tmp_path)


# the buffer's X follows A, so the DC point of A=1 B=0 has X high whatever the
# nodeset asks, and after the hold X rises with A
@pytest.mark.parametrize("stimulus", [sweep.Stimulus(), sweep.hold_stimulus(0.7e-9)], ids=["dc", "hold"])
def test_output_off_its_held_level_names_the_arc(tmp_path, corners, condition, stimulus):
    cell = write_cell(tmp_path, BUFFER_CELL)
    arcs = sweep.cell_arcs(cell, make_function("buf", "threshold", "A B", cell.inputs, cell.output))
    with pytest.raises(SweepError, match=r"arc B->X rise \(A=1\): X left its held level 0 V before the edge"):
        sweep.simulate(cell, corners[TT], [{}], arcs, condition, tmp_path, stimulus=stimulus)


def test_internal_node_delay_lies_between_input_and_output(tmp_path, corners, condition):
    cell = write_cell(tmp_path, CHAIN_CELL)
    results = sweep.simulate(cell, corners[TT], [{}], FOLLOWER_ARCS, condition, tmp_path, node="y")
    for arc in FOLLOWER_ARCS:
        measured = results[0, arc.name]
        assert 0 < measured.node < measured.delay


def test_missing_internal_node_names_the_arc(tmp_path, corners, condition):
    cell = write_cell(tmp_path, CHAIN_CELL)
    with pytest.raises(SweepError, match=r"arc A->X rise: measure 'node' failed"):
        sweep.simulate(cell, corners[TT], [{}], FOLLOWER_ARCS, condition, tmp_path, node="absent")


def test_arc_without_a_level_for_every_input_fails(tmp_path, corners, condition):
    cell = write_cell(tmp_path, BUFFER_CELL)
    with pytest.raises(SweepError, match="no starting level for B"):
        sweep.simulate(cell, corners[TT], [{}], FOLLOWER_ARCS, condition, tmp_path)


def test_switch_figures_scale_with_width(tmp_path, corners, condition):
    narrow = sweep.switch_figures(corners[TT], condition, tmp_path, width=1.0)
    wide = sweep.switch_figures(corners[TT], condition, tmp_path, width=2.0)
    for kind in ("nfet", "pfet"):
        assert wide[kind]["resistance"] == pytest.approx(narrow[kind]["resistance"], rel=0.1)
        assert wide[kind]["gate"] == pytest.approx(narrow[kind]["gate"], rel=0.1)
    assert narrow["pfet"]["resistance"] > 1.5 * narrow["nfet"]["resistance"]


def test_output_option_takes_the_other_signal_ports_as_inputs(tmp_path):
    cell = write_cell(tmp_path, EXTRACTED_GATE, output="X")
    assert cell.output == "X" and cell.inputs == ["A", "B"]
    cell = write_cell(tmp_path, RC_CELL, output="X")
    assert cell.output == "X" and cell.inputs == ["A"]


def test_extracted_netlist_runs_with_output_option(tmp_path, monkeypatch, capsys):
    path = tmp_path / "chain.spice"
    path.write_text(EXTRACTED_CHAIN)
    original = sweep.new_run_dir
    monkeypatch.setattr(sweep, "new_run_dir", lambda label, run_root=None: original(label, tmp_path))
    assert sweep.main([str(path), "--output", "X", "--logic", "A", "--corner", TT]) == 0
    printed = capsys.readouterr().out
    assert "A->X" in printed and "1 point(s), 1 corner(s), DC start" in printed
    assert sweep.main([str(path), "--output", "X", "--logic", "A", "--corner", TT, "--hold-ns", "0.7"]) == 0
    assert "1 point(s), 1 corner(s), 0.7 ns hold" in capsys.readouterr().out


@pytest.mark.parametrize("text, output, message", [
    (EXTRACTED_CHAIN, None, r"no \*\.PININFO line in \.subckt chain; give the output pin with --output"),
    (EXTRACTED_CHAIN, "Y", r"--output Y is not a signal port of \.subckt chain \(ports: A X\)"),
    (EXTRACTED_CHAIN, "y", r"--output y is not a signal port"),
    (EXTRACTED_CHAIN, "VPWR", r"--output VPWR is not a signal port"),
    (RC_CELL, "A", r"--output A disagrees with \*\.PININFO, which marks \['X'\]"),
    (RC_CELL.replace("X:O", "X:I"), None, r"found \[\] \(or give it with --output\)"),
    (".subckt lone X VGND\n.ends lone\n", "X", "has no input pins"),
], ids=["no pininfo", "not a port", "inner node", "supply", "disagrees", "no output", "no inputs"])
def test_netlist_without_a_known_output_fails(tmp_path, text, output, message):
    with pytest.raises(SweepError, match=message):
        write_cell(tmp_path, text, output=output)


def test_command_line_names_the_output_option(tmp_path, capsys):
    path = tmp_path / "chain.spice"
    path.write_text(EXTRACTED_CHAIN)
    assert sweep.main([str(path), "--corner", TT]) == 2
    assert "give the output pin with --output" in capsys.readouterr().err
    assert sweep.main([str(path), "--output", "Z", "--corner", TT]) == 2
    assert "--output Z is not a signal port" in capsys.readouterr().err


def test_switch_figures_measure_the_hvt_pfet_by_default(tmp_path, corners, condition):
    assert sweep.PFET_MODEL == "sky130_fd_pr__pfet_01v8_hvt"
    hvt = sweep.switch_figures(corners[TT], condition, tmp_path)
    standard = sweep.switch_figures(corners[TT], condition, tmp_path, pfet_model="sky130_fd_pr__pfet_01v8")
    assert hvt["pfet"]["resistance"] > 1.2 * standard["pfet"]["resistance"]
    assert hvt["nfet"]["resistance"] == pytest.approx(standard["nfet"]["resistance"], rel=1e-6)


def test_switch_figures_of_an_unknown_model_fail(tmp_path, corners, condition):
    with pytest.raises(SweepError, match="switch figures of .*no_such_pfet at tt_025C_1v80: ngspice stopped"):
        sweep.switch_figures(corners[TT], condition, tmp_path, pfet_model="no_such_pfet")


def test_ab_cd_gate_runs_on_arcs_from_its_function(tmp_path, corners, condition):
    cell = sweep.read_cell(CASES / "ab_cd_gate.cdl")
    raised = Arc("A", "X", "rise", tuple((pin, 0) for pin in cell.inputs), ("B", "C", "D"))
    for stimulus in (sweep.Stimulus(), sweep.hold_stimulus(0.7e-9)):
        with pytest.raises(SweepError, match=r"arc A->X rise \(B=1 C=1 D=1\): X left its held level 0 V"):
            sweep.simulate(cell, corners[TT], [{}], [raised], condition, tmp_path, stimulus=stimulus)

    arcs = sweep.cell_arcs(cell, make_function(cell.name, "threshold", "A B + C D", cell.inputs, cell.output))
    results = sweep.simulate(cell, corners[TT], [{}], arcs, condition, tmp_path)
    assert len(results) == 16
    ratios = sweep.arc_ratios(results, arcs)
    assert [ratio.label for ratio in ratios] == ["A->X", "B->X", "C->X", "D->X"]
    for ratio in ratios:
        rises = [results[0, arc.name].delay for arc in arcs
                 if arc.pin == ratio.label[0] and arc.edge == "rise"]
        assert len(rises) == 3 and ratio.rise == max(rises)


def fake_results(delays):
    return {(0, name): sweep.Measurement(delay, delay) for name, delay in delays.items()}


TWO_SIDE_ARCS = [
    Arc("A", "X", "rise", (("A", 0), ("B", 0), ("C", 0)), ("B",)),
    Arc("A", "X", "rise", (("A", 0), ("B", 0), ("C", 0)), ("B", "C")),
    Arc("A", "X", "fall", (("A", 1), ("B", 1), ("C", 0)), ("B",)),
]


@pytest.mark.parametrize("first, second", [(150e-12, 180e-12), (180e-12, 150e-12)])
def test_arc_ratio_takes_the_slowest_side_state_in_both_orders(first, second):
    rise_b, rise_bc, fall = (arc.name for arc in TWO_SIDE_ARCS)
    results = fake_results({rise_b: first, rise_bc: second, fall: 120e-12})
    ratio, = sweep.arc_ratios(results, TWO_SIDE_ARCS)
    assert ratio.rise == 180e-12 and ratio.fall == 120e-12
    assert ratio.rise_arc == (rise_bc if second > first else rise_b)
    assert ratio.ratio == pytest.approx(1.5)
    reversed_ratio, = sweep.arc_ratios(results, TWO_SIDE_ARCS[::-1])
    assert reversed_ratio == ratio


def test_one_sided_arc_fails():
    with pytest.raises(SweepError, match="arc A->X is one-sided: it has no fall"):
        sweep.ratio_groups(TWO_SIDE_ARCS[:2])
    with pytest.raises(SweepError, match="arc A->X is one-sided: it has no rise"):
        sweep.ratio_groups(TWO_SIDE_ARCS[2:])


def test_negative_arcs_are_judged_apart():
    arcs = sweep.cell_arcs(sweep.Cell("xor", None, [], ["A", "B"], "X", [], {}),
                           make_function("xor", "logic", "A ^ B", ["A", "B"], "X"))
    assert [label for label, _, _ in sweep.ratio_groups(arcs)] == ["A->X", "A->X negative", "B->X", "B->X negative"]


def test_cell_without_a_function_fails(tmp_path, capsys):
    cell = write_cell(tmp_path, BUFFER_CELL)
    with pytest.raises(SweepError, match="buf has no entry in .*functions.toml"):
        sweep.cell_arcs(cell)
    path = tmp_path / "chain.spice"
    path.write_text(EXTRACTED_CHAIN)
    assert sweep.main([str(path), "--output", "X", "--corner", TT]) == 2
    assert "chain has no entry" in capsys.readouterr().err
    assert sweep.main([str(path), "--output", "X", "--threshold", "A B", "--corner", TT]) == 2
    assert "B in 'A B' is not an input" in capsys.readouterr().err


def test_empty_function_option_fails(tmp_path, capsys):
    path = tmp_path / "chain.spice"
    path.write_text(EXTRACTED_CHAIN)
    assert sweep.main([str(path), "--output", "X", "--logic", "", "--corner", TT]) == 2
    assert "empty expression" in capsys.readouterr().err


# settled start

def test_settled_start_holds_every_input_at_its_edge_level():
    fall, = [arc for arc in sweep.cell_arcs(sweep.read_cell(TH24COMP)) if arc.pin == "A" and arc.edge == "fall"]
    assert dict(fall.start) == {"A": 1, "B": 0, "C": 0, "D": 1}
    assert sweep.initial_levels(fall) == {"A": 1, "B": 0, "C": 0, "D": 0}

    vdd, ramp, tstop = 1.8, 0.2e-9, 3e-9
    settled = {pin: sweep._pwl(fall, pin, vdd, sweep.Stimulus(), tstop, ramp) for pin in "ABCD"}
    assert settled["A"] == ["0", "1.8", "8e-10", "1.8", "1e-09", "0", "3e-09", "0"]
    assert settled["B"] == settled["C"] == settled["D"] == ["0", "0", "8e-10", "0", "1e-09", "0", "3e-09", "0"]
    held = {pin: sweep._pwl(fall, pin, vdd, sweep.hold_stimulus(0.7e-9), tstop, ramp) for pin in "AD"}
    assert held["A"] == settled["A"]
    assert held["D"] == ["0", "1.8", "1e-10", "1.8", "3e-10", "0", "3e-09", "0"]


def test_every_transient_runs_at_its_arc_held_level(tmp_path, corners, condition):
    cell = write_cell(tmp_path, INVERTER_CELL)
    arcs = [FOLLOWER_ARCS[1], FOLLOWER_ARCS[0], FOLLOWER_ARCS[1]]
    points = [{"XP": 1.0}, {"XP": 0.9}, {"XP": 0.8}]
    deck = sweep.write_deck(cell, corners[TT], arcs, points, condition, tmp_path).read_text().splitlines()
    assert ".nodeset v(x)={held_level}" in deck
    level = float(next(line for line in deck if line.startswith(".param held_level=")).partition("=")[2])
    runs = 0
    for line in deck:
        if line.startswith("alterparam held_level="):
            level = float(line.partition("=")[2])
        elif line.startswith("echo @sweep"):
            arc = arcs[int(line.split("arc=")[1].split()[0])]
            assert level == (0 if arc.edge == "rise" else 1.8)
            runs += 1
    assert runs == 9 and deck.count("reset") == 2 * len(points) - 1


def test_hold_shorter_than_the_ramp_fails(tmp_path, corners, condition, capsys):
    cell = write_cell(tmp_path, RC_CELL)
    for hold in (0.2e-9, float("nan")):
        with pytest.raises(SweepError, match="shorter than the 0.204 ns input ramp"):
            sweep.simulate(cell, corners[TT], [{}], FOLLOWER_ARCS, condition, tmp_path,
                           stimulus=sweep.hold_stimulus(hold))
    assert sweep.main([str(TH22), "--corner", TT, "--hold-ns", "0.1"]) == 2
    assert "shorter than" in capsys.readouterr().err


# with A high and B low th22_1 holds either level, and without a nodeset its DC
# point has X high, so the rise through B shows that the nodeset took
def test_nodeset_picks_the_held_level_in_both_directions(tmp_path, corners, condition):
    cell = sweep.read_cell(TH22)
    rise = Arc("B", "X", "rise", (("A", 1), ("B", 0)))
    fall = Arc("A", "X", "fall", (("A", 1), ("B", 0)))
    assert sweep.initial_levels(rise) == sweep.initial_levels(fall) == {"A": 1, "B": 0}
    for corner in (corners[TT], corners[SS]):
        results = sweep.simulate(cell, corner, [{}], [rise, fall], condition, tmp_path)
        assert results[0, rise.name].hold < 0.01
        assert results[0, fall.name].hold > corner.vdd - 0.01


def test_settled_fall_of_th24comp_through_a_is_slower_than_after_a_short_hold(tmp_path, corners, condition):
    cell = sweep.read_cell(TH24COMP)
    fall = [arc for arc in sweep.cell_arcs(cell) if arc.pin == "A" and arc.edge == "fall"]
    assert len(fall) == 1
    settled = sweep.simulate(cell, corners[TT], [{}], fall, condition, tmp_path)[0, fall[0].name].delay
    held = sweep.simulate(cell, corners[TT], [{}], fall, condition, tmp_path,
                          stimulus=sweep.hold_stimulus(0.7e-9))[0, fall[0].name].delay
    assert settled > 1.03 * held


@pytest.mark.parametrize("path", [TH24COMP, THXOR0], ids=["th24comp_1", "thxor0_1"])
def test_doubled_settle_moves_no_settled_delay(tmp_path, corners, condition, path):
    cell = sweep.read_cell(path)
    arcs = sweep.cell_arcs(cell)
    single = sweep.simulate(cell, corners[TT], [{}], arcs, condition, tmp_path)
    double = sweep.simulate(cell, corners[TT], [{}], arcs, condition, tmp_path,
                            stimulus=sweep.Stimulus(2 * sweep.EDGE_START, 2 * sweep.SETTLE))
    assert len(single) == len(arcs) == 16
    for arc in arcs:
        assert double[0, arc.name].delay == pytest.approx(single[0, arc.name].delay, abs=0.5e-12)
