import re
import subprocess
from pathlib import Path

import pytest

from cellgen import characterise, energy, liberty, spice
from cellgen.energy import EnergyError, Finding

ROOT = Path(__file__).resolve().parents[1]
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"


@pytest.fixture(scope="module")
def grid():
    return liberty.read_grid(spice.pdk_root())


@pytest.fixture(scope="module")
def netlist():
    path = ROOT / "build" / "extracted" / "th22_1.spice"
    if not path.is_file():
        subprocess.run(["signoff", "extract", "signoff/ncl.toml", "th22_1"], cwd=ROOT, check=True,
                       capture_output=True)
    return path


@pytest.fixture(scope="module")
def cell(netlist):
    return characterise.load_cell("th22_1", netlist)


# the committed Liberty against settled runs, at every grid point of both pins
# and both corners

@pytest.fixture(scope="module")
def bench_run(tmp_path_factory, netlist):
    findings = energy.bench(["th22_1"], spice.select_corners([TT, SS]), run_root=tmp_path_factory.mktemp("energy"),
                            jobs=2, netlists={"th22_1": netlist})
    lines, status = energy.report(findings)
    print("\n".join(lines))
    return findings, status


def test_rise_plus_fall_energy_within_the_factor_at_every_grid_point(bench_run):
    findings, status = bench_run
    assert len(findings) == 2 * 2 * 49
    assert status == 0, "\n".join(finding.text() for finding in findings if finding.spread > energy.FACTOR)


# energy of one arc from the ngspice results, by hand: a supply at 1.8 V that
# delivers 5 fC beyond the load's C V (rise) or 5 fC in all (fall) and no
# leakage draws 9 fJ

VDD = 1.8
LOAD = 1e-13


def fake_output(arcs, grid, extra=5e-15, skip=None, change=None, settled=None):
    lines = []
    for number, arc in enumerate(arcs):
        rail = VDD if arc.edge == "rise" else 0.0
        for state, level in (("before", VDD - rail), ("after", rail)):
            fields = dict(kind="settled", arc=number, state=state, current="0", level=f"{level:g}")
            if settled and settled[0] == (number, state):
                fields.update(settled[1])
            lines.append(" ".join([energy.MARK] + [f"{key}={value}" for key, value in fields.items()]))
        charge = -(LOAD * VDD + extra) if arc.edge == "rise" else -extra
        for row in range(len(grid.transitions)):
            for column in range(len(grid.loads)):
                fields = dict(kind="arc", arc=number, i=row, j=column, charge=f"{charge:g}", tailcharge="0",
                              cross="1.5e-09", final=f"{rail:g}", start="1e-09", tail="9e-09", stop="1e-08",
                              load=f"{LOAD:g}")
                if change and change[0] == (number, row, column):
                    fields.update(change[1])
                if skip != (number, row, column):
                    lines.append(" ".join([energy.MARK] + [f"{key}={value}" for key, value in fields.items()]))
    return "\n".join(lines) + "\n"


def test_energy_of_a_rise_and_a_fall_by_hand(cell, grid):
    arcs = cell[2]
    energies = energy.arc_energies(fake_output(arcs, grid), arcs, grid, VDD, "here")
    for number, arc in enumerate(arcs):
        assert energies[number, 3, 3] == pytest.approx(9.0, rel=1e-6), arc.name


def test_settled_state_at_the_wrong_level_fails(cell, grid):
    arcs = cell[2]
    output = fake_output(arcs, grid, settled=((0, "after"), {"level": "0.9"}))
    with pytest.raises(EnergyError, match="settled state after the edge: X settled at 0.9 V"):
        energy.arc_energies(output, arcs, grid, VDD, "here")


def test_missing_or_garbled_results_fail(cell, grid):
    arcs = cell[2]
    with pytest.raises(EnergyError, match=r"transition 0\.01 ns, load 0\.0005 pF: ngspice stopped \(Error: x\)"):
        energy.arc_energies(fake_output(arcs, grid, skip=(2, 0, 0)) + "Error: x\n", arcs, grid, VDD, "here")
    with pytest.raises(EnergyError, match="measure 'cross' failed"):
        energy.arc_energies(fake_output(arcs, grid, change=((0, 1, 1), {"cross": ""})), arcs, grid, VDD, "here")
    with pytest.raises(EnergyError, match="garbled"):
        energy.arc_energies(f"{energy.MARK} kind=arc arc=0 i=0 j\n", arcs, grid, VDD, "here")
    with pytest.raises(EnergyError, match="garbled"):
        energy.arc_energies(f"{energy.MARK} kind=tide arc=0\n", arcs, grid, VDD, "here")
    with pytest.raises(EnergyError, match="ngspice stopped"):
        energy.arc_energies("", arcs, grid, VDD, "here")


# the factor and the worst point

def finding(pin, simulated, tables=10.0, cell="th22_1"):
    return Finding(cell, TT, pin, 0.01, 0.1593, simulated, tables)


@pytest.mark.parametrize("simulated, status", [(13.499, 0), (13.501, 1), (10 / 1.3499, 0), (10 / 1.3501, 1)])
def test_a_point_just_inside_or_past_the_factor_either_way(simulated, status):
    lines, code = energy.report([finding("A", 10.0), finding("B", simulated)])
    assert code == status
    assert lines[-1].startswith("energy PASS" if status == 0 else "energy FAIL: 1 of 2 points")


@pytest.mark.parametrize("first, second", [(12.0, 8.0), (8.0, 12.0)])
def test_the_worst_point_is_named_whichever_comes_first(first, second):
    # 12 over 10 is 1.2, 8 over 10 is 1.25 the other way
    lines, code = energy.report([finding("A", first), finding("A", second)])
    assert code == 0
    assert lines[0].endswith("ratio 0.800")
    assert lines[-1].endswith("worst 1.250 (th22_1 at tt_025C_1v80 pin A)")


@pytest.mark.parametrize("first, second", [(12.0, 8.0), (8.0, 12.0)])
def test_each_cell_keeps_its_own_worst_point(first, second):
    # the same pin name of two cells is two pins
    lines, code = energy.report([finding("A", first, cell="th22_1"), finding("A", second, cell="th22_2")])
    assert code == 0
    assert [line.split(" at ")[0] for line in lines[:-1]] == ["worst th22_1", "worst th22_2"]
    assert lines[-1].endswith("worst 1.250 (th22_%d at tt_025C_1v80 pin A)" % (1 if first < second else 2))


def test_no_points_fail():
    with pytest.raises(EnergyError, match="no grid point"):
        energy.report([])


def test_non_positive_energy_fails(cell, grid):
    arcs = cell[2]
    energies = {(number, row, column): 5.0 for number in range(len(arcs)) for row in range(7) for column in range(7)}
    tables = {"A": [[10.0] * 7 for _ in range(7)], "B": [[10.0] * 7 for _ in range(7)]}
    assert len(energy.pin_findings(energies, arcs, tables, grid, "th22_1", TT)) == 98
    tables["B"][2][3] = 0.0
    with pytest.raises(EnergyError, match="th22_1 at tt_025C_1v80: pin B at 0.0531329 ns, 0.00892501 pF: non-positive"):
        energy.pin_findings(energies, arcs, tables, grid, "th22_1", TT)


# the Liberty's tables

def test_tables_of_the_committed_liberty(grid):
    sums = energy.liberty_energy(ROOT / "lib" / f"igneous_ncl__{TT}.lib", "th22_1", "X", ["A", "B"], grid)
    assert sorted(sums) == ["A", "B"]
    assert all(len(rows) == 7 and all(len(row) == 7 and min(row) > 0 for row in rows) for rows in sums.values())


@pytest.mark.parametrize("edit, message", [
    (None, "Liberty not found"),
    (lambda text: text[:len(text) // 2], "unreadable Liberty"),
    (lambda text: text.replace('cell ("th22_1")', 'cell ("th22_2")'), "0 cells and 0 pins X"),
    (lambda text: text.replace('related_pin : "B";\n                rise_power', 'related_pin : "C";\n'
                               '                rise_power'), "0 internal_power groups related to B"),
    (lambda text: text.replace("fall_power (", "fall_energy (", 1), "A fall_power: 0 groups"),
    (lambda text: text.replace('index_2("0.0005000000,', 'index_2("0.0006000000,', 1), "not on the"),
    (lambda text: re.sub(r'values\("[0-9.]+, ', 'values("', text, count=1), "no readable"),
    (lambda text: re.sub(r'values\("[^"]*", \\\n\s*', 'values(', text, count=1), "not 7 by 7"),
])
def test_missing_or_garbled_liberty_fails(tmp_path, grid, edit, message):
    path = tmp_path / f"igneous_ncl__{SS}.lib"
    if edit:
        path.write_text(edit((ROOT / "lib" / path.name).read_text()))
    with pytest.raises(EnergyError, match=message):
        energy.liberty_energy(path, "th22_1", "X", ["A", "B"], grid)


def test_command_without_its_liberty_exits_2(tmp_path, capsys):
    assert energy.main(["th22_1", "--corner", TT, "--lib-dir", str(tmp_path)]) == 2
    assert "Liberty not found" in capsys.readouterr().err
