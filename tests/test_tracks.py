import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cellgen import tracks
from tests.gds_cells import write_cell

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
WIDTH = 1840
DRAWING = (68, 20)
PIN = (68, 16)


# a unithd cell in nm, rails included unless asked otherwise
def write_gds(path, shapes=(), name="made", width=WIDTH, boundary=None, rails=True, dbu=0.001):
    drawn = []
    if boundary is None:
        boundary = db.Box(0, 0, width, 2720)
    if boundary is not False:
        drawn.append((tracks.BOUNDARY, boundary))
    if rails:
        for bottom, top in ((-240, 240), (2480, 2960)):
            drawn.append((DRAWING, db.Box(0, bottom, width, top)))
    return write_cell(path, [*drawn, *shapes], name, dbu)


def measure(path, name="made"):
    return tracks.measure(tracks.read_gds(str(path)), str(path), name)


def run(capsys, *groups):
    argv = []
    for group in groups:
        if isinstance(group, str):
            argv.append(group)
            continue
        path, *cells = group
        argv += ["--gds", str(path), *cells]
    code = tracks.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def test_constants_agree_with_the_site_spec():
    with open(ROOT / "spec" / "unithd.toml", "rb") as handle:
        spec = tomllib.load(handle)
    assert tuple(spec["site"]["boundary_layer"]) == tracks.BOUNDARY
    assert round(spec["site"]["height"] * 1000) == tracks.HEIGHT
    assert tuple(spec["rails"]["layer"]) == DRAWING
    assert round(spec["rails"]["width"] * 1000) == 2 * tracks.RAIL_HALF
    assert tracks.TRACKS == (510, 850, 1190, 1530, 1870, 2210)


def test_rails_only_leave_six_free_tracks_and_no_inner_metal(tmp_path, capsys):
    gds = write_gds(tmp_path / "rails.gds")
    result = measure(gds)
    assert result.free == tracks.TRACKS and result.inner_area == 0
    code, out, err = run(capsys, (gds, "made"))
    assert code == 0 and err == ""
    assert out == (
        "made: free inner met1 tracks 6 of 6 (y 0.51, 0.85, 1.19, 1.53, 1.87, 2.21), inner met1 0.000 um2\n"
    )


# the wire on the 1.53 um track runs from y 1.46 to 1.60 um
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("gap, free", [(140, True), (135, False)])
def test_strap_at_the_spacing_leaves_the_track_free(tmp_path, side, gap, free):
    if side == "above":
        strap = db.Box(460, 1600 + gap, 1380, 1740 + gap)
    else:
        strap = db.Box(460, 1320 - gap, 1380, 1460 - gap)
    result = measure(write_gds(tmp_path / "strap.gds", [(DRAWING, strap)]))
    assert (1530 in result.free) == free


def test_pin_shape_blocks_like_drawing(tmp_path):
    result = measure(write_gds(tmp_path / "pin.gds", [(PIN, db.Box(460, 1735, 1380, 1875))]))
    assert 1530 not in result.free


# Met1 past the left edge is measured from the wire's end at (0, 1.60 um). Both
# shapes sit 0.14 um away along a 3-4-5 direction (84 nm across, 112 nm up).
@pytest.mark.parametrize("shift, free", [(0, True), (5, False)])
def test_met1_diagonal_from_the_wire_end(tmp_path, shift, free):
    corner = db.Box(-300, 1712 - shift, -84, 1900)
    slanted = db.Polygon([db.Point(-164 + shift, 1652), db.Point(-164 + shift, 1772), db.Point(-4 + shift, 1772)])
    for label, shape in (("corner", corner), ("slanted", slanted)):
        result = measure(write_gds(tmp_path / f"{label}.gds", [(DRAWING, shape)]))
        assert (1530 in result.free) == free, label


def test_inner_area_of_a_made_up_cell(tmp_path, capsys):
    # A 0.80 x 0.30 = 0.240, B 0.60 x 0.40 = 0.240 less 0.20 x 0.10 shared with A,
    # the pad 0.30 x 0.16 above the rail, the pin 0.40 x 0.30 = 0.120 less 0.20 x 0.20
    # shared with B: 0.240 + 0.220 + 0.048 + 0.080 = 0.588 um2.
    # A is 0.02 um below the 0.51 wire and the pad 0.04 um above it, A crosses 0.85,
    # B and the pin cross 1.19, and the pin ends 0.16 um below the 1.53 wire.
    shapes = [
        (DRAWING, db.Box(200, 600, 1000, 900)),
        (DRAWING, db.Box(200, 600, 1000, 900)),
        (DRAWING, db.Box(800, 800, 1400, 1200)),
        (DRAWING, db.Box(300, 100, 600, 400)),
        (PIN, db.Box(1200, 1000, 1600, 1300)),
    ]
    gds = write_gds(tmp_path / "made.gds", shapes)
    result = measure(gds)
    assert result.inner_area == 588_000
    assert result.free == (1530, 1870, 2210)
    code, out, err = run(capsys, (gds, "made"))
    assert code == 0
    assert out == "made: free inner met1 tracks 3 of 6 (y 1.53, 1.87, 2.21), inner met1 0.588 um2\n"


def test_no_free_track_prints_no_list(tmp_path, capsys):
    plate = db.Box(0, 300, WIDTH, 2420)
    gds = write_gds(tmp_path / "plate.gds", [(DRAWING, plate)])
    code, out, _ = run(capsys, (gds, "made"))
    assert code == 0
    assert out == "made: free inner met1 tracks 0 of 6, inner met1 3.901 um2\n"


# straps centred on the first tracks block exactly those
@pytest.mark.parametrize("blocked, least, code", [(2, 4, 0), (3, 4, 1), (2, 3, 0), (6, 1, 1), (0, 6, 0)])
def test_floor_on_free_tracks(tmp_path, capsys, blocked, least, code):
    straps = [(DRAWING, db.Box(460, y - 115, 1380, y + 115)) for y in tracks.TRACKS[:blocked]]
    gds = write_gds(tmp_path / "floor.gds", straps)
    got, out, err = run(capsys, (gds, "made"), "--least", str(least))
    assert got == code
    assert out.startswith(f"made: free inner met1 tracks {6 - blocked} of 6")
    if code:
        assert f"cell made keeps {6 - blocked} free inner met1 tracks, fewer than {least}" in err
    else:
        assert err == ""


@pytest.mark.parametrize("least", ["-1", "7", "four"])
def test_floor_out_of_range_fails(tmp_path, least):
    gds = write_gds(tmp_path / "rails.gds")
    proc = subprocess.run(
        [sys.executable, "-m", "cellgen.tracks", "--gds", str(gds), "made", "--least", least],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert proc.returncode == 2 and proc.stdout == ""


def write_bad(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "garbage":
        path.write_bytes(bytes(range(7, 250, 3)) * 4)
    elif kind == "truncated":
        path.write_bytes(write_gds(tmp_path / "whole.gds").read_bytes()[:60])
    elif kind == "empty":
        path.write_bytes(b"")
    elif kind == "no boundary":
        write_gds(path, boundary=False)
    elif kind == "short":
        write_gds(path, boundary=db.Box(0, 0, WIDTH, 2700))
    elif kind == "shifted":
        write_gds(path, boundary=db.Box(460, 0, 460 + WIDTH, 2720))
    elif kind == "coarse":
        write_gds(path, dbu=0.005)
    return path


@pytest.mark.parametrize(
    "kind, cell, message",
    [
        ("missing", "made", "cannot read the GDS: No such file or directory (cell made not measured)"),
        ("garbage", "made", "not a GDS file"),
        ("empty", "made", "not a GDS file"),
        ("truncated", "made", "cannot read the GDS"),
        ("no boundary", "made", "cell made has no boundary on 81/4"),
        ("short", "made", "cell made: boundary is 2.7 um high, not 2.72 um"),
        ("shifted", "made", "cell made: boundary starts at x 0.46, y 0 um, not at 0, 0"),
        ("coarse", "made", "database unit is 0.005 um"),
        ("whole", "nokit", "no cell nokit in the GDS"),
    ],
)
def test_bad_input_fails_naming_file_and_cell(tmp_path, capsys, kind, cell, message):
    path = write_gds(tmp_path / "whole.gds") if kind == "whole" else write_bad(tmp_path, kind)
    code, out, err = run(capsys, (path, cell))
    assert code == 1 and out == ""
    assert f"cellgen.tracks: error: {path}: " in err and message in err, err
    assert cell in err


def test_good_cells_are_still_measured_after_a_failure(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds")
    code, out, err = run(capsys, (tmp_path / "missing.gds", "lost"), (good, "nokit", "made"))
    assert code == 1
    assert out.startswith("made: free inner met1 tracks 6 of 6")
    assert "missing.gds" in err and "lost" in err and "no cell nokit" in err


def test_command_line_without_a_cell_or_file_fails(tmp_path):
    for argv in ([], ["--gds", str(tmp_path / "x.gds")]):
        proc = subprocess.run(
            [sys.executable, "-m", "cellgen.tracks", *argv], cwd=ROOT, capture_output=True, text=True
        )
        assert proc.returncode != 0 and proc.stdout == ""
    proc = subprocess.run(
        [sys.executable, "-m", "cellgen.tracks", "--gds", str(tmp_path / "x.gds"), "th22_1"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert proc.returncode == 1
    assert f"{tmp_path / 'x.gds'}: cannot read the GDS" in proc.stderr and "th22_1" in proc.stderr


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, f"PDK_ROOT is not set; the kit cells are read from $PDK_ROOT/{KIT_GDS}"
    path = str(Path(root) / KIT_GDS)
    return path, tracks.read_gds(path)


def test_kit_maj3_1_has_six_free_tracks(kit):
    path, layout = kit
    result = tracks.measure(layout, path, "sky130_fd_sc_hd__maj3_1")
    assert result.free == tracks.TRACKS and result.inner_area == 0


def test_kit_dfxtp_1_matches_its_met1_read_by_hand(kit):
    # Between the rails dfxtp_1 has two met1 straps, each of 0.29 x 0.23 um pads
    # joined by 0.14 um bars:
    #   y 1.755 to 1.985, pads at x 0.57, 2.67, 4.24, bars y 1.80 to 1.94
    #   y 1.415 to 1.645, pads at x 0.965, 2.155, 4.675, bars y 1.46 to 1.60
    # The upper strap crosses the 1.87 wire and the lower one the 1.53 wire. The
    # 2.21 wire starts 0.155 um above the upper strap and the 1.19 wire ends 0.155 um
    # below the lower one, so 0.51, 0.85, 1.19 and 2.21 are free.
    # Area: pads 6 x 0.29 x 0.23 = 0.4002, bars (1.81 + 1.28 + 0.90 + 2.23) x 0.14
    # = 0.8708, together 1.271 um2.
    path, layout = kit
    cell = layout.cell("sky130_fd_sc_hd__dfxtp_1")
    met1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*DRAWING)))
    inner = met1 & db.Region(db.Box(0, 240, 7360, 2480))
    assert sorted(str(polygon.bbox()) for polygon in inner.each()) == [
        "(570,1755;4530,1985)",
        "(965,1415;4965,1645)",
    ]
    result = tracks.measure(layout, path, "sky130_fd_sc_hd__dfxtp_1")
    assert result.width == 7360
    assert result.free == (510, 850, 1190, 2210)
    assert result.inner_area == 1_271_000
