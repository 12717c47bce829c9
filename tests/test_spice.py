import pytest

from cellgen import spice
from cellgen.spice import SpiceError

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"


@pytest.fixture(scope="module")
def corners():
    return spice.load_corners()


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SpiceError, match="limits file not found"):
        spice.load_corners(tmp_path / "absent.toml")
    (tmp_path / "empty.toml").write_text("kind = 'cells'\n")
    with pytest.raises(SpiceError, match=r"no \[\[corner\]\]"):
        spice.load_corners(tmp_path / "empty.toml")


def test_model_header_reads_the_corner_section(corners):
    header = spice.model_header(corners[SS])
    includes = [line for line in header if line.startswith(".include")]
    assert any("parameters_fet_ss.spice" in line for line in includes)
    assert any("corners/ss/specialized_cells.spice" in line for line in includes)
    assert all('"/' in line for line in includes)
    assert header[-1] == ".temp 100"


def test_model_header_fails_clearly(monkeypatch, tmp_path, corners):
    odd = spice.Corner("odd", "xx", 1.8, 25)
    with pytest.raises(SpiceError, match="no .lib xx section"):
        spice.model_header(odd, spice.pdk_root())
    with pytest.raises(SpiceError, match="model library not found"):
        spice.model_header(corners[TT], tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.model_header(corners[TT])


def test_deck_and_spiceinit_land_in_the_run_folder(tmp_path):
    run_dir = spice.new_run_dir("cell-tt", tmp_path)
    deck = spice.write_deck(run_dir, ["* title", ".end"])
    assert deck.parent == run_dir and run_dir.parent == tmp_path
    assert deck.read_text() == "* title\n.end"
    assert "set num_threads=1" in (run_dir / ".spiceinit").read_text()


def test_results_are_read_by_their_mark():
    output = "@result a=1 b=2e-12\n@other a=5\nnoise\n@result a=3\n"
    assert spice.read_marks(output) == [{"a": "1", "b": "2e-12"}, {"a": "3"}]
    assert spice.read_marks(output, "@other") == [{"a": "5"}]
    with pytest.raises(SpiceError, match="garbled"):
        spice.read_marks("@result a=1 b\n")


@pytest.mark.parametrize("fields, message", [
    ({}, "measure 'delay' failed"), ({"delay": ""}, "measure 'delay' failed"),
    ({"delay": "fast"}, "unreadable 'delay'"), ({"delay": "nan"}, "'delay' is nan"),
])
def test_bad_numbers_fail(fields, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_number(fields, "delay", "here")
    assert spice.read_number({"delay": "1.5e-10"}, "delay", "here") == 1.5e-10


def test_nonzero_exit_fails_even_with_every_result():
    with pytest.raises(SpiceError, match=r"th22_1 at tt_025C_1v80: ngspice exited with status 1 \(Error: late\)"):
        spice.check_status(1, "@result point=0 arc=0 delay=1e-10\nError: late\n", "th22_1 at tt_025C_1v80")
    spice.check_status(0, "@result point=0 arc=0 delay=1e-10\n", "th22_1 at tt_025C_1v80")


def test_corners_are_chosen_by_name():
    assert [corner.name for corner in spice.select_corners([])] == [TT, SS]
    assert [corner.name for corner in spice.select_corners([SS])] == [SS]
    with pytest.raises(SpiceError, match="unknown corner 'nokit_corner'"):
        spice.select_corners([TT, "nokit_corner"])
