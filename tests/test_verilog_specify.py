import re
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "igneous_ncl__tt_025C_1v80.lib"
MODELS = sorted(path for path in ROOT.glob("cells/*/*.v") if "specify" in path.read_text())
with (ROOT / "spec" / "unithd.toml").open("rb") as handle:
    BALANCE = tomllib.load(handle)["balance"]

UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
TIMESCALE = re.compile(r"`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\b")
NUMBER = r"\d+(?:\.\d+)?"
PATH = re.compile(rf"\(\s*(\w+)\s*[+-]?=>\s*(\w+)\s*\)\s*=\s*\(?\s*({NUMBER})\s*(?:,\s*({NUMBER})\s*)?\)?")
GRID_MATCH = 1e-4


class SpecifyError(ValueError):
    pass


# verilog

def _uncommented(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def _delay(text, unit):
    # a delay is good to half a step of its last printed digit
    decimals = len(text.partition(".")[2])
    return float(text) * unit, 0.5 * 10 ** -decimals * unit


def read_specify(path):
    """Module name and {(input, output): ((rise, tolerance), (fall, tolerance))} in ns."""
    text = _uncommented(Path(path).read_text())
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if len(modules) != 1:
        raise SpecifyError(f"{path}: {len(modules)} modules, one expected")
    timescale = TIMESCALE.search(text)
    if not timescale:
        raise SpecifyError(f"{path}: no `timescale, so the delays have no unit")
    unit = int(timescale.group(1)) * UNITS_NS[timescale.group(2)]
    precision = int(timescale.group(3)) * UNITS_NS[timescale.group(4)]
    blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", text, re.S)
    if len(blocks) != 1:
        raise SpecifyError(f"{path}: {len(blocks)} specify blocks, one expected")
    paths = {}
    for statement in blocks[0].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        match = PATH.fullmatch(statement)
        if not match:
            raise SpecifyError(f"{path}: unread specify line: {statement}")
        source, sink, rise, fall = match.groups()
        if (source, sink) in paths:
            raise SpecifyError(f"{path}: two paths {source} => {sink}")
        paths[source, sink] = (_delay(rise, unit), _delay(fall or rise, unit))
        # a simulator rounds each delay to the time precision, so a coarser step loses printed digits
        if any(2 * tolerance < precision * (1 - 1e-9) for _, tolerance in paths[source, sink]):
            raise SpecifyError(f"{path}: {source} => {sink} is printed finer than the time precision")
    return modules[0], paths


# liberty

def _name(value):
    # quoted names come back as EscapedString, bare ones as str
    return getattr(value, "value", value)


def _index(values, target, name):
    for position, value in enumerate(values):
        if abs(value - target) <= GRID_MATCH * target:
            return position
    raise SpecifyError(f"{name} {target} is not a point of the grid {list(values)}")


def read_arcs(path, cell_name, transition=BALANCE["input_transition_ns"], load=BALANCE["load_pf"]):
    """{(related pin, output): (cell_rise, cell_fall)} at the balance point, in ns."""
    path = Path(path)
    if not path.is_file():
        raise SpecifyError(f"{path} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise SpecifyError(f"{path}: unreadable Liberty: {str(error).splitlines()[0]}") from None
    templates = {_name(group.args[0]): (_name(group["variable_1"]), _name(group["variable_2"]))
                 for group in library.get_groups("lu_table_template")}
    cells = [cell for cell in library.get_groups("cell") if _name(cell.args[0]) == cell_name]
    if len(cells) != 1:
        raise SpecifyError(f"{path}: {len(cells)} cells {cell_name}")
    arcs = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (_name(timing["related_pin"]), _name(pin.args[0]))
            if key in arcs:
                raise SpecifyError(f"{path}: {cell_name} has two arcs {key[0]} -> {key[1]}")
            delays = []
            for name in ("cell_rise", "cell_fall"):
                table = timing.get_group(name)
                if table is None:
                    raise SpecifyError(f"{path}: {cell_name} {key[0]} -> {key[1]} has no {name}")
                template = _name(table.args[0])
                if templates.get(template) != ("input_net_transition", "total_output_net_capacitance"):
                    raise SpecifyError(f"{path}: {name} template {template} has axes {templates.get(template)}")
                row = _index(table.get_array("index_1")[0], transition, "input transition")
                column = _index(table.get_array("index_2")[0], load, "load")
                delays.append(float(table.get_array("values")[row][column]))
            arcs[key] = tuple(delays)
    return arcs


# comparison

def problems(model, liberty):
    try:
        cell, paths = read_specify(model)
        arcs = read_arcs(liberty, cell)
    except SpecifyError as error:
        return [str(error)]
    found = []
    for source, sink in sorted(set(arcs) - set(paths)):
        found.append(f"{cell}: Liberty arc {source} -> {sink} has no specify path")
    for source, sink in sorted(set(paths) - set(arcs)):
        found.append(f"{cell}: specify path {source} => {sink} has no Liberty arc")
    for key in sorted(set(paths) & set(arcs)):
        for edge, (value, tolerance), table in zip(("rise", "fall"), paths[key], arcs[key]):
            if abs(value - table) > tolerance + 1e-12:
                found.append(f"{cell}: {key[0]} => {key[1]} {edge} {value:g} ns, Liberty cell_{edge} {table:g} ns")
    return found


# committed models

def test_a_model_has_specify():
    assert MODELS, "no cells/*/*.v has a specify block"


@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.stem)
def test_specify_matches_tt_liberty(model):
    assert problems(model, LIBERTY) == []


# the comparison on small views

MODEL = """`timescale {scale}

module cellx (X, A, B);
    output X;
    input A, B;
    specify
{lines}
    endspecify
endmodule
"""

TABLE = """                {name} (grid) {{
                    index_1 ("0.0100000, 0.1224740");
                    index_2 ("0.0005000, 0.0089250");
                    values ("0.1, 0.1", "0.1, {value}");
                }}
"""


def model(tmp_path, *lines, scale="1ns / 1ps"):
    path = tmp_path / "cellx.v"
    path.write_text(MODEL.format(scale=scale, lines="\n".join(f"        {line}" for line in lines)))
    return path


def liberty(tmp_path, **arcs):
    timings = "".join(
        "            timing () {\n"
        f"                related_pin : {pin};\n"
        + TABLE.format(name="cell_rise", value=rise) + TABLE.format(name="cell_fall", value=fall)
        + "            }\n"
        for pin, (rise, fall) in arcs.items())
    path = tmp_path / "small.lib"
    path.write_text(
        "library (small) {\n"
        "    lu_table_template (grid) {\n"
        "        variable_1 : input_net_transition;\n"
        "        variable_2 : total_output_net_capacitance;\n"
        "    }\n"
        "    cell (cellx) {\n"
        "        pin (X) {\n"
        "            direction : output;\n"
        f"{timings}"
        "        }\n"
        "    }\n"
        "}\n")
    return path


GOOD = ("(A => X) = (0.226, 0.252);", "(B => X) = (0.233, 0.239);")
ARCS = {"A": (0.226462, 0.251687), "B": (0.233364, 0.238949)}


def test_matching_views(tmp_path):
    assert problems(model(tmp_path, *GOOD), liberty(tmp_path, **ARCS)) == []


def test_unate_and_single_value_forms(tmp_path):
    views = model(tmp_path, "(A +=> X) = (0.226, 0.252);", "(B => X) = 0.24;")
    assert problems(views, liberty(tmp_path, A=ARCS["A"], B=(0.2404, 0.2396))) == []


def test_other_time_unit(tmp_path):
    views = model(tmp_path, "(A => X) = (22.6, 25.2);", "(B => X) = (23.3, 23.9);", scale="10ps / 1ps")
    assert problems(views, liberty(tmp_path, **ARCS)) == []


def test_just_past_the_printed_precision(tmp_path):
    assert problems(model(tmp_path, *GOOD), liberty(tmp_path, A=(0.2264999, 0.251687), B=ARCS["B"])) == []
    found = problems(model(tmp_path, *GOOD), liberty(tmp_path, A=(0.2265001, 0.251687), B=ARCS["B"]))
    assert found == ["cellx: A => X rise 0.226 ns, Liberty cell_rise 0.2265 ns"]


def test_four_decimals_tighten_the_bound(tmp_path):
    views = model(tmp_path, "(A => X) = (0.2265, 0.2517);", GOOD[1], scale="1ns / 100fs")
    assert problems(views, liberty(tmp_path, **ARCS)) == []
    assert len(problems(views, liberty(tmp_path, A=(0.22656, 0.251687), B=ARCS["B"]))) == 1


def test_rise_and_fall_swapped_in_the_model(tmp_path):
    found = problems(model(tmp_path, "(A => X) = (0.252, 0.226);", GOOD[1]), liberty(tmp_path, **ARCS))
    assert found == ["cellx: A => X rise 0.252 ns, Liberty cell_rise 0.226462 ns",
                     "cellx: A => X fall 0.226 ns, Liberty cell_fall 0.251687 ns"]


def test_rise_and_fall_swapped_in_the_liberty(tmp_path):
    found = problems(model(tmp_path, *GOOD), liberty(tmp_path, A=(0.251687, 0.226462), B=ARCS["B"]))
    assert found == ["cellx: A => X rise 0.226 ns, Liberty cell_rise 0.251687 ns",
                     "cellx: A => X fall 0.252 ns, Liberty cell_fall 0.226462 ns"]


def test_path_missing_in_the_model(tmp_path):
    found = problems(model(tmp_path, GOOD[0]), liberty(tmp_path, **ARCS))
    assert found == ["cellx: Liberty arc B -> X has no specify path"]


def test_arc_missing_in_the_liberty(tmp_path):
    found = problems(model(tmp_path, *GOOD), liberty(tmp_path, A=ARCS["A"]))
    assert found == ["cellx: specify path B => X has no Liberty arc"]


@pytest.mark.parametrize("line", ["(A => X) = (0.226 0.252);", "(A => X) = (0.226, 0.252, 0.3);",
                                  "(A *> X) = (0.226, 0.252);", "(A => X) = (0.2:0.226:0.3, 0.252);",
                                  "specparam tA = 0.226;"])
def test_garbled_specify_line(tmp_path, line):
    found = problems(model(tmp_path, line, GOOD[1]), liberty(tmp_path, **ARCS))
    assert len(found) == 1 and "unread specify line" in found[0]


def test_time_precision_coarser_than_the_delays(tmp_path):
    found = problems(model(tmp_path, *GOOD, scale="1ns / 10ps"), liberty(tmp_path, **ARCS))
    assert found == [f"{tmp_path / 'cellx.v'}: A => X is printed finer than the time precision"]


def test_no_timescale(tmp_path):
    path = model(tmp_path, *GOOD)
    path.write_text(path.read_text().replace("`timescale 1ns / 1ps", ""))
    assert "no `timescale" in problems(path, liberty(tmp_path, **ARCS))[0]


def test_missing_liberty(tmp_path):
    assert problems(model(tmp_path, *GOOD), tmp_path / "absent.lib") == [f"{tmp_path / 'absent.lib'} not found"]


def test_garbled_liberty(tmp_path):
    path = liberty(tmp_path, **ARCS)
    path.write_text(path.read_text()[:-40])
    assert "unreadable Liberty" in problems(model(tmp_path, *GOOD), path)[0]


def test_swapped_table_axes(tmp_path):
    path = liberty(tmp_path, **ARCS)
    text = path.read_text().replace("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance")
    path.write_text(text.replace("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition"))
    assert "has axes" in problems(model(tmp_path, *GOOD), path)[0]


def test_cell_missing_from_the_liberty(tmp_path):
    views = model(tmp_path, *GOOD)
    views.write_text(views.read_text().replace("cellx", "celly"))
    assert problems(views, liberty(tmp_path, **ARCS)) == [f"{tmp_path / 'small.lib'}: 0 cells celly"]


def test_balance_point_off_the_grid(tmp_path):
    path = liberty(tmp_path, **ARCS)
    path.write_text(path.read_text().replace("0.1224740", "0.1300000"))
    assert "is not a point of the grid" in problems(model(tmp_path, *GOOD), path)[0]
