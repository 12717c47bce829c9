import functools
import subprocess
from pathlib import Path

import pytest

from cellgen import balance, spice, sweep
from cellgen.balance import BalanceError
from cellgen.function import arcs as function_arcs, cell_function

ROOT = Path(__file__).resolve().parent.parent
TT = "tt_025C_1v80"


def write_config(folder, cells, schematic="cells/*/{cell}.cdl"):
    path = folder / "ncl.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f'[library]\ncells = [{listed}]\nschematic = "{schematic}"\n')
    return path


# slowest rise and fall of each input at a corner, on the extracted netlists

@functools.cache
def extracted_netlists():
    cells, _ = balance.library()
    done = subprocess.run(["signoff", "extract", "signoff/ncl.toml", *cells], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tuple(ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells)


@functools.cache
def bench_edges(corner_name):
    corner = spice.load_corners()[corner_name]
    pairs = [pair for _, _, cell_pairs in balance.library_bench() for pair in cell_pairs]
    figures = balance.simulate(corner, extracted_netlists())
    return balance.slowest_edges(figures, pairs)


# one arc of th22_1 in a deck of its own, timed from the waveforms

def crossing(path, level, rising):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    times = []
    for column in (1, 3):
        for before, after in zip(rows, rows[1:]):
            low, high = (before[column], after[column]) if rising else (after[column], before[column])
            if low < level <= high:
                share = (level - before[column]) / (after[column] - before[column])
                times.append(before[0] + share * (after[0] - before[0]))
                break
    assert len(times) == 2, f"{path}: no 50 % crossing of the input and the output"
    return times[1] - times[0]


def direct_delays(corner, netlist, run_root):
    condition, vdd, edge = sweep.balance_condition(), corner.vdd, 0.3e-9
    rising = f"0 0 {edge:g} 0 {edge + condition.ramp:.7g} {vdd:g}"
    falling = f"0 {vdd:g} {edge:g} {vdd:g} {edge + condition.ramp:.7g} 0"
    deck = ["* th22_1 A, direct"] + spice.model_header(corner) + [
        f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd:g}",
        f"va a 0 pwl({rising})",
        f"vb b 0 dc {vdd:g}",
        "xdut a b 0 0 vdd vdd x th22_1",
        f"cload x 0 {condition.load:g}",
    ] + spice.nodeset_lines("x", 0) + [
        ".control",
        "tran 1p 2n 0 5p",
        "wrdata rise.txt v(a) v(x)",
    ] + spice.held_lines(vdd) + [
        f"alter @va[pwl] = [ {falling} ]",
        "alter @vb[dc] = 0",
        "tran 1p 2n 0 5p",
        "wrdata fall.txt v(a) v(x)",
        ".endc", ".end", "",
    ]
    run_dir = spice.new_run_dir("direct", run_root)
    output, status = spice.run_ngspice(spice.write_deck(run_dir, deck))
    spice.check_status(status, output, "direct th22_1 A")
    return crossing(run_dir / "rise.txt", vdd / 2, True), crossing(run_dir / "fall.txt", vdd / 2, False)


def test_bench_agrees_with_a_direct_deck_at_one_arc(tmp_path):
    corner = spice.load_corners()[TT]
    netlist = extracted_netlists()[balance.library()[0].index("th22_1")]
    rise, fall = direct_delays(corner, netlist, tmp_path)
    bench_rise, bench_fall = bench_edges(TT)["th22_1_a_ratio"]
    assert bench_rise == pytest.approx(rise, rel=0.01)
    assert bench_fall == pytest.approx(fall, rel=0.01)
    assert bench_rise / bench_fall == pytest.approx(rise / fall, rel=0.01)


def test_start_at_the_wrong_level_voids_the_run(tmp_path):
    corner = spice.load_corners()[TT]
    held = ".nodeset v(th22_1_a_rise_b1_x)=0"
    text = balance.DECK.read_text()
    assert held in text
    deck = tmp_path / "flipped.sp"
    deck.write_text(text.replace(held, ".nodeset v(th22_1_a_rise_b1_x)={vdd}"))
    with pytest.raises(BalanceError, match="no figure th22_1_a_rise_b1 "):
        balance.simulate(corner, extracted_netlists(), deck, tmp_path)


# generator

def test_committed_deck_is_the_generated_one():
    assert balance.DECK.read_text() == balance.deck_text()


def test_every_arc_has_its_own_instance_and_settled_start(tmp_path):
    cells = ["th22_1", "thxor0_1", "th24comp_1"]
    lines = balance.deck_lines(write_config(tmp_path, cells))
    instances = [line.split() for line in lines if line.startswith("x")]
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    for cell in cells:
        schematic = sweep.read_cell(next(ROOT.glob(f"cells/*/{cell}.cdl")))
        arcs = function_arcs(cell_function(cell, schematic.inputs, schematic.output))
        assert sum(words[-1] == cell for words in instances) == len(arcs)
        for arc in arcs:
            tag = balance.arc_tag(cell, arc)
            level = "0" if arc.edge == "rise" else "{vdd}"
            assert f".nodeset v({tag}_x)={level}" in nodesets
    worst = lines[-3]
    assert worst.startswith(".meas tran worst_ratio") and worst.count("_ratio, 1 /") == 10
    assert not any("uic" in line.split() for line in lines)


def test_cell_without_function_fails(tmp_path):
    table = tmp_path / "functions.toml"
    table.write_text('[thxor0_1]\nthreshold = "A B | C D"\n')
    with pytest.raises(BalanceError, match="th22_1 has no entry"):
        balance.deck_text(table=table)


@pytest.mark.parametrize("text, message", [
    ("[library]\n", "lists no cells"),
    ('[library]\ncells = ["th22_1"]\nschematic = "cells/*/th22_1.cdl"\n', "with {cell}"),
    ('[library]\ncells = ["nocell"]\nschematic = "cells/*/{cell}.cdl"\n', "0 schematics match"),
])
def test_bad_library_fails(tmp_path, text, message):
    config = tmp_path / "ncl.toml"
    config.write_text(text)
    with pytest.raises(BalanceError, match=message):
        balance.deck_text(config)


def test_missing_balance_conditions_fail(tmp_path):
    (tmp_path / "site.toml").write_text("[grid]\nmanufacturing = 0.005\n")
    with pytest.raises(BalanceError, match=r"no \[balance\]"):
        balance.deck_text(site=tmp_path / "site.toml")


# worst ratio, as ngspice works it out in the deck

PAIRS = [("p_ratio", ["rise_p"], ["fall_p"]), ("q_ratio", ["rise_q1", "rise_q2"], ["fall_q"])]


def picked(tmp_path, values, pairs=PAIRS):
    lines = ["* picking", ".tran 1n 10n"]
    for name, value in values.items():
        lines += [f"v{name} {name} 0 {value}", f".meas tran {name} find v({name}) at=5n"]
    lines += balance.figure_lines(pairs) + [".end", ""]
    names = [name for name, _, _ in pairs] + [balance.WORST]
    return balance.run_deck(lines, names, "picking", tmp_path)


@pytest.mark.parametrize("p, q1, q2, worst", [
    (1.2, 0.5, 0.7, 1 / 0.7), (1.2, 0.7, 0.5, 1 / 0.7),
    (1.3, 0.8, 0.6, 1.3), (1.3, 0.6, 0.8, 1.3),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_takes_the_slowest_edges_and_the_larger_imbalance(tmp_path, p, q1, q2, worst, order):
    values = {"rise_p": p, "fall_p": 1.0, "rise_q1": q1, "rise_q2": q2, "fall_q": 1.0}
    figures = picked(tmp_path, values, PAIRS[::order])
    assert figures["p_ratio"] == pytest.approx(p, rel=1e-5)
    assert figures["q_ratio"] == pytest.approx(max(q1, q2), rel=1e-5)
    assert figures[balance.WORST] == pytest.approx(worst, rel=1e-5)


def test_failed_measure_voids_the_run(tmp_path):
    lines = ["* failing", "vn n 0 1", ".tran 1n 10n",
             ".meas tran rise_p trig v(n) val=2 rise=1 targ v(n) val=0.5 rise=1",
             ".meas tran fall_p find v(n) at=5n"]
    lines += balance.figure_lines(PAIRS[:1]) + [".end", ""]
    with pytest.raises(BalanceError, match="p_ratio gave 'failed'"):
        balance.run_deck(lines, ["p_ratio", balance.WORST], "failing", tmp_path)


@pytest.mark.parametrize("output, message", [
    ("", "no figure worst_ratio"),
    ("worst_ratio = failed\n", "gave 'failed'"),
    ("worst_ratio = nan\n", "gave nan"),
    ("worst_ratio = -1.2\n", "gave -1.2"),
])
def test_bad_figures_fail(output, message):
    with pytest.raises(BalanceError, match=message):
        balance.read_figures(output, [balance.WORST], "here")
    assert balance.read_figures("worst_ratio   =  1.1e+00\n", [balance.WORST], "here") == {"worst_ratio": 1.1}


# the committed Liberty at the balance point, its fourth grid point on both axes

def liberty_edges(corner_name, cell, pin):
    text = (ROOT / "lib" / f"igneous_ncl__{corner_name}.lib").read_text()
    body = text[text.index(f'cell ("{cell}")'):]
    timing = next(group for group in body.split("timing () {")[1:] if f'related_pin : "{pin}"' in group)

    def entry(table):
        values = timing[timing.index(f'{table} ("'):].split("values(")[1].split(");")[0]
        rows = [row for row in values.replace("\\", "").split('"') if row.strip(", \n")]
        return float(rows[3].split(",")[3]) * 1e-9

    return entry("cell_rise"), entry("cell_fall")


@pytest.mark.parametrize("corner_name", [TT, "ss_100C_1v60"])
def test_bench_agrees_with_the_liberty_at_one_arc(corner_name):
    bench_rise, bench_fall = bench_edges(corner_name)["th22_1_a_ratio"]
    table_rise, table_fall = liberty_edges(corner_name, "th22_1", "A")
    assert bench_rise == pytest.approx(table_rise, rel=0.01)
    assert bench_fall == pytest.approx(table_fall, rel=0.01)
    assert bench_rise / bench_fall == pytest.approx(table_rise / table_fall, rel=0.01)
