import os
import shutil
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from cellgen import licon9
from cellgen.gds import read_gds
from tests.gds_cells import write_cell

ROOT = Path(__file__).resolve().parent.parent
PSDM = (94, 20)
CUT = db.Box(0, 0, 170, 170)


# a cell in nm: poly contacts with their cut's lower left corner at each of
# contacts, then any other shapes
def write_gds(path, shapes=(), contacts=((0, 0),), name="made", dbu=0.001):
    drawn = []
    for x, y in contacts:
        drawn.append((licon9.POLY, db.Box(x - 50, y - 80, x + 220, y + 250)))
        drawn.append((licon9.LICON, CUT.moved(x, y)))
    return write_cell(path, [*drawn, *shapes], name, dbu)


def check(path, name="made"):
    return licon9.check(read_gds(str(path)), str(path), name, PSDM)


def run(capsys, *groups):
    argv = []
    for path, *cells in groups:
        argv += ["--gds", str(path), *cells]
    code = licon9.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def test_psdm_layer_comes_from_the_site_spec():
    with open(ROOT / "spec" / "unithd.toml", "rb") as handle:
        spec = tomllib.load(handle)
    assert licon9.psdm_layer() == tuple(spec["edges"]["psdm"]["layer"]) == PSDM


@pytest.mark.parametrize("text", [None, "[edges]\nstrip = 0.005\n", "[edges]\npsdm = { layer = [94] }\n", "[edges"])
def test_site_spec_without_a_psdm_layer_fails(tmp_path, text):
    path = tmp_path / "unithd.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(licon9.CheckError, match="unithd.toml: "):
        licon9.psdm_layer(path)


# psdm past one side of the cut (0, 0)-(170, 170)
def beside(side, gap):
    return {
        "above": db.Box(-500, 170 + gap, 670, 900),
        "below": db.Box(-500, -700, 670, -gap),
        "right": db.Box(170 + gap, -500, 900, 670),
        "left": db.Box(-700, -500, -gap, 670),
    }[side]


@pytest.mark.parametrize("side", ["above", "below", "right", "left"])
@pytest.mark.parametrize("gap, near", [(110, False), (105, True)])
def test_psdm_beside_the_contact(tmp_path, side, gap, near):
    result = check(write_gds(tmp_path / "side.gds", [(PSDM, beside(side, gap))]))
    assert result.least.gap2 == gap * gap
    assert bool(result.findings) == near


# psdm off the cut's upper right corner (170, 170), 66 nm across and 88 nm up:
# 66^2 + 88^2 = 4356 + 7744 = 12100 = 110^2, so it passes although both gaps
# are under 110. At 71 and 84 the sum is 5041 + 7056 = 12097, and the 109.986 nm
# between the corners fails although it rounds to 0.110 um.
@pytest.mark.parametrize("dx, dy, near, printed", [(66, 88, False, "0.110"), (71, 84, True, "0.109")])
def test_psdm_off_the_corner(tmp_path, capsys, dx, dy, near, printed):
    gds = write_gds(tmp_path / "corner.gds", [(PSDM, db.Box(170 + dx, 170 + dy, 900, 900))])
    result = check(gds)
    assert result.least.gap2 == dx * dx + dy * dy
    assert bool(result.findings) == near
    code, out, _ = run(capsys, (gds, "made"))
    assert code == (1 if near else 0)
    assert out.splitlines()[0] == f"made: 1 poly contact, least distance to psdm {printed} um at (0.085, 0.085)"


# The slanted edge lies on 3x + 4y = 1740, which is (1740 - 3 * 170 - 4 * 170) / 5
# = 110 nm from the corner (170, 170), with its foot at (236, 258) inside the
# edge. Moved 1 nm to the left the line is 3x + 4y = 1737, at 109.4 nm.
@pytest.mark.parametrize("shift, near", [(0, False), (1, True)])
def test_slanted_psdm(tmp_path, shift, near):
    points = [db.Point(x - shift, y) for x, y in ((-400, 735), (980, -300), (980, 735))]
    result = check(write_gds(tmp_path / "slanted.gds", [(PSDM, db.Polygon(points))]))
    assert result.least.gap2 == Fraction((1740 - 3 * shift - 1190) ** 2, 25)
    assert bool(result.findings) == near


@pytest.mark.parametrize(
    "label, psdm",
    [
        ("under", db.Box(-500, -500, 900, 900)),
        ("partly under", db.Box(100, 100, 900, 900)),
        ("edge", db.Box(-500, 170, 670, 900)),
        ("corner", db.Box(170, 170, 900, 900)),
    ],
)
def test_psdm_over_or_touching_the_contact_fails(tmp_path, capsys, label, psdm):
    gds = write_gds(tmp_path / "touch.gds", [(PSDM, psdm)])
    result = check(gds)
    assert result.least.gap2 == 0 and len(result.findings) == 1, label
    code, out, err = run(capsys, (gds, "made"))
    assert code == 1 and err == ""
    assert out == (
        "made: 1 poly contact, least distance to psdm 0.000 um at (0.085, 0.085)\n"
        "made: licon.9 poly contact at (0.085, 0.085) is 0.000 um from psdm, less than 0.110 um\n"
    )


@pytest.mark.parametrize("first, second", [(130, 250), (250, 130), (105, 400), (400, 105)])
def test_nearest_of_two_psdm_shapes_counts(tmp_path, first, second):
    shapes = [(PSDM, beside("above", first)), (PSDM, beside("right", second))]
    result = check(write_gds(tmp_path / "two.gds", shapes))
    assert result.least.gap2 == min(first, second) ** 2
    assert bool(result.findings) == (min(first, second) < 110)


# contacts at x 0 and 2000 under one psdm band from y 1.0 um
@pytest.mark.parametrize("gaps", [(110, 105), (105, 110)])
def test_nearest_of_two_contacts_is_reported(tmp_path, capsys, gaps):
    contacts = [(2000 * k, 830 - gap) for k, gap in enumerate(gaps)]
    gds = write_gds(tmp_path / "pair.gds", [(PSDM, db.Box(-500, 1000, 3000, 2000))], contacts)
    x, y = contacts[gaps.index(105)]
    centre = f"({(x + 85) / 1000:.3f}, {(y + 85) / 1000:.3f})"
    code, out, _ = run(capsys, (gds, "made"))
    assert code == 1
    assert out == (
        f"made: 2 poly contacts, least distance to psdm 0.105 um at {centre}\n"
        f"made: licon.9 poly contact at {centre} is 0.105 um from psdm, less than 0.110 um\n"
    )


def test_every_near_contact_is_a_finding(tmp_path, capsys):
    contacts = [(0, 725), (1000, 0), (2000, 730), (3000, 720)]
    gds = write_gds(tmp_path / "four.gds", [(PSDM, db.Box(-500, 1000, 4000, 2000))], contacts)
    code, out, _ = run(capsys, (gds, "made"))
    assert code == 1
    assert out == (
        "made: 4 poly contacts, least distance to psdm 0.100 um at (2.085, 0.815)\n"
        "made: licon.9 poly contact at (0.085, 0.810) is 0.105 um from psdm, less than 0.110 um\n"
        "made: licon.9 poly contact at (2.085, 0.815) is 0.100 um from psdm, less than 0.110 um\n"
    )


def test_half_nm_centre_is_printed_in_full(tmp_path, capsys):
    shapes = [
        (licon9.POLY, db.Box(-50, -80, 221, 250)),
        (licon9.LICON, db.Box(0, 0, 171, 170)),
        (PSDM, db.Box(-500, 280, 670, 900)),
    ]
    gds = write_gds(tmp_path / "half.gds", shapes, contacts=())
    code, out, _ = run(capsys, (gds, "made"))
    assert code == 0
    assert out == "made: 1 poly contact, least distance to psdm 0.110 um at (0.0855, 0.085)\n"


@pytest.mark.parametrize("layer", [licon9.DIFF, licon9.TAP])
def test_contact_on_diffusion_under_psdm_is_not_a_poly_contact(tmp_path, capsys, layer):
    far = db.Box(-500, 400, 670, 900)
    shapes = [
        (PSDM, far),
        (PSDM, db.Box(2000, -500, 3000, 900)),
        (layer, db.Box(2200, 0, 2800, 500)),
        (licon9.LICON, db.Box(2300, 100, 2470, 270)),
        # a cut over poly that also touches diffusion, as on a gate
        (licon9.POLY, db.Box(2500, -100, 2650, 600)),
        (licon9.LICON, db.Box(2490, 300, 2660, 470)),
    ]
    gds = write_gds(tmp_path / "diff.gds", shapes)
    result = check(gds)
    assert len(result.contacts) == 1 and not result.findings
    code, out, _ = run(capsys, (gds, "made"))
    assert code == 0
    assert out == "made: 1 poly contact, least distance to psdm 0.230 um at (0.085, 0.085)\n"


def test_contact_in_a_placed_cell_is_checked_where_it_lands(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("made")
    child = layout.create_cell("gate")
    child.shapes(layout.layer(*licon9.POLY)).insert(db.Box(-50, -80, 220, 250))
    child.shapes(layout.layer(*licon9.LICON)).insert(CUT)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, db.Vector(1000, 500))))
    top.shapes(layout.layer(*PSDM)).insert(db.Box(0, 775, 2000, 1500))
    layout.write(str(tmp_path / "placed.gds"))
    result = check(tmp_path / "placed.gds")
    assert [str(contact.box) for contact in result.contacts] == ["(830,500;1000,670)"]
    assert result.least.gap2 == 105 * 105 and len(result.findings) == 1


@pytest.mark.parametrize(
    "kind, message",
    [
        ("missing", "cannot read the GDS: No such file or directory (cell made not checked)"),
        ("text", "not a GDS file"),
        ("empty", "not a GDS file"),
        ("cut short", "cannot read the GDS"),
        ("5 nm", "database unit is 0.005 um"),
    ],
)
def test_file_that_cannot_be_read_exits_2(tmp_path, capsys, kind, message):
    psdm = [(PSDM, beside("above", 200))]
    path = tmp_path / "bad.gds"
    if kind == "5 nm":
        write_gds(path, psdm, dbu=0.005)
    elif kind != "missing":
        whole = write_gds(tmp_path / "whole.gds", psdm).read_bytes()
        path.write_bytes({"text": b"made 0.085 0.085\n", "empty": b"", "cut short": whole[:100]}[kind])
    code, out, err = run(capsys, (path, "made"))
    assert code == 2 and out == ""
    assert err.startswith(f"cellgen.licon9: error: {path}: ") and message in err, err


@pytest.mark.parametrize(
    "kind, message",
    [
        ("other cell", "no cell made in the GDS"),
        ("nsdm only", "cell made has no psdm on 94/20"),
        ("cut on diff", "cell made has no poly contact"),
        ("cut off poly", "cell made has no poly contact"),
    ],
)
def test_cell_that_cannot_be_checked_exits_2(tmp_path, capsys, kind, message):
    psdm = (PSDM, beside("above", 200))
    path = tmp_path / "cell.gds"
    if kind == "other cell":
        write_gds(path, [psdm], name="nokit")
    elif kind == "nsdm only":
        write_gds(path, [((93, 44), psdm[1])])
    elif kind == "cut on diff":
        write_gds(path, [psdm, (licon9.DIFF, db.Box(-100, -100, 270, 270))])
    else:
        write_gds(path, [psdm, (licon9.LICON, CUT)], contacts=())
    code, out, err = run(capsys, (path, "made"))
    assert code == 2 and out == ""
    assert err.startswith(f"cellgen.licon9: error: {path}: ") and message in err, err


def test_a_broken_cell_outranks_a_finding_and_the_rest_are_checked(tmp_path, capsys):
    near = write_gds(tmp_path / "near.gds", [(PSDM, beside("above", 105))])
    clear = write_gds(tmp_path / "clear.gds", [(PSDM, beside("above", 110))], name="clear")
    code, out, err = run(capsys, (tmp_path / "lost.gds", "lost"), (near, "nokit", "made"), (clear, "clear"))
    assert code == 2
    assert out == (
        "made: 1 poly contact, least distance to psdm 0.105 um at (0.085, 0.085)\n"
        "made: licon.9 poly contact at (0.085, 0.085) is 0.105 um from psdm, less than 0.110 um\n"
        "clear: 1 poly contact, least distance to psdm 0.110 um at (0.085, 0.085)\n"
    )
    assert "lost.gds" in err and "no cell nokit" in err


def command(*argv):
    return subprocess.run(
        [sys.executable, "-m", "cellgen.licon9", *map(str, argv)], cwd=ROOT, capture_output=True, text=True
    )


def test_command_line_finding_exits_1(tmp_path):
    near = write_gds(tmp_path / "near.gds", [(PSDM, beside("left", 105))])
    clear = write_gds(tmp_path / "clear.gds", [(PSDM, beside("left", 110))])
    proc = command("--gds", near, "made")
    assert proc.returncode == 1 and proc.stderr == ""
    assert proc.stdout == (
        "made: 1 poly contact, least distance to psdm 0.105 um at (0.085, 0.085)\n"
        "made: licon.9 poly contact at (0.085, 0.085) is 0.105 um from psdm, less than 0.110 um\n"
    )
    proc = command("--gds", clear, "made")
    assert proc.returncode == 0 and proc.stderr == ""


@pytest.mark.parametrize("argv", [[], ["--gds", "th22_1.gds"]])
def test_command_line_without_a_cell_exits_2(argv):
    proc = command(*argv)
    assert proc.returncode == 2 and proc.stdout == "" and "usage:" in proc.stderr


# th22_1 as Magic writes it
@pytest.fixture(scope="module")
def th22_1(tmp_path_factory):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; Magic reads sky130A.magicrc from it"
    assert shutil.which("magic"), "magic is not on PATH; th22_1 cannot be built"
    rcfile = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    folder = tmp_path_factory.mktemp("th22_1")
    script = folder / "run.tcl"
    script.write_text(f"set build {{{folder / 'build'}}}\nsource {{{ROOT / 'cells' / 'th22' / 'th22_1.tcl'}}}\n")
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    gds = folder / "build" / "gds" / "th22_1.gds"
    assert proc.returncode == 0 and gds.is_file(), proc.stdout[-2000:] + proc.stderr[-2000:]
    return gds


def test_th22_1_least_distance_read_by_hand(th22_1):
    # The five highest gate contacts of th22_1 have their cuts centred at
    # y 1.16 um, so each cut (0.17 um) ends at 1.245 um. The psdm band of the
    # template starts at 1.355 um, 0.110 um above them. The sixth gate contact
    # (X, at y 0.93 um) is further off.
    with open(ROOT / "spec" / "unithd.toml", "rb") as handle:
        band = round(tomllib.load(handle)["edges"]["psdm"]["spans"][0][0] * 1000)
    assert band - (1160 + 85) == 110
    result = check(th22_1, "th22_1")
    assert len(result.contacts) == 6 and not result.findings
    top = [contact for contact in result.contacts if contact.box.top == 1245]
    assert [contact.box.center().x for contact in top] == [435, 945, 2095, 2575, 3055]
    assert all(contact.gap2 == 110 * 110 for contact in top)
    assert result.least.gap2 == 110 * 110

    proc = command("--gds", th22_1, "th22_1")
    assert proc.returncode == 0 and proc.stderr == ""
    assert proc.stdout == "th22_1: 6 poly contacts, least distance to psdm 0.110 um at (0.435, 1.160)\n"
