import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from cellgen.function import TABLE, FunctionError, arcs as function_arcs, cell_function
from cellgen.spice import (SpiceError, check_status, model_header, new_run_dir, ngspice_errors,
                           run_ngspice, write_deck as write_spice_deck)
from cellgen.sweep import GROUND_PINS, SUPPLY_PINS, SITE, balance_condition, ratio_groups, read_cell

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ncl.toml"
DECK = ROOT / "benches" / "balance.sp"
RUN_ROOT = ROOT / "build" / "balance"
COMMAND = "python -m cellgen.balance"
WORST = "worst_ratio"

# stimulus timing, seconds
EDGE_START = 0.1e-9
SETTLE = 1.6e-9
PRINT_STEP = 1e-12
MAX_STEP = 5e-12

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class BalanceError(RuntimeError):
    pass


# library

def read_config(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"sign-off configuration not found: {path}")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise BalanceError(f"{path}: {error}") from None


def library(path=CONFIG):
    entry = read_config(path).get("library", {})
    cells, schematic = entry.get("cells"), entry.get("schematic")
    if not cells or not isinstance(cells, list):
        raise BalanceError(f"{path}: [library] lists no cells")
    if not isinstance(schematic, str) or "{cell}" not in schematic:
        raise BalanceError(f"{path}: [library] schematic must be a path with {{cell}} in it")
    return cells, schematic


def schematic_path(cell, pattern, root=ROOT):
    found = sorted(Path(root).glob(pattern.format(cell=cell)))
    if len(found) != 1:
        raise BalanceError(f"{cell}: {len(found)} schematics match {pattern.format(cell=cell)}, need one")
    return found[0]


# arcs and their ratios

def arc_tag(cell, arc):
    state = "".join(f"{pin}{level}" for pin, level in arc.side_state)
    return "_".join(part for part in (cell, arc.pin, arc.edge, state) if part).lower()


def ratio_name(cell, rises):
    arc = rises[0]
    negative = "_negative" if arc.sense == "negative_unate" else ""
    return f"{cell}_{arc.pin}{negative}_ratio".lower()


def cell_bench(cell, schematic, table=TABLE):
    try:
        netlist = read_cell(schematic)
        function = cell_function(cell, netlist.inputs, netlist.output, table)
        if netlist.name != cell:
            raise BalanceError(f"{schematic}: .subckt {netlist.name} is not {cell}")
        arcs = function_arcs(function)
        groups = ratio_groups(arcs)
    except (FunctionError, SpiceError) as error:
        raise BalanceError(str(error)) from None
    tags = [arc_tag(cell, arc) for arc in arcs]
    if len(set(tags)) != len(tags):
        raise BalanceError(f"{cell}: two arcs share a name in {' '.join(tags)}")
    pairs = [(ratio_name(cell, rises), [arc_tag(cell, arc) for arc in rises],
              [arc_tag(cell, arc) for arc in falls]) for _, rises, falls in groups]
    return netlist, list(zip(tags, arcs)), pairs


# deck

def number(value):
    return f"{value:.7g}"


def slowest(names):
    # ngspice's max takes two arguments
    expression = names[-1]
    for name in reversed(names[:-1]):
        expression = f"max({name}, {expression})"
    return expression


def instance_lines(netlist, tag, arc, condition):
    nets = {pin: f"{tag}_{pin}".lower() for pin in netlist.inputs + [netlist.output]}
    ports = ["0" if pin in GROUND_PINS else "vdd" if pin in SUPPLY_PINS else nets[pin] for pin in netlist.pins]
    rail = {0: "0", 1: "{vdd}"}
    side = dict(arc.side_state)

    lines = []
    for pin in netlist.inputs:
        if pin in side:
            lines.append(f"v{nets[pin]} {nets[pin]} 0 dc {rail[side[pin]]}")
            continue
        before, after = rail[arc.level(pin)], rail[1 - arc.level(pin)]
        end = EDGE_START + condition.ramp
        lines.append(f"v{nets[pin]} {nets[pin]} 0 pwl(0 {before} {number(EDGE_START)} {before}"
                     f" {number(end)} {after})")
    lines.append(f"x{tag} {' '.join(ports)} {netlist.name}")
    lines.append(f"c{tag} {nets[netlist.output]} 0 {number(condition.load)}")

    # each instance holds its own level, so its output gets a .nodeset of its
    # own rather than the shared held_level parameter
    output = nets[netlist.output]
    lines.append(f".nodeset v({output})={rail[0 if arc.edge == 'rise' else 1]}")

    # from a settled start the first crossing is the edge's own, and a start at
    # the wrong level leaves none, so the measure fails and voids the run
    lines.append(f".meas tran {tag} trig v({nets[arc.pin]}) val={{vdd/2}} {arc.input_edge}=1"
                 f" targ v({output}) val={{vdd/2}} {arc.edge}=1")
    return lines


def figure_lines(pairs):
    lines = []
    for name, rises, falls in pairs:
        lines.append(f".meas tran {name} param='{slowest(rises)} / {slowest(falls)}'")
    imbalances = [f"max({name}, 1 / {name})" for name, _, _ in pairs]
    lines.append(f".meas tran {WORST} param='{slowest(imbalances)}'")
    return lines


def library_bench(config=CONFIG, table=TABLE, root=ROOT):
    cells, pattern = library(config)
    return [cell_bench(cell, schematic_path(cell, pattern, root), table) for cell in cells]


def deck_lines(config=CONFIG, table=TABLE, site=SITE, root=ROOT):
    cells = library_bench(config, table, root)
    try:
        condition = balance_condition(site)
    except SpiceError as error:
        raise BalanceError(str(error)) from None
    tstop = EDGE_START + condition.ramp + SETTLE

    lines = [
        "* balance: rise over fall delay of every arc of the library's cells",
        f"* generated by {COMMAND}; edit the generator, not this deck",
        f"* input edge {number(condition.transition * 1e9)} ns from 20 to 80 %, load"
        f" {number(condition.load * 1e12)} pF, each arc from the DC point of its input vector",
        "",
        "vsupply vdd 0 {vdd}",
    ]
    pairs = []
    for netlist, arcs, cell_pairs in cells:
        for tag, arc in arcs:
            lines += ["", f"* {netlist.name} {arc.name}"] + instance_lines(netlist, tag, arc, condition)
        pairs += cell_pairs

    lines += ["", f".tran {number(PRINT_STEP)} {number(tstop)} 0 {number(MAX_STEP)}", ""]
    lines += figure_lines(pairs)
    lines += [".end", ""]
    return lines


def deck_text(config=CONFIG, table=TABLE, site=SITE, root=ROOT):
    return "\n".join(deck_lines(config, table, site, root))


# runs outside sign-off

def measure_names(deck):
    return [line.split()[2].lower() for line in deck.splitlines() if line.lower().startswith(".meas")]


def read_figures(output, names, where):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)

    figures = {}
    for name in names:
        if name not in found:
            errors = "; ".join(ngspice_errors(output)) or "no result line"
            raise BalanceError(f"{where}: no figure {name} ({errors})")
        try:
            value = float(found[name])
        except ValueError:
            raise BalanceError(f"{where}: measure {name} gave {found[name]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BalanceError(f"{where}: measure {name} gave {value:g}")
        figures[name] = value
    return figures


def run_deck(lines, names, where, run_root=RUN_ROOT, label="balance"):
    run_dir = new_run_dir(label, run_root)
    output, status = run_ngspice(write_spice_deck(run_dir, lines))
    figures = read_figures(output, names, where)
    try:
        check_status(status, output, where)
    except SpiceError as error:
        raise BalanceError(str(error)) from None
    return figures


def simulate(corner, netlists, deck=DECK, run_root=RUN_ROOT, pdk=None):
    deck = Path(deck)
    if not deck.is_file():
        raise BalanceError(f"deck not found: {deck}")
    missing = [str(path) for path in netlists if not Path(path).is_file()]
    if missing:
        raise BalanceError(f"netlist not found: {', '.join(missing)}")

    # the models, cells and supply level go after the title line, as in sign-off's runs
    title, *body = deck.read_text().splitlines()
    includes = [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines = [title] + model_header(corner, pdk) + includes + [f".param vdd={corner.vdd:g}"] + body + [""]
    return run_deck(lines, measure_names(deck.read_text()), f"balance at {corner.name}",
                    run_root, f"balance-{corner.name}")


def slowest_edges(figures, pairs):
    return {name: (max(figures[tag] for tag in rises), max(figures[tag] for tag in falls))
            for name, rises, falls in pairs}


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("-o", "--output", default=str(DECK))
    arguments = parser.parse_args(argv)
    try:
        text = deck_text()
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 2
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
