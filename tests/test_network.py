import re
from pathlib import Path

import pytest

from cellgen import network

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "network"
THXOR0 = ROOT / "cells" / "thxor0" / "thxor0_1.cdl"
CELLS = [ROOT / "cells" / name / f"{name}_1.cdl" for name in ("th22", "thxor0", "th24comp")]


def run(capsys, *arguments):
    status = network.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return status, out, err


def edited(tmp_path, old, new, source=THXOR0):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_committed_cells_pass(capsys):
    status, out, err = run(capsys, *CELLS)
    assert status == 0, out + err
    assert "th22_1: threshold A B, 4 vectors, 8 states checked, pass" in out
    assert "thxor0_1: threshold A B | C D, 16 vectors, 32 states checked, pass" in out
    assert "th24comp_1: threshold (A | B) (C | D), 16 vectors, 32 states checked, pass" in out


def test_forms_of_thxor0_pass_as_thxor0(capsys):
    forms = sorted((ROOT / "cells" / "thxor0" / "forms").glob("*.cdl"))
    assert [form.name for form in forms] == ["shared.cdl", "xmid.cdl", "xvpwr.cdl"]
    status, out, err = run(capsys, *forms, "--cell-name", "thxor0_1")
    assert status == 0, out + err
    assert out.count("16 vectors, 32 states checked, pass") == 3


def test_hold1_without_its_x_device_fails(capsys):
    status, out, _ = run(capsys, CASES / "thxor0_1_no_xh1.cdl")
    assert status == 1
    assert "FAIL, 8 state(s) mismatch" in out
    assert "A=0 B=0 C=0 D=1, X held 1: z must go to 0, pull-down off, pull-up off" in out
    assert "and 4 more" in out


def test_pfet_on_the_wrong_input_fights_the_set_network(capsys):
    status, out, _ = run(capsys, CASES / "thxor0_1_xh0a_gate_c.cdl")
    assert status == 1
    assert ("A=1 B=1 C=0 D=0, X held 0: z must go to 0, pull-down through XSETB XSETA,"
            " pull-up through XH0 XH0A XH0C") in out


def test_rail_reached_through_the_wrong_kind_of_device_fails(tmp_path, capsys):
    path = edited(tmp_path, "XRSTC r1 C VPWR", "XRSTC r1 C VGND")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert "FAIL, 2 state(s) mismatch" in out
    assert "(VPWR reaches VGND through XH0C XH0A XH0 XRSTA XRSTB XRSTD XRSTC)" in out
    assert ("A=0 B=0 C=0 D=0, X held 1: z must go to 1, pull-down off, pull-up off"
            " (z reaches VGND only through XRSTA XRSTB XRSTD XRSTC)") in out


def test_other_subckt_name_checks_against_the_named_function(tmp_path, capsys):
    path = tmp_path / "copy.cdl"
    path.write_text(THXOR0.read_text().replace(".SUBCKT thxor0_1 ", ".SUBCKT thxor0_1_copy ")
                    .replace(".ENDS thxor0_1", ".ENDS thxor0_1_copy"))
    status, _, err = run(capsys, path)
    assert status == 2 and "thxor0_1_copy has no entry" in err
    status, out, _ = run(capsys, path, "--cell-name", "thxor0_1")
    assert status == 0 and "thxor0_1_copy as thxor0_1:" in out
    status, out, _ = run(capsys, path, "--cell-name", "th24comp_1")
    assert status == 1 and "FAIL" in out


@pytest.mark.parametrize("old, new, message", [
    ("XSETA sab A VGND VNB", "XSETA sab A VGND", "XSETA: expected"),
    ("*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I X:O", "", "no \\*.PININFO"),
    ("X:O", "X:Q", "need exactly one output in \\*.PININFO"),
    ("XOUTP X z VPWR", "XOUTP X z VGND", "no output inverter found: XOUTP joins X to VGND"),
    ("XOUTN X z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", "", "no output inverter found"),
    ("XH0 z X hp", "XH0 z hq hp", "gate hq is neither a port nor z"),
])
def test_unreadable_netlist_cannot_run(tmp_path, capsys, old, new, message):
    status, out, err = run(capsys, edited(tmp_path, old, new))
    assert status == 2 and out == ""
    assert re.search(message, err), err


def test_missing_file_and_missing_entry_cannot_run(tmp_path, capsys):
    status, out, err = run(capsys, tmp_path / "thxor0_1.cdl")
    assert status == 2 and out == "" and "cannot read the CDL" in err
    table = tmp_path / "functions.toml"
    table.write_text('[th22_1]\nthreshold = "A B"\n')
    status, out, err = run(capsys, THXOR0, "--function-table", table)
    assert status == 2 and out == "" and "thxor0_1 has no entry" in err


def test_one_cell_that_cannot_run_fails_the_whole_run(tmp_path, capsys):
    status, out, _ = run(capsys, CELLS[0], tmp_path / "missing.cdl")
    assert status == 2 and "pass" in out
