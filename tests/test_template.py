import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from cellgen import order

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "cellgen" / "magic" / "stdcell.tcl"
CASES = ROOT / "tests" / "cases" / "template"
FREEDOMS = CASES / "freedoms.tcl"
FREEDOMS_ORDER = CASES / "freedoms.order"

# gate x of each slot of the cell, for mapping extracted devices back to slots
GATE_X = (0.475, 0.975, 1.475, 1.995, 2.495, 2.995, 3.515, 4.455)


def magicrc():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; Magic reads the sky130A technology from it"
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert path.is_file(), f"no Magic set-up at {path}"
    return path


def magic(folder, script):
    (folder / "run.tcl").write_text(script)
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "run.tcl"],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    assert proc.returncode == 0, proc.stderr
    return proc.stdout + proc.stderr


# the test cell, with each (old, new) line replaced, drawn in folder; returns
# what Magic printed, with "refused: ..." when the template stopped it
def draw(folder, changes=(), order=None, drc=True):
    text = FREEDOMS.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (folder / "freedoms.tcl").write_text(text)
    order_file = FREEDOMS_ORDER
    if order is not None:
        order_file = folder / "variant.order"
        order_file.write_text(order)
    lines = [
        f"set root {{{ROOT}}}",
        f"set order_file {{{order_file}}}",
        f"set build {{{folder / 'build'}}}",
    ]
    if drc:
        lines.append("set drc_only 1")
    lines += [
        "if {[catch {source freedoms.tcl} message]} {",
        '    puts "refused: $message"',
        "    quit -noprompt",
        "}",
    ]
    return magic(folder, "\n".join(lines) + "\n")


def drc_errors(output):
    assert "refused:" not in output, output
    counts = re.findall(r"^drc: (\d+) errors$", output, re.M)
    assert len(counts) == 1, output
    return int(counts[0]), [line for line in output.splitlines() if line.startswith("drc: ") and "errors" not in line]


def test_every_freedom_is_clean_in_magic_drc(tmp_path):
    count, lines = drc_errors(draw(tmp_path))
    assert count == 0, lines


# device lines of Magic's .ext: model, gate box, then substrate, gate and the
# two diffusion terminals, each a quoted node name
def extracted_devices(ext):
    devices = []
    scale = None
    for line in ext.read_text().splitlines():
        words = line.split()
        if words[:1] == ["scale"]:
            scale = int(words[3]) / 1e8
        if words[:2] != ["device", "msubckt"]:
            continue
        nodes = re.findall(r'"([^"]+)"', line)
        devices.append((words[2], int(words[3]), int(words[4]), nodes[1], nodes[2], nodes[3]))
    assert scale, f"{ext}: no scale line"
    return [(model, x * scale, y * scale, gate, a, b) for model, x, y, gate, a, b in devices]


def test_every_freedom_connects_as_its_order(tmp_path):
    output = draw(tmp_path, drc=False)
    assert "refused:" not in output, output
    mag = tmp_path / "build" / "mag"
    assert (mag / "freedoms.mag").is_file(), output
    magic(mag, "load freedoms\nextract do local\nextract all\nquit -noprompt\n")
    devices = extracted_devices(mag / "freedoms.ext")

    # each device found at its slot, gate nets and diffusion nets grouped as
    # the order groups them
    order = {}
    for line in FREEDOMS_ORDER.read_text().splitlines():
        if line and not line.startswith("#"):
            row, slot, _, gate, left, right, _ = line.split()
            order[row, int(slot)] = (gate, {left, right})
    found = {}
    for model, x, y, gate, a, b in devices:
        row = "n" if "nfet" in model else "p"
        slot = min(range(len(GATE_X)), key=lambda s: abs(GATE_X[s] - 0.075 - x))
        assert abs(GATE_X[slot] - 0.075 - x) < 1e-6, (model, x)
        assert (row, slot) not in found
        found[row, slot] = (gate, {a, b})
    assert sorted(found) == sorted(order)

    gate_of = {}
    for key in order:
        gate_of.setdefault(order[key][0], set()).add(found[key][0])
    assert all(len(nodes) == 1 for nodes in gate_of.values()), gate_of
    assert len({next(iter(nodes)) for nodes in gate_of.values()}) == len(gate_of), gate_of

    # diffusion: starting from the labelled rails, every net of the order
    # maps to one extracted node and no two nets share one
    mapping = {"VGND": "VGND", "VPWR": "VPWR"}
    changed = True
    while changed:
        changed = False
        for key in order:
            want, got = order[key][1], found[key][1]
            assert len(want) == len(got) == 2, (key, want, got)
            known = [net for net in want if net in mapping]
            if len(known) == 1:
                other_net = (want - {known[0]}).pop()
                other_node = (got - {mapping[known[0]]}).pop()
                assert mapping[known[0]] in got, (key, want, got, mapping)
                mapping[other_net] = other_node
                changed = True
            elif len(known) == 2:
                assert {mapping[net] for net in want} == got, (key, want, got, mapping)
    nets = {net for key in order for net in order[key][1]}
    assert set(mapping) == nets, nets - set(mapping)
    assert len(set(mapping.values())) == len(mapping), mapping


REFUSED = [
    # contact windows
    ("stdcell::gate_contact 5 2.995 0.93 h n", "stdcell::gate_contact 5 2.995 0.925 h n",
     "slot 5 at (2.995, 0.925) comes 0.185 um from n diffusion, under 0.19"),
    ("stdcell::gate_contact 6 3.515 1.745", "stdcell::gate_contact 6 3.515 1.75",
     "slot 6 at (3.515, 1.750) comes 0.230 um from p diffusion, under 0.235"),
    ("stdcell::gate_contact 2 1.475 1.29", "stdcell::gate_contact 2 1.475 1.285",
     "slot 2 at (1.475, 1.285) comes 0.185 um from n diffusion"),
    ("stdcell::gate_contact 0 0.475 1.05", "stdcell::gate_contact 0 0.475 1.30",
     "slot 0 at (0.475, 1.300) is above the psdm band and needs 0.575 um from each side edge"),
    ("stdcell::gate_contact 3 1.995 1.65 h p", "stdcell::gate_contact 3 1.995 1.65",
     "slot 3 at (1.995, 1.650) is a split column; name the row n or p"),
    ("stdcell::gate_contact 6 3.515 1.745", "stdcell::gate_contact 6 3.515 1.745 h p",
     "slot 6 at (3.515, 1.745) is not a split column, so it takes no row"),
    # a run passes only nodes, breaks, its own gates and lifted gates
    ("stdcell::lift n 2\n", "", "the R run of row n passes the L gate of slot 2, which is not lifted"),
    ("stdcell::run p 3 4", "stdcell::run p 2 4", "slots 2 and 4 of row p gate L and E"),
    # breaks
    ("{0.26 {} {} {} 2.245 {} 3.255 {3.725 4.245} 4.665}", "{0.26 {} {} {} 2.245 {} 3.255 {3.725 4.24} 4.665}",
     "the break at node 7 of row n leaves 0.265 um of diffusion gap, under 0.27"),
    ("{0.26 {} {} {} 2.245 {} 3.255 {3.725 4.245} 4.665}", "{0.26 {} {} {} 2.245 {} 3.255 3.985 4.665}",
     "node 7 of row n is a break in the order and needs {x_left x_right}"),
    ("{0.26 {} {} {} {} {} 3.255 {} 4.665}", "{0.26 {} {} {} {} {} 3.255 {3.725 4.245} 4.665}",
     "node 7 of row p is shared diffusion in the order, not a break"),
    ("stdcell::contacts n 7 0.36 0.53 left", "stdcell::contacts n 7 0.36 0.53",
     "node 7 of row n is a break: name its left or right side"),
    # doglegs join two split columns without nearing other poly
    ("stdcell::dogleg 4 5 1.40", "stdcell::dogleg 4 5 1.30", "comes 0.160 um from D poly, under the 0.21 um poly spacing"),
    ("stdcell::dogleg 4 5 1.40", "stdcell::dogleg 6 5 1.40", "the n gate of slot 6 is G and the p gate of slot 5 is D"),
]


@pytest.mark.parametrize("old, new, message", REFUSED, ids=[case[2][:40] for case in REFUSED])
def test_template_refuses_what_a_column_cannot_take(tmp_path, old, new, message):
    output = draw(tmp_path, [(old, new)])
    assert "refused:" in output and message in output, output


def test_the_refused_limits_pass_one_step_inside(tmp_path):
    # the cell as committed holds each contact at its limit: slot 5's n
    # contact at the lowest centre, slot 6's at the highest beside a 0.42 um
    # pfet and slot 2's at the lowest over a lifted nfet
    text = FREEDOMS.read_text()
    for line in ("gate_contact 5 2.995 0.93 h n", "gate_contact 6 3.515 1.745", "gate_contact 2 1.475 1.29"):
        assert line in text
    count, lines = drc_errors(draw(tmp_path))
    assert count == 0, lines


def split_order(nfet, pfet):
    rows = []
    for row, width in (("n", nfet), ("p", pfet)):
        model = "MN" if row == "n" else "MP"
        rows.append(f"{row} 0 {model}0 A VGND a 0.42")
        rows.append(f"{row} 1 {model}1 {'B' if row == 'n' else 'C'} a {'VGND' if row == 'n' else 'VPWR'} {width}")
    rows.sort(key=lambda line: line[0] == "p")
    return "\n".join(rows) + "\n"


def read_orders(folder, paths):
    script = [f"source {{{TEMPLATE}}}", "stdcell::begin probe 4"]
    for path in paths:
        script += [
            f"if {{[catch {{stdcell::read_order {{{path}}}}} message]}} {{",
            f'    puts "refused {path.name}: $message"',
            "} else {",
            f'    puts "read {path.name}: splits $::stdcell::splits"',
            "}",
        ]
    script.append("quit -noprompt")
    return magic(folder, "\n".join(script) + "\n")


@pytest.mark.parametrize(
    "nfet, pfet, fits",
    [("0.42", "0.755", True), ("0.42", "0.76", False), ("0.42", "1.0", False),
     ("0.65", "0.525", True), ("0.65", "0.53", False)],
)
def test_split_needs_room_for_two_contacts(tmp_path, nfet, pfet, fits):
    # the order model holds the same rule
    assert order.split_fits(Fraction(nfet), Fraction(pfet)) is fits
    path = tmp_path / "split.order"
    path.write_text(split_order(nfet, pfet))
    output = read_orders(tmp_path, [path])
    if fits:
        assert "read split.order: splits 1" in output, output
    else:
        assert "refused split.order" in output and "slot 1 gates B (n) and C (p)" in output, output


@pytest.mark.parametrize("width", ["0.42", "0.755"])
def test_the_order_model_splits_only_what_the_template_draws(tmp_path, width):
    # split.cdl leaves two columns misaligned while its XPC fits a split
    text = (ROOT / "tests" / "cases" / "order" / "split.cdl").read_text()
    text = re.sub(r"(?m)^(XPC .* w=)1\.0 ", rf"\g<1>{width} ", text)
    cdl = tmp_path / "split.cdl"
    cdl.write_text(text)
    path = tmp_path / "split.order"
    path.write_text(order.generate(cdl))
    assert "misaligned columns 2" in path.read_text()
    output = read_orders(tmp_path, [path])
    assert "read split.order: splits 1 2" in output, output


def test_every_committed_order_is_read_and_its_splits_drawn(tmp_path):
    orders = sorted((ROOT / "cells").glob("*/*.order")) + [FREEDOMS_ORDER]
    output = read_orders(tmp_path, orders)
    for path in orders:
        assert f"read {path.name}: splits" in output, output
    assert "read freedoms.order: splits 3 4 5" in output


def licon9(gds):
    return subprocess.run(
        [sys.executable, "-m", "cellgen.licon9", "--gds", str(gds), "freedoms"],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_raised_psdm_keeps_licon9_from_every_high_contact(tmp_path):
    output = draw(tmp_path, drc=False)
    assert "refused:" not in output, output
    proc = licon9(tmp_path / "build" / "gds" / "freedoms.gds")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "freedoms: 8 poly contacts, least distance to psdm 0.110 um at (1.475, 1.290)" in proc.stdout


def test_psdm_band_left_over_high_contacts_fails_licon9(tmp_path):
    # the band kept whole over the cell, as a template without the rise
    # would write it
    band = "proc stdcell::psdm_hints {} { return \"0 271 [stdcell::iu $::stdcell::width] 582\" }"
    output = draw(tmp_path, [("stdcell::supplies 1", f"stdcell::supplies 1\n{band}")], drc=False)
    assert "refused:" not in output, output
    proc = licon9(tmp_path / "build" / "gds" / "freedoms.gds")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "licon.9" in proc.stdout


def test_li1_rails_run_the_full_width(tmp_path):
    import klayout.db as db

    output = draw(tmp_path, drc=False)
    assert "refused:" not in output, output
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "freedoms.gds"))
    cell = layout.cell("freedoms")
    li1 = db.Region(cell.begin_shapes_rec(layout.layer(67, 20))).merged()
    for centre in (0, 2720):
        rail = db.Region(db.Box(0, centre - 85, 5060, centre + 85))
        assert (rail - li1).is_empty(), f"li1 rail at y {centre / 1000} is broken"
