import argparse
import itertools
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cellgen.function import FunctionError, arcs as function_arcs, cell_function, make_function
from cellgen.order import FINGER_MAX, MIN_WIDTH
from cellgen.spice import (LIMITS, SpiceError, check_status, held_lines, model_header, new_run_dir,
                           ngspice_errors, nodeset_lines, read_marks, read_number, read_toml, run_ngspice,
                           select_corners, write_deck as write_spice_deck)

ROOT = Path(__file__).resolve().parents[1]
SITE = ROOT / "spec" / "unithd.toml"
RUN_ROOT = ROOT / "build" / "sweep"

GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")
WIDTH_MIN = float(MIN_WIDTH)
WIDTH_GRID = 0.01
UNFOLDED_MAX = {"nfet": float(FINGER_MAX["n"]), "pfet": float(FINGER_MAX["p"])}
NFET_MODEL = "sky130_fd_pr__nfet_01v8"
PFET_MODEL = "sky130_fd_pr__pfet_01v8_hvt"
BAND_SPEC = {"tt_025C_1v80": "balance_target", "ss_100C_1v60": "balance"}

# stimulus timing, seconds
SIDE_START = 0.1e-9
EDGE_START = 0.8e-9
SETTLE = 1.6e-9
MAX_STEP = 5e-12
PRINT_STEP = 1e-12

MARK = "@sweep"

SweepError = SpiceError


@dataclass(frozen=True)
class Condition:
    transition: float
    load: float

    @property
    def ramp(self):
        return self.transition / 0.6


# without a side time every input is at its level during the edge from t=0, and
# the transient starts from the DC point of that vector with X held by a nodeset
@dataclass(frozen=True)
class Stimulus:
    edge: float = EDGE_START
    settle: float = SETTLE
    side: float = None

    @property
    def settled(self):
        return self.side is None

    def tstop(self, condition):
        return self.edge + condition.ramp + self.settle


def hold_stimulus(hold):
    return Stimulus(edge=SIDE_START + hold, side=SIDE_START)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    width: float


@dataclass
class Cell:
    name: str
    path: Path
    pins: list
    inputs: list
    output: str
    lines: list
    devices: dict


@dataclass(frozen=True)
class Candidate:
    label: object
    folded: bool
    width: float
    ratios: dict


@dataclass(frozen=True)
class Ratio:
    label: str
    rise_arc: str
    fall_arc: str
    rise: float
    fall: float

    @property
    def ratio(self):
        return self.rise / self.fall


@dataclass(frozen=True)
class Measurement:
    delay: float
    slew: float
    node: float = None
    hold: float = None


# signoff and site figures

def ratio_bands(path=LIMITS):
    limits = {spec["name"]: float(spec["max"]) for spec in read_toml(path).get("spec", [])}
    bands = {}
    for corner, spec in BAND_SPEC.items():
        if spec not in limits:
            raise SweepError(f"spec {spec!r} missing from {path}")
        bands[corner] = (1.0 / limits[spec], limits[spec])
    return bands


def balance_condition(path=SITE):
    balance = read_toml(path).get("balance")
    if not balance:
        raise SweepError(f"no [balance] table in {path}")
    return Condition(balance["input_transition_ns"] * 1e-9, balance["load_pf"] * 1e-12)


# cell netlist

def _joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_cell(path, output=None):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"netlist not found: {path}")
    lines = _joined_lines(path.read_text())

    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise SweepError(f"no .SUBCKT in {path}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SweepError(f"no .ENDS after .SUBCKT in {path}")

    words = lines[start].split()
    if len(words) < 3:
        raise SweepError(f"bad .SUBCKT line in {path}: {lines[start]}")
    name, pins = words[1], words[2:]

    pininfo = [line for line in lines[start:end] if line.upper().startswith("*.PININFO")]
    directions = {}
    for line in pininfo:
        for item in line.split()[1:]:
            pin, _, direction = item.partition(":")
            directions[pin] = direction.upper()
    supplies = set(GROUND_PINS + SUPPLY_PINS)
    signals = [pin for pin in pins if pin not in supplies]

    if output is not None:
        if output not in signals:
            raise SweepError(f"{path}: --output {output} is not a signal port of .subckt {name}"
                             f" (ports: {' '.join(signals)})")
        marked = [pin for pin in pins if directions.get(pin) == "O"]
        if marked and marked != [output]:
            raise SweepError(f"{path}: --output {output} disagrees with *.PININFO, which marks {marked}")
        inputs = [pin for pin in signals if pin != output]
        outputs = [output]
    elif not pininfo:
        raise SweepError(f"{path}: no *.PININFO line in .subckt {name}; give the output pin"
                         " with --output, and the other signal ports are taken as inputs")
    else:
        inputs = [pin for pin in signals if directions.get(pin) == "I"]
        outputs = [pin for pin in pins if directions.get(pin) == "O"]
        if len(outputs) != 1:
            raise SweepError(f"{path}: need exactly one output in *.PININFO, found {outputs}"
                             " (or give it with --output)")
        unknown = [pin for pin in signals if pin not in inputs + outputs]
        if unknown:
            raise SweepError(f"{path}: pins without an I or O direction: {unknown}")
    if not inputs:
        raise SweepError(f"{path}: .subckt {name} has no input pins")

    devices = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] not in "XxMm":
            continue
        width = re.search(r"\bw=([0-9.eE+-]+)", line)
        model = next((word for word in words if "fet" in word.lower()), "")
        if width and model:
            kind = "pfet" if "pfet" in model.lower() else "nfet"
            devices[words[0]] = Device(words[0], kind, float(width.group(1)))
    return Cell(name, path, pins, inputs, outputs[0], lines[start:end + 1], devices)


def width_parameter(device):
    return f"w_{device.lower()}"


def cell_text(cell, swept):
    text = []
    for line in cell.lines:
        words = line.split()
        if words and words[0] in swept:
            line = re.sub(r"\bw=[0-9.eE+-]+", "w={" + width_parameter(words[0]) + "}", line)
        text.append(line)
    return text


def check_width(cell, name, width):
    if name not in cell.devices:
        raise SweepError(f"{cell.name} has no sized device {name}")
    if width < WIDTH_MIN - 1e-9:
        raise SweepError(f"{name} w={width:g} is below the {WIDTH_MIN} um minimum")
    if abs(width / WIDTH_GRID - round(width / WIDTH_GRID)) > 1e-6:
        raise SweepError(f"{name} w={width:g} is off the {WIDTH_GRID} um grid")


def is_folded(kind, width):
    return width > UNFOLDED_MAX[kind] + 1e-9


# arcs

def cell_arcs(cell, function=None):
    try:
        function = function or cell_function(cell.name, cell.inputs, cell.output)
        if sorted(function.inputs) != sorted(cell.inputs) or function.output != cell.output:
            raise SweepError(f"{cell.name}: the function's pins {' '.join(function.inputs)} -> {function.output}"
                             f" are not the netlist's {' '.join(cell.inputs)} -> {cell.output}")
        return function_arcs(function)
    except FunctionError as error:
        raise SweepError(str(error)) from None


def held_level(arc, vdd):
    return 0.0 if arc.edge == "rise" else vdd


def initial_levels(arc):
    return dict(arc.side_state, **{arc.pin: arc.level(arc.pin)})


def _pwl(arc, pin, vdd, stimulus, tstop, ramp):
    before = (initial_levels(arc) if stimulus.settled else dict(arc.start))[pin]
    after = 1 - before if pin == arc.pin else dict(arc.side_state)[pin]
    begin = stimulus.edge if pin == arc.pin or stimulus.settled else stimulus.side
    points = (0.0, before, begin, before, begin + ramp, after, tstop, after)
    return [f"{value * vdd:g}" if index % 2 else f"{value:.12g}" for index, value in enumerate(points)]


# echo prints six digits, so ngspice works out how far short of tstop the run ended
def _measure_lines(arc, vdd, edge, tstop, node=None):
    input_edge = "rise" if arc.level(arc.pin) == 0 else "fall"
    low, high = (0.2 * vdd, 0.8 * vdd) if arc.edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    extreme = "max" if arc.edge == "rise" else "min"
    pin, output = arc.pin.lower(), arc.output.lower()
    return [
        f"meas tran delay trig v({pin}) val={vdd / 2:g} {input_edge}=1"
        f" targ v({output}) val={vdd / 2:g} td={edge:.12g} {arc.edge}=1",
        f"meas tran slew trig v({output}) val={low:g} td={edge:.12g} {arc.edge}=1"
        f" targ v({output}) val={high:g} td={edge:.12g} {arc.edge}=1",
        f"meas tran hold {extreme} v({output}) from=0 to={edge:.12g}",
        f"let left = {tstop:.12g} - time[length(time)-1]",
    ] + ([f"meas tran node trig v({pin}) val={vdd / 2:g} {input_edge}=1"
          f" targ v(xdut.{node.lower()}) val={vdd / 2:g} td={edge:.12g} cross=1"] if node else [])


def write_deck(cell, corner, arcs, points, condition, run_dir, pdk=None, node=None, stimulus=Stimulus()):
    swept = sorted(points[0]) if points else []
    tstop = stimulus.tstop(condition)
    vdd = corner.vdd

    # rises first, so that the held level changes twice a point
    order = sorted(range(len(arcs)), key=lambda number: held_level(arcs[number], vdd))
    level = held_level(arcs[order[0]], vdd)
    deck = [f"* {cell.name} arcs at {corner.name}"]
    deck += model_header(corner, pdk)
    deck.append("")

    deck += cell_text(cell, swept)
    deck.append("")
    for name in swept:
        deck.append(f".param {width_parameter(name)}={points[0][name]:g}")

    nodes = []
    for pin in cell.pins:
        if pin in GROUND_PINS:
            nodes.append("0")
        elif pin in SUPPLY_PINS:
            nodes.append("vpwr")
        else:
            nodes.append(pin.lower())
    deck.append(f"vsupply vpwr 0 {corner.vdd:g}")
    for pin in cell.inputs:
        deck.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 {tstop:.12g} 0)")
    deck.append(f"xdut {' '.join(nodes)} {cell.name}")
    deck.append(f"cload {cell.output.lower()} 0 {condition.load:g}")
    deck += nodeset_lines(cell.output.lower(), level)

    deck += [".control", "set num_threads=1"]
    for index, point in enumerate(points):
        for position, number in enumerate(order):
            arc = arcs[number]
            if index and not position:
                deck += [f"alterparam {width_parameter(name)}={point[name]:g}" for name in swept]
            if (index and not position) or held_level(arc, vdd) != level:
                level = held_level(arc, vdd)
                deck += held_lines(level)
            for pin in cell.inputs:
                values = _pwl(arc, pin, vdd, stimulus, tstop, condition.ramp)
                deck.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(values)} ]")
            deck.append(f"tran {PRINT_STEP:g} {tstop:.12g} 0 {MAX_STEP:g}")
            deck += _measure_lines(arc, vdd, stimulus.edge, tstop, node)
            deck.append(f"echo {MARK} point={index} arc={number}"
                        " delay=$&delay slew=$&slew hold=$&hold left=$&left" + (" node=$&node" if node else ""))
            deck.append("destroy all")
    deck += [".endc", ".end", ""]
    return write_spice_deck(run_dir, deck)


def point_label(point):
    return " ".join(f"{name}={width:g}" for name, width in sorted(point.items())) or "as drawn"


def check_hold(arc, extreme, vdd, where):
    moved = extreme >= vdd / 2 if arc.edge == "rise" else extreme <= vdd / 2
    if moved:
        raise SweepError(f"{where}: {arc.output} left its held level {held_level(arc, vdd):g} V before the edge"
                         f" ({extreme:.3g} V against a {vdd / 2:g} V threshold)")


def parse_results(output, cell, corner, arcs, points, condition, node=None, stimulus=Stimulus()):
    try:
        marks = read_marks(output, MARK)
    except SweepError as error:
        raise SweepError(f"{cell.name} at {corner.name}: {error}") from None
    found = {}
    for fields in marks:
        try:
            found[int(fields["point"]), int(fields["arc"])] = fields
        except (KeyError, ValueError):
            raise SweepError(f"{cell.name} at {corner.name}: garbled ngspice result {fields}") from None

    tstop = stimulus.tstop(condition)
    results = {}
    for index, point in enumerate(points or [{}]):
        for number, arc in enumerate(arcs):
            where = f"{cell.name} at {corner.name}, point {point_label(point)}, arc {arc.name}"
            fields = found.get((index, number))
            if fields is None:
                errors = "; ".join(ngspice_errors(output)) or "no result line"
                raise SweepError(f"{where}: ngspice stopped ({errors})")
            try:
                left = read_number(fields, "left", where)
                if left > PRINT_STEP:
                    raise SweepError(f"{where}: transient stopped {left:g} s before its end at {tstop:g} s")
                hold = read_number(fields, "hold", where)
                check_hold(arc, hold, corner.vdd, where)
                delay = read_number(fields, "delay", where)
                slew = read_number(fields, "slew", where)
                reached = read_number(fields, "node", where) if node else None
            except SweepError as error:
                errors = ngspice_errors(output)
                raise SweepError(f"{error} ({'; '.join(errors)})" if errors else str(error)) from None
            if delay <= 0 or slew <= 0:
                raise SweepError(f"{where}: non-positive delay {delay:g} s or slew {slew:g} s")
            results[index, arc.name] = Measurement(delay, slew, reached, hold)
    return results


def simulate(cell, corner, points, arcs=None, condition=None, run_root=RUN_ROOT, pdk=None, node=None,
             stimulus=Stimulus()):
    arcs = arcs or cell_arcs(cell)
    condition = condition or balance_condition()
    points = points or [{}]
    if not stimulus.settled and not stimulus.edge - stimulus.side >= condition.ramp:
        raise SweepError(f"a hold of {(stimulus.edge - stimulus.side) * 1e9:g} ns is shorter than"
                         f" the {condition.ramp * 1e9:.3g} ns input ramp")
    for arc in arcs:
        missing = [pin for pin in cell.inputs if pin not in dict(arc.start)]
        if missing:
            raise SweepError(f"arc {arc.name} sets no starting level for {', '.join(missing)}")
    for point in points:
        if sorted(point) != sorted(points[0]):
            raise SweepError("every point must size the same devices")
        for name, width in point.items():
            check_width(cell, name, width)
    run_dir = new_run_dir(f"{cell.name}-{corner.name}", run_root)
    deck = write_deck(cell, corner, arcs, points, condition, run_dir, pdk, node, stimulus)
    output, status = run_ngspice(deck)
    results = parse_results(output, cell, corner, arcs, points, condition, node, stimulus)
    check_status(status, output, f"{cell.name} at {corner.name}")
    return results


def sweep(cell, corners, points, arcs=None, condition=None, run_root=RUN_ROOT, pdk=None, node=None,
          stimulus=Stimulus()):
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {corner.name: pool.submit(simulate, cell, corner, points, arcs, condition, run_root, pdk, node,
                                         stimulus)
                for corner in corners}
        return {name: job.result() for name, job in jobs.items()}


# balance

def ratio_groups(arcs):
    groups = {}
    for arc in arcs:
        groups.setdefault((arc.pin, arc.output, arc.sense), []).append(arc)
    found = []
    for (pin, output, sense), members in groups.items():
        label = f"{pin}->{output}" + (" negative" if sense == "negative_unate" else "")
        rises = [arc for arc in members if arc.edge == "rise"]
        falls = [arc for arc in members if arc.edge == "fall"]
        if not rises or not falls:
            raise SweepError(f"arc {label} is one-sided: it has no {'fall' if rises else 'rise'}")
        found.append((label, rises, falls))
    return found


# each edge is taken in its slowest side state
def arc_ratios(results, arcs, index=0):
    rows = []
    for label, rises, falls in ratio_groups(arcs):
        rise = max(rises, key=lambda arc: results[index, arc.name].delay)
        fall = max(falls, key=lambda arc: results[index, arc.name].delay)
        rows.append(Ratio(label, rise.name, fall.name,
                          results[index, rise.name].delay, results[index, fall.name].delay))
    return rows


def imbalance(ratio):
    return max(ratio, 1.0 / ratio)


def worst_ratio(ratios):
    if not ratios:
        raise SweepError("no ratios to judge")
    return max(ratios, key=imbalance)


def in_band(ratio, band):
    low, high = band
    return low - 1e-9 <= ratio <= high + 1e-9


def passes(candidate, bands):
    return all(in_band(ratio, bands[corner]) for corner, ratios in candidate.ratios.items()
               for ratio in ratios)


def choose(candidates, bands, corner="tt_025C_1v80"):
    passing = [candidate for candidate in candidates if passes(candidate, bands)]
    if not passing:
        return None

    # balance is compared to four places of log ratio, so that the narrower of two near-equal points wins
    def rank(candidate):
        spread = max(abs(math.log(ratio)) for ratio in candidate.ratios[corner])
        return candidate.folded, round(spread, 4), candidate.width

    return min(passing, key=rank)


# switch figures

def switch_figures(corner, condition, run_root=RUN_ROOT, pdk=None, width=1.0,
                   nfet_model=NFET_MODEL, pfet_model=PFET_MODEL):
    small, large = 10e-15 * width, 20e-15 * width
    vdd = corner.vdd
    ramp = condition.ramp
    tstop = EDGE_START + ramp + 3e-9
    rising = f"pwl(0 0 {EDGE_START:g} 0 {EDGE_START + ramp:g} {vdd:g})"
    falling = f"pwl(0 {vdd:g} {EDGE_START:g} {vdd:g} {EDGE_START + ramp:g} 0)"
    nfet = f"{nfet_model} w={width:g} l=0.15"
    pfet = f"{pfet_model} w={width:g} l=0.15"

    deck = [f"* switch figures at {corner.name}"] + model_header(corner, pdk) + [
        f"vsupply vpwr 0 {vdd:g}",
        f"vgn gn 0 {rising}",
        f"vgp gp 0 {falling}",
        f"xn1 dn1 gn 0 0 {nfet}", f"cn1 dn1 0 {small:g}",
        f"xn2 dn2 gn 0 0 {nfet}", f"cn2 dn2 0 {large:g}",
        f"xp1 dp1 gp vpwr vpwr {pfet}", f"cp1 dp1 0 {small:g}",
        f"xp2 dp2 gp vpwr vpwr {pfet}", f"cp2 dp2 0 {large:g}",
        f".ic v(dn1)={vdd:g} v(dn2)={vdd:g} v(dp1)=0 v(dp2)=0",
        f"vqgn qgn 0 {rising}", f"xng 0 qgn 0 0 {nfet}",
        f"vqgp qgp 0 {falling}", f"xpg vpwr qgp vpwr vpwr {pfet}",
        f"vqdn qdn 0 {rising}", f"xnd qdn 0 0 0 {nfet}",
        f"vqdp qdp 0 {falling}", f"xpd qdp vpwr vpwr vpwr {pfet}",
        ".control", "set num_threads=1",
        f"tran {PRINT_STEP:g} {tstop:g} 0 {MAX_STEP:g}",
        f"meas tran dn1 trig v(gn) val={vdd / 2:g} rise=1 targ v(dn1) val={vdd / 2:g} fall=1",
        f"meas tran dn2 trig v(gn) val={vdd / 2:g} rise=1 targ v(dn2) val={vdd / 2:g} fall=1",
        f"meas tran dp1 trig v(gp) val={vdd / 2:g} fall=1 targ v(dp1) val={vdd / 2:g} rise=1",
        f"meas tran dp2 trig v(gp) val={vdd / 2:g} fall=1 targ v(dp2) val={vdd / 2:g} rise=1",
        f"meas tran qgn integ i(vqgn) from=0 to={tstop:g}",
        f"meas tran qgp integ i(vqgp) from=0 to={tstop:g}",
        f"meas tran qdn integ i(vqdn) from=0 to={tstop:g}",
        f"meas tran qdp integ i(vqdp) from=0 to={tstop:g}",
        f"echo {MARK} dn1=$&dn1 dn2=$&dn2 dp1=$&dp1 dp2=$&dp2"
        " qgn=$&qgn qgp=$&qgp qdn=$&qdn qdp=$&qdp",
        ".endc", ".end", "",
    ]
    path = write_spice_deck(new_run_dir(f"switch-{corner.name}", run_root), deck)
    output, status = run_ngspice(path)

    where = f"switch figures of {nfet_model} and {pfet_model} at {corner.name}"
    marks = read_marks(output, MARK)
    if len(marks) != 1:
        errors = "; ".join(ngspice_errors(output)) or "no result line"
        raise SweepError(f"{where}: ngspice stopped ({errors})")
    value = {key: read_number(marks[0], key, where) for key in
             ("dn1", "dn2", "dp1", "dp2", "qgn", "qgp", "qdn", "qdp")}
    check_status(status, output, where)

    # the delay difference between two loads cancels the edge and self-loading
    figures = {}
    for kind, tag in (("nfet", "n"), ("pfet", "p")):
        resistance = (value[f"d{tag}2"] - value[f"d{tag}1"]) / (math.log(2) * (large - small))
        figures[kind] = {
            "resistance": resistance * width,
            "offset": value[f"d{tag}1"] - math.log(2) * resistance * small,
            "gate": abs(value[f"qg{tag}"]) / vdd / width,
            "drain": abs(value[f"qd{tag}"]) / vdd / width,
        }
    return figures


# command line

def parse_widths(text):
    widths = {}
    for item in filter(None, text.split(",")):
        name, equals, value = item.partition("=")
        if not equals:
            raise SweepError(f"--set expects NAME=WIDTH, got {item!r}")
        try:
            widths[name.strip()] = float(value)
        except ValueError:
            raise SweepError(f"--set width {value!r} is not a number") from None
    return widths


def parse_grid(text):
    names, equals, values = text.partition("=")
    if not equals:
        raise SweepError(f"--grid expects NAME[+NAME]=VALUES, got {text!r}")
    try:
        if ":" in values:
            start, stop, step = (float(part) for part in values.split(":"))
            count = int(round((stop - start) / step)) + 1
            if count < 1:
                raise ValueError
            widths = [round(start + step * number, 4) for number in range(count)]
        else:
            widths = [float(value) for value in values.split(",")]
    except ValueError:
        raise SweepError(f"--grid values must be a comma list or START:STOP:STEP, got {values!r}") from None
    return names.split("+"), widths


def grid_points(fixed, grids):
    axes = [[{name: width for name in names} for width in widths] for names, widths in grids]
    points = []
    for combination in itertools.product(*axes) if axes else [()]:
        point = dict(fixed)
        for part in combination:
            point.update(part)
        points.append(point)
    return points


def _complete(cell, point, names):
    return {name: point.get(name, cell.devices[name].width) for name in names}


def print_table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(str(value).rjust(width) for value, width in zip(row, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.sweep")
    parser.add_argument("netlist", nargs="?")
    parser.add_argument("--output", help="output pin, for a netlist without *.PININFO")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--set", dest="fixed", action="append", default=[])
    parser.add_argument("--grid", action="append", default=[])
    parser.add_argument("--node")
    parser.add_argument("--hold-ns", type=float, metavar="NS",
                        help="start from each arc's start vector, move the side inputs and hold NS before"
                             " the edge, instead of starting from DC")
    logic = parser.add_mutually_exclusive_group()
    logic.add_argument("--threshold", metavar="EXPRESSION",
                       help="set function of a threshold gate not in cells/functions.toml")
    logic.add_argument("--logic", metavar="EXPRESSION",
                       help="function of a combinational cell not in cells/functions.toml")
    parser.add_argument("--switch-figures", action="store_true")
    parser.add_argument("--nfet-model", default=NFET_MODEL)
    parser.add_argument("--pfet-model", default=PFET_MODEL)
    arguments = parser.parse_args(argv)

    try:
        corners = select_corners(arguments.corner)
        condition = balance_condition()
        started = time.monotonic()

        if arguments.switch_figures:
            models = {"nfet": arguments.nfet_model, "pfet": arguments.pfet_model}
            rows = [("corner", "model", "R kohm.um", "t0 ps", "Cg fF/um", "Cd fF/um")]
            for corner in corners:
                figures = switch_figures(corner, condition, nfet_model=models["nfet"],
                                         pfet_model=models["pfet"])
                for kind, figure in figures.items():
                    rows.append((corner.name, models[kind], f"{figure['resistance'] / 1e3:.2f}",
                                 f"{figure['offset'] * 1e12:.1f}",
                                 f"{figure['gate'] * 1e15:.3f}", f"{figure['drain'] * 1e15:.3f}"))
            print_table(rows)
            print(f"elapsed {time.monotonic() - started:.1f} s")
            return 0

        if not arguments.netlist:
            raise SweepError("a netlist is required")
        cell = read_cell(arguments.netlist, arguments.output)
        fixed = {}
        for text in arguments.fixed:
            fixed.update(parse_widths(text))
        grids = [parse_grid(text) for text in arguments.grid]
        sized = list(dict.fromkeys(list(fixed) + [name for names, _ in grids for name in names]))
        for name in sized:
            if name not in cell.devices:
                raise SweepError(f"{cell.name} has no sized device {name}")
        points = [_complete(cell, point, sized) for point in grid_points(fixed, grids)]

        function = None
        if arguments.threshold is not None:
            function = make_function(cell.name, "threshold", arguments.threshold, cell.inputs, cell.output)
        elif arguments.logic is not None:
            function = make_function(cell.name, "logic", arguments.logic, cell.inputs, cell.output)
        arcs = cell_arcs(cell, function)
        labels = [label for label, _, _ in ratio_groups(arcs)]
        bands = ratio_bands()
        for corner in corners:
            if corner.name not in bands:
                raise SweepError(f"no ratio band for corner {corner.name}")
        stimulus = Stimulus() if arguments.hold_ns is None else hold_stimulus(arguments.hold_ns * 1e-9)
        results = sweep(cell, corners, points, arcs, condition, node=arguments.node, stimulus=stimulus)
        elapsed = time.monotonic() - started
    except (SweepError, FunctionError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    candidates = []
    summary = [tuple(sized) + ("folded",) + tuple(
        f"{corner.name[:2]} {label}" for corner in corners for label in labels) + ("in band",)]
    for index, point in enumerate(points):
        ratios = {corner.name: [row.ratio for row in arc_ratios(results[corner.name], arcs, index)]
                  for corner in corners}
        folded = any(is_folded(cell.devices[name].kind, width) for name, width in point.items())
        candidate = Candidate(index, folded, sum(point.values()), ratios)
        candidates.append(candidate)
        summary.append(tuple(f"{point[name]:.2f}" for name in sized) + ("yes" if folded else "no",)
                       + tuple(f"{ratio:.3f}" for corner in corners for ratio in ratios[corner.name])
                       + ("yes" if passes(candidate, bands) else "no",))

    chosen = 0
    if len(points) > 1:
        print_table(summary)
        print()
        names = [corner.name for corner in corners]
        best = choose(candidates, bands, "tt_025C_1v80" if "tt_025C_1v80" in names else names[0])
        if best is None:
            print("no point meets the ratio bands at every corner")
            return 1
        chosen = best.label
        print(f"chosen: {point_label(points[chosen])}")

    node = arguments.node
    rows = [("arc", "corner", "rise ps", "fall ps", "ratio", "band")
            + ((f"{node} in rise ps", f"{node} in fall ps") if node else ())]
    for corner in corners:
        for ratio in arc_ratios(results[corner.name], arcs, chosen):
            verdict = "in" if in_band(ratio.ratio, bands[corner.name]) else "OUT"
            row = (ratio.label, corner.name, f"{ratio.rise * 1e12:.1f}", f"{ratio.fall * 1e12:.1f}",
                   f"{ratio.ratio:.3f}", verdict)
            if node:
                row += tuple(f"{results[corner.name][chosen, name].node * 1e12:.1f}"
                             for name in (ratio.rise_arc, ratio.fall_arc))
            rows.append(row)
    print_table(rows)
    start = "DC start" if stimulus.settled else f"{arguments.hold_ns:g} ns hold"
    print(f"{len(points)} point(s), {len(corners)} corner(s), {start}, elapsed {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
