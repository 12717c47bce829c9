import argparse
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cellgen.function import FunctionError, arcs as function_arcs, cell_function
from cellgen.liberty import CellView, LibertyError, Power, Table, Timing, library_text, read_grid
from cellgen.spice import (SpiceError, check_status, held_lines, model_header, new_run_dir, ngspice_errors,
                           nodeset_lines, pdk_root, read_marks, read_number, run_ngspice, select_corners,
                           write_deck)
from cellgen.sweep import GROUND_PINS, SUPPLY_PINS, balance_condition, held_level, initial_levels, read_cell

ROOT = Path(__file__).resolve().parents[1]
RUN_ROOT = ROOT / "build" / "char"
LIB_DIR = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
GENERATOR = "python -m cellgen.characterise"
MARK = "@char"

# stimulus, seconds; a run lasts 2 ns plus 100 kohm times the load after the
# ramp, and must have settled by its end
EDGE_START = 1e-9
SETTLE = 2e-9
SETTLE_RESISTANCE = 100e3
MAX_STEP = 10e-12
PRINT_STEP = 1e-12
LEVEL_MARGIN = 0.1

# a run has settled when X ends this share of the supply from its rail (so the
# load's charge still missing is under 1e-4 of C V) and the supply's charge
# over the last TAIL_SHARE of the run after the ramp, beyond leakage, stands
# for less than TAIL_LIMIT of the arc's energy
SETTLED_MARGIN = 1e-4
TAIL_SHARE = 0.1
TAIL_LIMIT = 0.01

# the last time point can fall a rounding step short of tstop
END_GUARD = 1e-12

LEAKAGE_GMIN = 1e-15

# a pin's capacitance is taken over this window after its edge
CAPACITANCE_WINDOW = 2e-9

CharacteriseError = SpiceError


@dataclass(frozen=True)
class Session:
    cell: object
    function: object
    arcs: tuple
    corner: object
    area: float


@dataclass(frozen=True)
class Point:
    delay: float
    slew: float
    energy: float


# cells

def find_one(pattern, what):
    found = sorted(ROOT.glob(pattern))
    if len(found) != 1:
        raise CharacteriseError(f"{what}: expected one file matching {pattern}, found {len(found)}")
    return found[0]


def lef_area(path, name):
    text = Path(path).read_text()
    macro = re.search(rf"MACRO {re.escape(name)}\b(.*?)END {re.escape(name)}\b", text, re.S)
    if not macro:
        raise CharacteriseError(f"{path}: no MACRO {name}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", macro.group(1))
    if not size:
        raise CharacteriseError(f"{path}: MACRO {name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def load_cell(name, netlist=None):
    schematic = read_cell(find_one(f"cells/*/{name}.cdl", name))
    netlist = Path(netlist) if netlist else EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{name}: extracted netlist not found: {netlist}"
                                f" (signoff extract signoff/ncl.toml {name})")
    cell = read_cell(netlist, schematic.output)
    if cell.name != name:
        raise CharacteriseError(f"{netlist}: .subckt {cell.name} is not {name}")
    if cell.pins != schematic.pins:
        raise CharacteriseError(f"{name}: extracted ports {' '.join(cell.pins)}"
                                f" differ from the schematic's {' '.join(schematic.pins)}")
    try:
        function = cell_function(name, schematic.inputs, schematic.output)
        arcs = tuple(function_arcs(function))
    except FunctionError as error:
        raise CharacteriseError(str(error)) from None
    area = lef_area(find_one(f"cells/*/{name}.lef", name), name)
    return cell, function, arcs, area


# deck

def leakage_states(function):
    states = []
    for values in itertools.product((0, 1), repeat=len(function.inputs)):
        levels = dict(zip(function.inputs, values))
        resolved = function.resolved(levels)
        for held in ((resolved,) if resolved is not None else (0, 1)):
            states.append((levels, held))
    return states


def leakage_when(function, levels, held):
    terms = [pin if levels[pin] else f"!{pin}" for pin in function.inputs]
    if function.resolved(levels) is None:
        terms.append(function.output if held else f"!{function.output}")
    return "&".join(terms)


def _sources(cell, levels):
    return [f"alter @v{pin.lower()}[pwl] = [ 0 {levels[pin]:g} 1 {levels[pin]:g} ]" for pin in cell.inputs]


def settled_lines(cell, arc, vdd, mark, number):
    # the DC points of the arc's state after the edge and before it, at the
    # transients' own gmin, whose supply currents are its leakage; the state
    # before the edge comes last, so that the transients start from its held
    # level
    initial = {name: level * vdd for name, level in initial_levels(arc).items()}
    final = dict(initial, **{arc.pin: vdd - initial[arc.pin]})
    held = held_level(arc, vdd)
    return [line for state, levels, level in (("after", final, vdd - held), ("before", initial, held))
            for line in dc_lines(cell, levels, level, f"echo {mark} kind=settled arc={number} state={state}"
                                                      " current=$&current level=$&level")]


def grid_runs(arc, vdd, resistance, max_step, mark, number, measures):
    # a transient at every transition and load of the grid: the switching
    # input ramps from EDGE_START, and the run lasts SETTLE plus resistance
    # times the load after the ramp; every run measures X at its end, where X
    # crosses half the supply, the supply's charge from the edge and over the
    # run's last TAIL_SHARE, and echoes them with the measures given
    pin, output = arc.pin.lower(), arc.output.lower()
    before = initial_levels(arc)[arc.pin] * vdd
    names = [line.split()[2] for line in measures]
    return [
        "let i = 0",
        "while i < length(transitions)",
        "  let ramp = transitions[i] / 0.6",
        f"  let t1 = {EDGE_START:g} + ramp",
        f"  alter @v{pin}[pwl] = [ 0 {before:g} {EDGE_START:g} {before:g} $&t1 {vdd - before:g} ]",
        "  let j = 0",
        "  while j < length(loads)",
        "    let load = loads[j]",
        "    alter @cload[capacitance] = $&load",
        f"    let tstop = t1 + {SETTLE:g} + load * {resistance:g}",
        f"    let tend = tstop - {END_GUARD:g}",
        f"    let tail = tend - {TAIL_SHARE:g} * (tend - t1)",
        f"    tran {PRINT_STEP:g} $&tstop 0 {max_step:g}",
        f"    meas tran final find v({output}) at=$&tend",
        f"    meas tran cross when v({output})={vdd / 2:g} {arc.edge}=1",
        f"    meas tran charge integ i(vsupply) from={EDGE_START:g} to=$&tend",
        "    meas tran tailcharge integ i(vsupply) from=$&tail to=$&tend",
    ] + [f"    {line}" for line in measures] + [
        f"    echo {mark} kind=arc arc={number} i=$&i j=$&j"
        + "".join(f" {name}=$&{name}" for name in names)
        + f" final=$&final cross=$&cross charge=$&charge tailcharge=$&tailcharge start={EDGE_START:g}"
        " tail=$&tail stop=$&tend load=$&load",
        "    destroy all",
        "    let j = j + 1",
        "  end",
        "  let i = i + 1",
        "end",
    ]


def _timing_block(session, number, arc, max_step):
    vdd = session.corner.vdd
    pin, output = arc.pin.lower(), arc.output.lower()
    low, high = (0.2 * vdd, 0.8 * vdd) if arc.edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    extreme = "max" if arc.edge == "rise" else "min"
    measures = [
        f"meas tran delay trig v({pin}) val={vdd / 2:g} {arc.input_edge}=1"
        f" targ v({output}) val={vdd / 2:g} {arc.edge}=1",
        f"meas tran slew trig v({output}) val={low:g} td={EDGE_START:g} {arc.edge}=1"
        f" targ v({output}) val={high:g} td={EDGE_START:g} {arc.edge}=1",
        f"meas tran held {extreme} v({output}) from=0 to={EDGE_START:g}",
    ]
    return (settled_lines(session.cell, arc, vdd, MARK, number)
            + grid_runs(arc, vdd, SETTLE_RESISTANCE, max_step, MARK, number, measures))


def capacitance_state(function, pin):
    # the fewest other inputs high, and a held level, in which the pin's swing
    # leaves X where it is
    others = [other for other in function.inputs if other != pin]
    vectors = sorted(itertools.product((0, 1), repeat=len(others)), key=lambda values: (sum(values), values))
    for values in vectors:
        levels = dict(zip(others, values))
        for held in (0, 1):
            low, high = dict(levels, **{pin: 0}), dict(levels, **{pin: 1})
            if function.next_state(low, held) == function.next_state(high, held) == held:
                return levels, held
    raise CharacteriseError(f"{function.name}: every state of the other inputs lets {pin} move"
                            f" {function.output}, so its capacitance cannot be measured")


def _capacitance_block(session, number, pin, transition):
    cell, vdd = session.cell, session.corner.vdd
    ramp = transition / 0.6
    falls = EDGE_START + ramp + CAPACITANCE_WINDOW
    stop = falls + ramp + CAPACITANCE_WINDOW
    name = pin.lower()
    levels, held = capacitance_state(session.function, pin)
    lines = held_lines(held * vdd) + _sources(cell, dict({pin: 0.0}, **{other: level * vdd
                                                                       for other, level in levels.items()}))
    lines += [
        f"alter @v{name}[pwl] = [ 0 0 {EDGE_START:g} 0 {EDGE_START + ramp:g} {vdd:g} {falls:g} {vdd:g}"
        f" {falls + ramp:g} 0 ]",
        f"tran {PRINT_STEP:g} {stop:g} 0 {MAX_STEP:g}",
        f"meas tran rising integ i(v{name}) from={EDGE_START:g} to={falls:g}",
        f"meas tran falling integ i(v{name}) from={falls:g} to={stop:g}",
        f"meas tran highest max v({cell.output.lower()}) from=0 to={stop:g}",
        f"meas tran lowest min v({cell.output.lower()}) from=0 to={stop:g}",
        f"echo {MARK} kind=capacitance pin={number} rising=$&rising falling=$&falling"
        f" highest=$&highest lowest=$&lowest held={held}",
        "destroy all",
    ]
    return lines


def dc_lines(cell, levels, held, echo, gmin=None):
    # the DC point of one input vector with X held at a level, in volts; echo
    # prints $&current (the supply's) and $&level (X's)
    option = [f"option gmin={gmin:g}"] if gmin else []
    return held_lines(held) + option + _sources(cell, levels) + [
        "op",
        "let current = i(vsupply)",
        f"let level = v({cell.output.lower()})",
        echo,
        "destroy all",
    ]


def _leakage_block(session, number, levels, held):
    cell, vdd = session.cell, session.corner.vdd
    # gmin's conductances alone draw several times the cell's own leakage, and a
    # reset drops the option again
    return dc_lines(cell, {pin: level * vdd for pin, level in levels.items()}, held * vdd,
                    f"echo {MARK} kind=leakage state={number} current=$&current level=$&level", LEAKAGE_GMIN)


def circuit_lines(title, cell, corner, grid, pdk=None):
    # the models, the cell, its sources and load, and the grid as two vectors
    # at the start of .control
    deck = [f"* {title}"] + model_header(corner, pdk) + [""] + cell.lines + [""]
    nodes = ["0" if pin in GROUND_PINS else "vpwr" if pin in SUPPLY_PINS else pin.lower() for pin in cell.pins]
    deck.append(f"vsupply vpwr 0 {corner.vdd:g}")
    for pin in cell.inputs:
        deck.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    deck.append(f"xdut {' '.join(nodes)} {cell.name}")
    deck.append(f"cload {cell.output.lower()} 0 {grid.loads[0] * 1e-12:g}")
    deck += nodeset_lines(cell.output.lower())
    return deck + [".control", "set num_threads=1",
                   "compose transitions values " + " ".join(f"{value * 1e-9:.10g}" for value in grid.transitions),
                   "compose loads values " + " ".join(f"{value * 1e-12:.10g}" for value in grid.loads)]


def session_deck(session, grid, run_dir, pdk=None, max_step=MAX_STEP):
    cell, corner = session.cell, session.corner
    deck = circuit_lines(f"{cell.name} characterisation at {corner.name}", cell, corner, grid, pdk)

    for number, arc in enumerate(session.arcs):
        deck += _timing_block(session, number, arc, max_step)

    # pin capacitance at the balance point's input transition
    transition = balance_condition().transition
    for number, pin in enumerate(cell.inputs):
        deck += _capacitance_block(session, number, pin, transition)

    for number, (levels, held) in enumerate(leakage_states(session.function)):
        deck += _leakage_block(session, number, levels, held)

    deck += [".endc", ".end", ""]
    return write_deck(run_dir, deck)


# results

def _marks(output, where):
    try:
        return read_marks(output, MARK)
    except SpiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None


def stopped_error(output, where):
    errors = "; ".join(ngspice_errors(output)) or "no result line"
    return CharacteriseError(f"{where}: ngspice stopped ({errors})")


def parse_session(output, session, grid):
    cell, corner, vdd = session.cell, session.corner, session.corner.vdd
    label = f"{cell.name} at {corner.name}"
    marks = _marks(output, label)
    timing, settled, capacitance, leakage = {}, {}, {}, {}
    for fields in marks:
        kind = fields.get("kind")
        try:
            if kind == "arc":
                key = (int(fields["arc"]), int(float(fields["i"])), int(float(fields["j"])))
                timing[key] = fields
            elif kind == "settled":
                settled[int(fields["arc"]), fields["state"]] = fields
            elif kind == "capacitance":
                capacitance[int(fields["pin"])] = fields
            elif kind == "leakage":
                leakage[int(fields["state"])] = fields
            else:
                raise KeyError(kind)
        except (KeyError, ValueError):
            raise CharacteriseError(f"{label}: garbled ngspice result {fields}") from None

    points = {}
    for number, arc in enumerate(session.arcs):
        quiet = settled_currents(settled, number, arc, vdd, label, output)
        for row, column in itertools.product(range(len(grid.transitions)), range(len(grid.loads))):
            where = (f"{label}, arc {arc.name}, transition {grid.transitions[row]:g} ns,"
                     f" load {grid.loads[column]:g} pF")
            fields = timing.get((number, row, column))
            if fields is None:
                raise stopped_error(output, where)
            points[number, row, column] = _arc_point(fields, arc, vdd, quiet, where)

    pins = {}
    for number, pin in enumerate(cell.inputs):
        where = f"{label}, capacitance of {pin}"
        fields = capacitance.get(number)
        if fields is None:
            raise stopped_error(output, where)
        level = read_number(fields, "held", where) * vdd
        swing = max(abs(read_number(fields, key, where) - level) for key in ("highest", "lowest"))
        if swing > LEVEL_MARGIN * vdd:
            raise CharacteriseError(f"{where}: {cell.output} moved while only {pin} switched")
        rising = -read_number(fields, "rising", where) / vdd
        falling = read_number(fields, "falling", where) / vdd
        if rising <= 0 or falling <= 0:
            raise CharacteriseError(f"{where}: non-positive charge ({rising:g}, {falling:g} F)")
        pins[pin] = (rising * 1e12, falling * 1e12)

    states = []
    for number, (levels, held) in enumerate(leakage_states(session.function)):
        where = f"{label}, leakage with {leakage_when(session.function, levels, held)}"
        fields = leakage.get(number)
        if fields is None:
            raise stopped_error(output, where)
        level = read_number(fields, "level", where)
        if abs(level - held * vdd) > LEVEL_MARGIN * vdd:
            raise CharacteriseError(f"{where}: {cell.output} settled at {level:.3g} V, not {held * vdd:g} V")
        power = -read_number(fields, "current", where) * vdd
        if power <= 0:
            raise CharacteriseError(f"{where}: supply delivers no power ({power:g} W)")
        states.append((leakage_when(session.function, levels, held), power * 1e9))
    return points, pins, states


def settled_currents(settled, number, arc, vdd, label, output):
    # the supply currents of the arc's settled states, from their echoed fields
    quiet = {}
    for state, level in (("before", held_level(arc, vdd)), ("after", vdd - held_level(arc, vdd))):
        where = f"{label}, arc {arc.name}, settled state {state} the edge"
        fields = settled.get((number, state))
        if fields is None:
            raise stopped_error(output, where)
        reached = read_number(fields, "level", where)
        if abs(reached - level) > SETTLED_MARGIN * vdd:
            raise CharacteriseError(f"{where}: {arc.output} settled at {reached:.4g} V, not {level:g} V")
        quiet[state] = read_number(fields, "current", where)
    return quiet


def edge_energy(fields, arc, vdd, quiet, where):
    # the internal energy of one edge in J, from a run that must have settled
    value = {key: read_number(fields, key, where)
             for key in ("final", "charge", "tailcharge", "cross", "start", "tail", "stop", "load")}
    rail = vdd if arc.edge == "rise" else 0.0
    if abs(value["final"] - rail) > SETTLED_MARGIN * vdd:
        raise CharacteriseError(f"{where}: {arc.output} ended at {value['final']:.6g} V, not settled at {rail:g} V")
    if not value["start"] < value["cross"] < value["stop"]:
        raise CharacteriseError(f"{where}: {arc.output} crosses half the supply outside the run")
    # the leakage of the state before the edge until X crosses half the
    # supply, and of the state after it from then on
    leakage = quiet["before"] * (value["cross"] - value["start"]) + quiet["after"] * (value["stop"] - value["cross"])
    energy = -vdd * (value["charge"] - leakage)
    if arc.edge == "rise":
        energy -= value["load"] * vdd * vdd
    tail = -vdd * (value["tailcharge"] - quiet["after"] * (value["stop"] - value["tail"]))
    if abs(tail) > TAIL_LIMIT * abs(energy):
        raise CharacteriseError(f"{where}: not settled, the supply still delivers {tail * 1e15:.3g} fJ beyond"
                                f" leakage over the last {TAIL_SHARE:g} of the run, against {energy * 1e15:.3g} fJ"
                                " for the edge")
    return energy


def _arc_point(fields, arc, vdd, quiet, where):
    held = read_number(fields, "held", where)
    expected = 0.0 if arc.edge == "rise" else vdd
    if abs(held - expected) > LEVEL_MARGIN * vdd:
        raise CharacteriseError(f"{where}: {arc.output} sat at {held:.3g} V before the edge, not {expected:g} V")
    energy = edge_energy(fields, arc, vdd, quiet, where)
    delay = read_number(fields, "delay", where)
    slew = read_number(fields, "slew", where)
    if delay <= 0 or slew <= 0:
        raise CharacteriseError(f"{where}: non-positive delay {delay:g} s or slew {slew:g} s")
    return Point(delay, slew, energy)


# tables

def cell_view(session, grid, points, pins, states):
    function, arcs = session.function, session.arcs
    shape = list(itertools.product(range(len(grid.transitions)), range(len(grid.loads))))

    def table(numbers, figure, scale):
        values = [[0.0] * len(grid.loads) for _ in grid.transitions]
        for row, column in shape:
            values[row][column] = max(getattr(points[number, row, column], figure) for number in numbers) * scale
        return Table(tuple(tuple(row) for row in values))

    timings, powers = [], []
    for pin in function.inputs:
        for sense in ("positive_unate", "negative_unate"):
            rises = [n for n, arc in enumerate(arcs) if arc.pin == pin and arc.sense == sense and arc.edge == "rise"]
            falls = [n for n, arc in enumerate(arcs) if arc.pin == pin and arc.sense == sense and arc.edge == "fall"]
            if not rises and not falls:
                continue
            if not rises or not falls:
                raise CharacteriseError(f"{session.cell.name}: {pin} {sense} has only"
                                        f" {'rises' if rises else 'falls'}")
            timings.append(Timing(pin, sense, table(rises, "delay", 1e9), table(falls, "delay", 1e9),
                                  table(rises, "slew", 1e9), table(falls, "slew", 1e9)))
            powers.append(Power(pin, table(rises, "energy", 1e12), table(falls, "energy", 1e12)))
    if len({timing.related_pin for timing in timings}) != len(timings):
        raise CharacteriseError(f"{session.cell.name}: a pin is both positive and negative unate")
    return CellView(session.cell.name, session.area, function, pins, states, timings, powers)


# sessions

def run_session(session, grid, run_root=RUN_ROOT, pdk=None, max_step=MAX_STEP):
    label = f"{session.cell.name} at {session.corner.name}"
    run_dir = new_run_dir(f"{session.cell.name}-{session.corner.name}", run_root)
    deck = session_deck(session, grid, run_dir, pdk, max_step)
    output, status = run_ngspice(deck)
    results = parse_session(output, session, grid)
    check_status(status, output, label)
    return cell_view(session, grid, *results)


def cores():
    return len(os.sched_getaffinity(0))


def characterise(names, corners, run_root=RUN_ROOT, lib_dir=LIB_DIR, jobs=None, netlists=None, pdk=None):
    grid = read_grid(pdk or pdk_root())
    loaded = {name: load_cell(name, (netlists or {}).get(name)) for name in names}
    sessions = [Session(cell, function, arcs, corner, area)
                for corner in corners for cell, function, arcs, area in loaded.values()]
    workers = max(1, min(len(sessions), jobs or cores()))
    print(f"characterise: {len(sessions)} sessions ({len(names)} cells at {len(corners)} corners),"
          f" {workers} at once on {cores()} cores", flush=True)

    def timed(session):
        started = time.monotonic()
        view = run_session(session, grid, run_root, pdk)
        print(f"  {session.cell.name} at {session.corner.name}: {time.monotonic() - started:.1f} s", flush=True)
        return view

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [(session, pool.submit(timed, session)) for session in sessions]
        views = [(session, job.result()) for session, job in jobs]

    written = []
    Path(lib_dir).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        cells = [view for session, view in views if session.corner is corner]
        path = Path(lib_dir) / f"igneous_ncl__{corner.name}.lib"
        path.write_text(library_text(corner, grid, cells, GENERATOR))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--lib-dir", default=str(LIB_DIR))
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        written = characterise(arguments.cells, select_corners(arguments.corner), lib_dir=arguments.lib_dir,
                               jobs=arguments.jobs)
    except (SpiceError, LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    print(f"characterise: {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
