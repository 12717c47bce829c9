import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cellgen import characterise, liberty, spice
from cellgen.characterise import CharacteriseError, Point, Session
from cellgen.function import make_function, arcs as function_arcs

ROOT = Path(__file__).resolve().parents[1]
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"

# gate oxide of the two device models (epsrox 3.9, toxe 4.148 and 4.23 nm), in fF/um2
EPSILON_OX = 3.9 * 8.854e-3
OXIDE_CAPACITANCE = {"nfet": EPSILON_OX / 4.148e-3, "pfet": EPSILON_OX / 4.23e-3}


@pytest.fixture(scope="module")
def corners():
    return spice.load_corners()


@pytest.fixture(scope="module")
def grid():
    return liberty.read_grid(spice.pdk_root())


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = ROOT / "build" / "extracted" / "th22_1.spice"
    if not path.is_file():
        subprocess.run(["signoff", "extract", "signoff/ncl.toml", "th22_1"], cwd=ROOT, check=True,
                       capture_output=True)
    return path


# the balance point and the next grid point on each axis; ngspice indexes no
# vector of length one
def balance_grid(grid):
    site = spice.read_toml(ROOT / "spec" / "unithd.toml")["balance"]
    transitions = (site["input_transition_ns"], grid.transitions[4])
    loads = (site["load_pf"], grid.loads[4])
    return liberty.Grid(transitions, loads, ", ".join(f"{value:.10f}" for value in transitions),
                        ", ".join(f"{value:.10f}" for value in loads))


def session(netlist, corner):
    cell, function, arcs, area = characterise.load_cell("th22_1", netlist)
    return Session(cell, function, arcs, corner, area)


# index grid

def test_grid_is_a22o_1s_and_holds_the_balance_point(grid):
    site = spice.read_toml(ROOT / "spec" / "unithd.toml")["balance"]
    assert len(grid.transitions) == 7 and len(grid.loads) == 7
    assert grid.transitions[3] == pytest.approx(site["input_transition_ns"], abs=1e-9)
    # the kit writes the load as 0.0089250100 pF
    assert grid.loads[3] == pytest.approx(site["load_pf"], abs=2e-8)
    assert grid.transitions[0] == 0.01 and grid.transitions[-1] == 1.5


def test_grid_of_a_missing_kit_or_cell_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="kit Liberty not found"):
        liberty.read_grid(tmp_path)
    with pytest.raises(liberty.LibertyError, match="nokit_a22o_1 not found"):
        liberty.read_grid(spice.pdk_root(), "nokit_a22o_1")


# one session at the balance point

@pytest.fixture(scope="module")
def step_runs(tmp_path_factory, netlist, corners, grid):
    point = balance_grid(grid)
    folder = tmp_path_factory.mktemp("step")
    return {step: characterise.run_session(session(netlist, corners[TT]), point, folder, max_step=step)
            for step in (10e-12, 1e-12)}


def step_differences(step_runs, tables):
    return [abs(getattr(coarse, table).at(0, 0) - getattr(fine, table).at(0, 0))
            for coarse, fine in zip(step_runs[10e-12].timings, step_runs[1e-12].timings) for table in tables]


def test_ten_picosecond_step_delays_agree_with_one_picosecond(step_runs):
    assert max(step_differences(step_runs, ("cell_rise", "cell_fall"))) < 0.5e-3


# listed miss: the fall slew through B at the balance point reads 70.68 ps at
# the 10 ps step and 70.14 ps at 1 ps, 0.54 ps apart
@pytest.mark.xfail(strict=True, reason="fall slews at small loads move 0.54 ps between a 10 ps and a 1 ps step")
def test_ten_picosecond_step_slews_agree_with_one_picosecond(step_runs):
    assert max(step_differences(step_runs, ("rise_transition", "fall_transition"))) < 0.5e-3


def test_pin_capacitance_against_gate_area_and_wiring(tmp_path, netlist, corners, grid):
    view = characterise.run_session(session(netlist, corners[TT]), balance_grid(grid), tmp_path)
    devices = characterise.read_cell(netlist, "X")
    gate = 0.0
    for line in devices.lines:
        words = line.split()
        if words and words[0].startswith("X") and words[2] == "A":
            size = dict(word.split("=") for word in words if "=" in word)
            kind = "pfet" if "pfet" in line else "nfet"
            gate += float(size["w"]) * float(size["l"]) * OXIDE_CAPACITANCE[kind]
    wiring = sum(float(line.split()[3]) * 1e15 for line in devices.lines
                 if line.startswith("Cw") and "A" in line.split()[1:3])
    hand = (gate + wiring) * 1e-3
    rise, fall = view.capacitance["A"]
    assert 0.75 < rise / hand < 1.25 and 0.75 < fall / hand < 1.25


# results

def fake_output(session, grid, skip=None, change=None, extra=5e-15, load=1e-13):
    # every arc draws 9 fJ at 1.8 V: 5 fC beyond the load's C V on a rise, 5 fC
    # in all on a fall, with no leakage
    vdd = session.corner.vdd
    lines = []
    for number, arc in enumerate(session.arcs):
        held = 0.0 if arc.edge == "rise" else vdd
        for state, level in (("before", held), ("after", vdd - held)):
            lines.append(f"@char kind=settled arc={number} state={state} current=0 level={level:g}")
        charge = -(load * vdd + extra) if arc.edge == "rise" else -extra
        for row in range(len(grid.transitions)):
            for column in range(len(grid.loads)):
                fields = dict(kind="arc", arc=number, i=row, j=column, delay=f"{(number + 1) * 1e-10:g}",
                              slew="5e-11", held=f"{held:g}", final=f"{vdd - held:g}", cross="1.5e-09",
                              charge=f"{charge:g}", tailcharge="0", start="1e-09", tail="9e-09", stop="1e-08",
                              load=f"{load:g}")
                if change and change[0] == (number, row, column):
                    fields.update(change[1])
                if skip != (number, row, column):
                    lines.append("@char " + " ".join(f"{key}={value}" for key, value in fields.items()))
    for number, _ in enumerate(session.cell.inputs):
        lines.append(f"@char kind=capacitance pin={number} rising=-6e-15 falling=6e-15 highest=1e-06"
                     " lowest=0 held=0")
    for number, (levels, held) in enumerate(characterise.leakage_states(session.function)):
        lines.append(f"@char kind=leakage state={number} current=-1e-12 level={held * vdd:g}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def fake_session(netlist, corners):
    return session(netlist, corners[TT])


def test_complete_fake_output_is_read(fake_session, grid):
    points, pins, states = characterise.parse_session(fake_output(fake_session, grid), fake_session, grid)
    assert len(points) == len(fake_session.arcs) * 49
    # the energy of a rise and of a fall by hand, 9 fJ each
    assert {round(point.energy * 1e15, 9) for point in points.values()} == {9.0}
    assert pins["A"] == pytest.approx((6e-15 / 1.8 * 1e12, 6e-15 / 1.8 * 1e12))
    assert all(value == pytest.approx(1.8e-3) for _, value in states)


@pytest.mark.parametrize("change, message", [
    ({"delay": ""}, "measure 'delay' failed"),
    ({"slew": "fast"}, "unreadable 'slew'"),
    ({"held": "1.8"}, r"sat at 1\.8 V before the edge"),
    ({"final": "0.5"}, r"ended at 0\.5 V"),
    ({"final": f"{1.8 * (1 - 1.01e-4):.10g}"}, r"ended at 1\.79982 V, not settled at 1\.8 V"),
    ({"cross": "1e-08"}, "crosses half the supply outside the run"),
    ({"tailcharge": f"{-0.0101 * 5e-15:.10g}"}, "not settled, the supply still delivers 0.0909 fJ"),
])
def test_bad_arc_result_names_cell_arc_and_point(fake_session, grid, change, message):
    output = fake_output(fake_session, grid, change=((0, 2, 5), change))
    arc = fake_session.arcs[0].name
    with pytest.raises(CharacteriseError, match=re.escape(f"th22_1 at {TT}, arc {arc}, transition 0.0531329 ns,"
                                                          f" load 0.0609586 pF") + ".*" + message):
        characterise.parse_session(output, fake_session, grid)


@pytest.mark.parametrize("change", [{"final": f"{1.8 * (1 - 0.99e-4):.10g}"},
                                    {"tailcharge": f"{-0.0099 * 5e-15:.10g}"}])
def test_run_just_inside_the_settled_limits_is_read(fake_session, grid, change):
    output = fake_output(fake_session, grid, change=((0, 2, 5), change))
    points, _, _ = characterise.parse_session(output, fake_session, grid)
    assert points[0, 2, 5].energy == pytest.approx(9e-15)


def test_leakage_before_and_after_the_crossing_by_hand(fake_session, grid):
    # 1 nA before X crosses (0.5 ns) and 2 nA after (8.5 ns): 17.5 aC, 0.0315 fJ
    output = fake_output(fake_session, grid).replace("state=before current=0", "state=before current=-1e-9")
    output = output.replace("state=after current=0", "state=after current=-2e-9")
    points, _, _ = characterise.parse_session(output, fake_session, grid)
    assert points[1, 0, 0].energy == pytest.approx(9e-15 - 1.8 * 17.5e-18, rel=1e-6)


def test_settled_state_missing_or_at_the_wrong_level_fails(fake_session, grid):
    output = fake_output(fake_session, grid)
    with pytest.raises(CharacteriseError, match="settled state after the edge: ngspice stopped"):
        characterise.parse_session(output.replace("@char kind=settled arc=2 state=after", "@x"), fake_session, grid)
    with pytest.raises(CharacteriseError, match="settled state before the edge: X settled at 0.9 V, not 1.8 V"):
        characterise.parse_session(output.replace("arc=1 state=before current=0 level=1.8",
                                                  "arc=1 state=before current=0 level=0.9"), fake_session, grid)


def test_run_that_stops_in_the_tail_fails(tmp_path, netlist, corners, grid, monkeypatch):
    # at ss X is still 0.5 % short of the supply 2 ns plus 30 kohm times
    # 0.1593 pF after the ramp
    monkeypatch.setattr(characterise, "SETTLE_RESISTANCE", 30e3)
    # the largest load first, so that the first point run is the slowest to settle
    small = liberty.Grid(grid.transitions[:2], grid.loads[:-3:-1], "", "")
    with pytest.raises(CharacteriseError, match=r"transition 0\.01 ns, load 0\.159312 pF: X ended at 1\.59\d+ V,"
                                                " not settled"):
        characterise.run_session(session(netlist, corners[SS]), small, tmp_path)


def test_missing_result_names_the_point_and_the_ngspice_error(fake_session, grid):
    output = fake_output(fake_session, grid, skip=(1, 6, 0)) + "Error: timestep too small\n"
    with pytest.raises(CharacteriseError, match=r"transition 1\.5 ns, load 0\.0005 pF: ngspice stopped"
                                                r" \(Error: timestep too small\)"):
        characterise.parse_session(output, fake_session, grid)


def test_garbled_output_fails(fake_session, grid):
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.parse_session("@char kind=arc arc=0 i=0 j\n", fake_session, grid)
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.parse_session("@char kind=tide arc=0\n", fake_session, grid)
    with pytest.raises(CharacteriseError, match="ngspice stopped"):
        characterise.parse_session("", fake_session, grid)


def test_output_moving_while_measuring_capacitance_fails(fake_session, grid):
    output = fake_output(fake_session, grid).replace("highest=1e-06", "highest=1.2", 1)
    with pytest.raises(CharacteriseError, match="capacitance of A: X moved"):
        characterise.parse_session(output, fake_session, grid)


def test_leakage_state_that_lost_its_held_level_fails(fake_session, grid):
    output = fake_output(fake_session, grid)
    states = characterise.leakage_states(fake_session.function)
    number = next(n for n, (levels, held) in enumerate(states) if held == 1 and not all(levels.values()))
    output = output.replace(f"state={number} current=-1e-12 level=1.8", f"state={number} current=-1e-12 level=0")
    with pytest.raises(CharacteriseError, match=r"leakage with .*&X: X settled at 0 V"):
        characterise.parse_session(output, fake_session, grid)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="extracted netlist not found"):
        characterise.load_cell("th22_1", tmp_path / "th22_1.spice")


def test_netlist_of_another_cell_or_port_order_fails(tmp_path, netlist):
    text = netlist.read_text()
    (tmp_path / "other.spice").write_text(text.replace("th22_1", "th22_2"))
    with pytest.raises(CharacteriseError, match="is not th22_1"):
        characterise.load_cell("th22_1", tmp_path / "other.spice")
    (tmp_path / "order.spice").write_text(text.replace(".subckt th22_1 A B", ".subckt th22_1 B A"))
    with pytest.raises(CharacteriseError, match="extracted ports"):
        characterise.load_cell("th22_1", tmp_path / "order.spice")


# tables

def rising_arcs():
    function = make_function("gate", "threshold", "A B | C D", ["A", "B", "C", "D"], "X")
    return function, function_arcs(function)


@pytest.mark.parametrize("first, second", [(2e-10, 3e-10), (3e-10, 2e-10)])
def test_each_table_point_takes_the_slowest_side_state_in_both_orders(first, second, grid):
    function, arcs = rising_arcs()
    rises = [n for n, arc in enumerate(arcs) if arc.pin == "A" and arc.edge == "rise"]
    assert len(rises) >= 2
    points = {}
    for number in range(len(arcs)):
        for row in range(7):
            for column in range(7):
                delay = 1e-10
                if number == rises[0]:
                    delay = first
                elif number == rises[1]:
                    delay = second
                points[number, row, column] = Point(delay, 5e-11, 1e-14)
    fake = Session(type("Cell", (), {"name": "gate"})(), function, tuple(arcs), None, 1.0)
    view = characterise.cell_view(fake, grid, points, {}, [])
    timing = next(timing for timing in view.timings if timing.related_pin == "A")
    assert timing.cell_rise.at(4, 2) == pytest.approx(0.3)
    assert timing.cell_fall.at(4, 2) == pytest.approx(0.1)


@pytest.mark.parametrize("expression, pin, levels, held", [
    ("A B", "A", {"B": 0}, 0),
    ("A | B", "A", {"B": 1}, 1),
    ("A B | C D", "C", {"A": 0, "B": 0, "D": 0}, 0),
])
def test_capacitance_state_leaves_x_where_it_is(expression, pin, levels, held):
    function = make_function("gate", "threshold", expression, sorted(set(re.findall(r"[A-D]", expression))), "X")
    assert characterise.capacitance_state(function, pin) == (levels, held)


def test_logic_cell_whose_every_state_passes_the_pin_fails():
    function = make_function("inverter", "logic", "!A", ["A"], "X")
    with pytest.raises(CharacteriseError, match="every state of the other inputs lets A move X"):
        characterise.capacitance_state(function, "A")


def test_area_comes_from_the_lef(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO th22_1\n  SIZE 3.680 BY 2.720 ;\nEND th22_1\n")
    assert characterise.lef_area(tmp_path / "cell.lef", "th22_1") == pytest.approx(10.0096)
    (tmp_path / "bare.lef").write_text("MACRO th22_1\nEND th22_1\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        characterise.lef_area(tmp_path / "bare.lef", "th22_1")


def test_statetable_sets_resets_and_holds():
    function = make_function("th22_1", "threshold", "A B", ["A", "B"], "X")
    assert liberty.statetable(function) == ["H H : - : H", "H L : - : N", "L H : - : N", "L L : - : L"]


def test_table_of_the_wrong_shape_fails(grid):
    with pytest.raises(liberty.LibertyError, match="not 7 by 7"):
        liberty._table("cell_rise", "del_1_7_7", grid, liberty.Table(((0.1,) * 7,) * 6), 4)


# committed files

def test_committed_liberty_is_marked_generated():
    for path in sorted((ROOT / "lib").glob("*.lib")):
        assert path.read_text().startswith("/* generated by python -m cellgen.characterise")
    assert sorted(path.name for path in (ROOT / "lib").glob("*.lib")) == [
        f"igneous_ncl__{SS}.lib", f"igneous_ncl__{TT}.lib"]


def test_leakage_points_alone_are_solved_at_the_low_gmin(tmp_path, fake_session, grid):
    # the settled states of the arcs are solved at the transients' own gmin
    lines = characterise.session_deck(fake_session, grid, tmp_path).read_text().splitlines()
    solved = [number for number, line in enumerate(lines) if line == "op"]
    kinds = [lines[number + 3].split()[2] for number in solved]
    assert kinds.count("kind=leakage") == len(characterise.leakage_states(fake_session.function))
    assert kinds.count("kind=settled") == 2 * len(fake_session.arcs)
    for number, kind in zip(solved, kinds):
        since = lines[max(n for n in range(number) if lines[n] == "reset"):number]
        assert (f"option gmin={characterise.LEAKAGE_GMIN:g}" in since) == (kind == "kind=leakage")
