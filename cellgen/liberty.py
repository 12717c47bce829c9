import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_LIBERTY = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
GRID_CELL = "sky130_fd_sc_hd__a22o_1"
LIBRARY_PREFIX = "igneous_ncl"
DELAY_TEMPLATE = "del_1_7_7"
POWER_TEMPLATE = "power_outputs_1"
POWER_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
              ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    transitions: tuple
    loads: tuple
    transition_text: str
    load_text: str


@dataclass(frozen=True)
class Table:
    values: tuple

    def at(self, row, column):
        return self.values[row][column]


@dataclass(frozen=True)
class Timing:
    related_pin: str
    sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table


@dataclass(frozen=True)
class Power:
    related_pin: str
    rise_power: Table
    fall_power: Table


@dataclass
class CellView:
    name: str
    area: float
    function: object
    capacitance: dict
    leakage: list
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


# index grid

def read_grid(pdk_root, cell=GRID_CELL):
    path = Path(pdk_root) / KIT_LIBERTY
    if not path.is_file():
        raise LibertyError(f"kit Liberty not found: {path}")
    text = path.read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise LibertyError(f"{cell} not found in {path}")
    body = text[start:text.find("\n    cell (", start + 1)]
    timing = re.search(r'cell_rise \("del_1_7_7"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);', body)
    if not timing:
        raise LibertyError(f"{cell} in {path} has no 7 by 7 cell_rise table")
    transitions, loads = (tuple(float(value) for value in group.split(",")) for group in timing.groups())
    if len(transitions) != 7 or len(loads) != 7:
        raise LibertyError(f"{cell} in {path}: index grid is not 7 by 7")
    return Grid(transitions, loads, timing.group(1), timing.group(2))


# text

def _number(value):
    return f"{value:.7f}"


def _table(name, template, grid, table, indent):
    pad = " " * indent
    rows = [", ".join(_number(value) for value in row) for row in table.values]
    if len(rows) != len(grid.transitions) or any(len(row) != len(grid.loads) for row in table.values):
        raise LibertyError(f"{name} table is not {len(grid.transitions)} by {len(grid.loads)}")
    lines = [f'{pad}{name} ("{template}") {{',
             f'{pad}    index_1("{grid.transition_text}");',
             f'{pad}    index_2("{grid.load_text}");']
    body = [f'"{row}"' for row in rows]
    lines.append(f"{pad}    values(" + (", \\\n" + pad + "        ").join(body) + ");")
    lines.append(f"{pad}}}")
    return lines


def statetable(function):
    rows = []
    for values in itertools.product((1, 0), repeat=len(function.inputs)):
        levels = dict(zip(function.inputs, values))
        resolved = function.resolved(levels)
        inputs = " ".join("H" if value else "L" for value in values)
        rows.append(f"{inputs} : - : {'N' if resolved is None else 'HL'[1 - resolved]}")
    return rows


def header(corner, grid):
    name = f"{LIBRARY_PREFIX}__{corner.name}"
    vdd = f"{corner.vdd:.10f}"
    points = ", ".join(str(number) for number in range(1, 8))
    return [
        f'library ("{name}") {{',
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit(1.0000000000, "pf");',
        '    revision : 1.0000000000;',
        '    default_cell_leakage_power : 0.0000000000;',
        '    default_fanout_load : 1.0000000000;',
        '    default_inout_pin_cap : 0.0000000000;',
        '    default_input_pin_cap : 0.0000000000;',
        f'    default_max_transition : {grid.transitions[-1]:.10f};',
        '    default_output_pin_cap : 0.0000000000;',
        f'    default_operating_conditions : "{corner.name}";',
        f'    operating_conditions ("{corner.name}") {{',
        f'        voltage : {vdd};',
        '        process : 1.0000000000;',
        f'        temperature : {corner.temp:.10f};',
        '        tree_type : "balanced_tree";',
        '    }',
        f'    power_lut_template ("{POWER_TEMPLATE}") {{',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{points}");',
        f'        index_2("{points}");',
        '    }',
        f'    lu_table_template ("{DELAY_TEMPLATE}") {{',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        f'        index_1("{points}");',
        f'        index_2("{points}");',
        '    }',
        '    voltage_map("VGND", 0.0000000000);',
        '    voltage_map("VNB", 0.0000000000);',
        f'    voltage_map("VPB", {vdd});',
        f'    voltage_map("VPWR", {vdd});',
        '    input_threshold_pct_fall : 50.000000000;',
        '    input_threshold_pct_rise : 50.000000000;',
        f'    nom_process : 1.0000000000;',
        f'    nom_temperature : {corner.temp:.10f};',
        f'    nom_voltage : {vdd};',
        '    output_threshold_pct_fall : 50.000000000;',
        '    output_threshold_pct_rise : 50.000000000;',
        '    slew_derate_from_library : 1.0000000000;',
        '    slew_lower_threshold_pct_fall : 20.000000000;',
        '    slew_lower_threshold_pct_rise : 20.000000000;',
        '    slew_upper_threshold_pct_fall : 80.000000000;',
        '    slew_upper_threshold_pct_rise : 80.000000000;',
    ]


def cell_text(cell, grid):
    function = cell.function
    lines = [f'    cell ("{cell.name}") {{']
    for when, value in cell.leakage:
        lines += ["        leakage_power () {", f"            value : {_number(value)};",
                  f'            when : "{when}";', "        }"]
    average = sum(value for _, value in cell.leakage) / len(cell.leakage)
    lines += [f"        area : {cell.area:.10f};", f"        cell_leakage_power : {_number(average)};"]
    for name, kind, bias in POWER_PINS:
        lines += [f'        pg_pin ("{name}") {{', f'            pg_type : "{kind}";']
        lines.append(f'            related_bias_pin : "{bias}";' if bias
                     else '            physical_connection : "device_layer";')
        lines += [f'            voltage_name : "{name}";', "        }"]

    for pin in function.inputs:
        rise, fall = cell.capacitance[pin]
        lines += [f'        pin ("{pin}") {{',
                  f"            capacitance : {_number((rise + fall) / 2)};",
                  '            direction : "input";',
                  f"            fall_capacitance : {_number(fall)};",
                  f"            max_transition : {grid.transitions[-1]:.10f};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";',
                  f"            rise_capacitance : {_number(rise)};",
                  "        }"]

    lines += ['        pin ("IQ") {', '            direction : "internal";', '            internal_node : "IQ";',
              "        }"]

    lines += [f'        pin ("{function.output}") {{', '            direction : "output";',
              '            function : "IQ";']
    for power in cell.powers:
        lines.append("            internal_power () {")
        lines += _table("fall_power", POWER_TEMPLATE, grid, power.fall_power, 16)
        lines.append(f'                related_pin : "{power.related_pin}";')
        lines += _table("rise_power", POWER_TEMPLATE, grid, power.rise_power, 16)
        lines.append("            }")
    lines += [f"            max_capacitance : {grid.loads[-1]:.10f};",
              f"            max_transition : {grid.transitions[-1]:.10f};",
              '            related_ground_pin : "VGND";',
              '            related_power_pin : "VPWR";']
    for timing in cell.timings:
        lines.append("            timing () {")
        lines += _table("cell_fall", DELAY_TEMPLATE, grid, timing.cell_fall, 16)
        lines += _table("cell_rise", DELAY_TEMPLATE, grid, timing.cell_rise, 16)
        lines += _table("fall_transition", DELAY_TEMPLATE, grid, timing.fall_transition, 16)
        lines += [f'                related_pin : "{timing.related_pin}";']
        lines += _table("rise_transition", DELAY_TEMPLATE, grid, timing.rise_transition, 16)
        lines += [f'                timing_sense : "{timing.sense}";',
                  '                timing_type : "combinational";', "            }"]
    lines.append("        }")

    rows = statetable(function)
    lines += [f'        statetable ("{" ".join(function.inputs)}", "IQ") {{',
              "            table : \"" + ", \\\n                     ".join(rows) + "\";",
              "        }", "    }"]
    return lines


def library_text(corner, grid, cells, generator):
    lines = [f"/* generated by {generator}; do not edit */"]
    lines += header(corner, grid)
    for cell in sorted(cells, key=lambda cell: cell.name):
        lines += cell_text(cell, grid)
    lines += ["}", ""]
    return "\n".join(lines)
