import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = sorted((ROOT / "lib").glob("*.lib"))

# the two reads of ORFS's synthesis, as its synth_stdcells.tcl gives them
ORFS_SCRIPT = Path("scripts", "synth_stdcells.tcl")
ORFS_READS = (
    "read_liberty -overwrite -setattr liberty_cell -lib",
    "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses",
)

KNOWN_YOSYS = {
    r"Ignoring cell \S+ with missing function on output IQ\.":
        "Yosys reads no statetable, so the whitebox read drops a threshold gate and the"
        " first read's black box stays, as for the kit's clock gates",
    r"Replacing existing blackbox module \S+\.":
        "the whitebox read replaces the first read's black box",
}
KNOWN_STA = {}

YOSYS_FRAME = re.compile(r"-- (Running command|Executing script file) .*|\d+\. Executing Liberty frontend: .*")
IMPORTED = re.compile(r"Imported (\d+) cell types from liberty file\.")
IGNORED = re.compile(r"Ignoring cell \S+ ")

STA_SCRIPT = """if {{[catch {{read_liberty {{{path}}}}} error]}} {{
    puts "read failed: $error"
    exit 1
}}
puts "cells [llength [get_lib_cells */*]]"
"""
STA_CELLS = re.compile(r"cells (\d+)")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def cell_count(path):
    return len(re.findall(r"^\s*cell\s*\(", path.read_text(), re.M))


def unknown(lines, known):
    return [line for line in lines if not any(re.fullmatch(pattern, line) for pattern in known)]


# reads

def yosys_read(path, folder):
    script = folder / "reads.ys"
    script.write_text("".join(f'{read} "{path}"\n' for read in ORFS_READS))
    run = subprocess.run([tool("yosys"), "-Q", "-T", "-s", str(script)],
                         capture_output=True, text=True, timeout=300)
    lines = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    imported = [int(match.group(1)) for line in lines if (match := IMPORTED.fullmatch(line))]
    messages = [line for line in lines if not YOSYS_FRAME.fullmatch(line) and not IMPORTED.fullmatch(line)]
    return run.returncode, imported, messages


def sta_read(path, folder):
    script = folder / "read.tcl"
    script.write_text(STA_SCRIPT.format(path=path))
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=300)
    lines = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    cells = [int(match.group(1)) for line in lines if (match := STA_CELLS.fullmatch(line))]
    messages = [line for line in lines if not STA_CELLS.fullmatch(line)]
    return run.returncode, cells, messages


def yosys_problems(path, folder):
    if not path.is_file():
        return [f"{path} not found"]
    status, imported, messages = yosys_read(path, folder)
    problems = [f"new message: {line}" for line in unknown(messages, KNOWN_YOSYS)]
    cells = cell_count(path)
    dropped = sum(1 for line in messages if IGNORED.match(line))
    if status != 0:
        problems.append(f"yosys exited with {status}")
    if imported != [cells, cells - dropped]:
        problems.append(f"imported {imported} cells of {cells}, {dropped} dropped by the whitebox read")
    return problems


def sta_problems(path, folder):
    if not path.is_file():
        return [f"{path} not found"]
    status, cells, messages = sta_read(path, folder)
    problems = [f"new message: {line}" for line in unknown(messages, KNOWN_STA)]
    if status != 0:
        problems.append(f"sta exited with {status}")
    if cells != [cell_count(path)]:
        problems.append(f"OpenSTA holds {cells} cells, the file {cell_count(path)}")
    return problems


# committed libraries; an empty lib/ fails rather than leaving nothing to run

def libraries():
    return LIBRARIES or [ROOT / "lib" / "*.lib"]


@pytest.mark.parametrize("path", libraries(), ids=lambda path: path.name)
def test_yosys_reads(path, tmp_path):
    assert yosys_problems(path, tmp_path) == []


@pytest.mark.parametrize("path", libraries(), ids=lambda path: path.name)
def test_opensta_read(path, tmp_path):
    assert sta_problems(path, tmp_path) == []


def test_orfs_reads_unchanged():
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set"
    text = (Path(flow) / ORFS_SCRIPT).read_text().replace("\\\n", " ")
    reads = [" ".join(line.split()) for line in text.splitlines() if line.strip().startswith("read_liberty")]
    assert reads == [f"{read} {{*}}$::env(LIB_FILES)" for read in ORFS_READS]


# the judge on small libraries

HEADER = """library (small) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    cell (cellx) {
        area : 1.0;
        pin (A) { direction : input; capacitance : 0.001; }
"""


def small(tmp_path, body):
    path = tmp_path / "small.lib"
    path.write_text(HEADER + body + "    }\n}\n")
    return path


BUFFER = '        pin (X) { direction : output; function : "A"; }\n'
NO_FUNCTION = "        pin (X) { direction : output; }\n"
NO_TRANSITION = """        pin (X) { direction : output; function : "A";
            timing () { related_pin : A; timing_type : combinational; timing_sense : positive_unate;
                cell_rise (scalar) { values ("0.1"); } cell_fall (scalar) { values ("0.1"); } } }
"""


def test_clean_small_library(tmp_path):
    path = small(tmp_path, BUFFER)
    assert yosys_problems(path, tmp_path) == []
    assert sta_problems(path, tmp_path) == []


def test_new_yosys_message_fails(tmp_path):
    problems = yosys_problems(small(tmp_path, NO_FUNCTION), tmp_path)
    assert "new message: Ignoring cell cellx with missing function on output X." in problems


def test_new_opensta_message_fails(tmp_path):
    problems = sta_problems(small(tmp_path, NO_TRANSITION), tmp_path)
    assert any("missing rise_transition" in problem for problem in problems)


def test_garbled_library_fails(tmp_path):
    path = small(tmp_path, BUFFER)
    path.write_text(path.read_text()[:-40])
    assert any("exited" in problem for problem in yosys_problems(path, tmp_path))
    assert any("exited" in problem for problem in sta_problems(path, tmp_path))


def test_missing_library_fails(tmp_path):
    path = tmp_path / "absent.lib"
    assert yosys_problems(path, tmp_path) == [f"{path} not found"]
    assert sta_problems(path, tmp_path) == [f"{path} not found"]


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        yosys_problems(small(tmp_path, BUFFER), tmp_path)
    with pytest.raises(pytest.fail.Exception):
        sta_problems(small(tmp_path, BUFFER), tmp_path)
