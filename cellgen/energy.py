import argparse
import itertools
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from cellgen.characterise import circuit_lines, cores, dc_lines, load_cell
from cellgen.liberty import LibertyError, read_grid
from cellgen.spice import (SpiceError, check_status, new_run_dir, ngspice_errors, pdk_root, read_marks,
                           read_number, run_ngspice, select_corners, write_deck)
from cellgen.sweep import initial_levels

ROOT = Path(__file__).resolve().parents[1]
RUN_ROOT = ROOT / "build" / "energy"
LIB_DIR = ROOT / "lib"
COMMAND = "python -m cellgen.energy"
MARK = "@energy"

# each pin's rise plus fall internal energy must lie within this factor of
# rise_power plus fall_power, as sign-off holds it at one grid point
FACTOR = 1.35

# stimulus, seconds: the Liberty's own (a straight ramp from a DC start), with
# a run that lasts 2 ns plus 150 kohm times the load after the ramp
EDGE_START = 1e-9
SETTLE = 2e-9
SETTLE_RESISTANCE = 150e3
MAX_STEP = 10e-12
PRINT_STEP = 1e-12
END_GUARD = 1e-12

# a run has settled when X ends this share of the supply from its rail and
# the supply's charge over the last TAIL_SHARE of the run after the ramp,
# beyond the settled leakage, stands for less than TAIL_LIMIT of the arc's
# energy; otherwise the bench cannot decide
SETTLED_LEVEL = 1e-4
TAIL_SHARE = 0.1
TAIL_LIMIT = 0.01


EnergyError = SpiceError


@dataclass(frozen=True)
class Finding:
    corner: str
    pin: str
    transition: float
    load: float
    simulated: float
    tables: float

    @property
    def ratio(self):
        return self.simulated / self.tables

    @property
    def spread(self):
        return max(self.ratio, 1 / self.ratio)

    def text(self):
        return (f"{self.corner} pin {self.pin} at {self.transition:g} ns, {self.load:g} pF: re-simulated"
                f" {self.simulated:.3f} fJ, rise_power plus fall_power {self.tables:.3f} fJ, ratio {self.ratio:.3f}")


# the Liberty's tables

def _name(value):
    # quoted names come back as EscapedString, bare ones as str
    return getattr(value, "value", value)


def liberty_energy(path, cell, output, pins, grid):
    # rise_power plus fall_power of each pin, fJ, on the index grid
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"Liberty not found: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise EnergyError(f"{path}: unreadable Liberty: {str(error).splitlines()[0]}") from None
    where = f"{path}, cell {cell}"
    cells = [group for group in library.get_groups("cell") if _name(group.args[0]) == cell]
    outputs = [group for group in cells[0].get_groups("pin") if _name(group.args[0]) == output] if cells else []
    if len(cells) != 1 or len(outputs) != 1:
        raise EnergyError(f"{where}: {len(cells)} cells and {len(outputs)} pins {output}, need one each")
    sums = {}
    for pin in pins:
        groups = [group for group in outputs[0].get_groups("internal_power")
                  if _name(group["related_pin"]) == pin]
        if len(groups) != 1:
            raise EnergyError(f"{where}: {len(groups)} internal_power groups related to {pin}, need one")
        tables = [_table(groups[0].get_groups(kind), grid, f"{where}, {pin} {kind}")
                  for kind in ("rise_power", "fall_power")]
        sums[pin] = [[(rise + fall) * 1e3 for rise, fall in zip(*rows)] for rows in zip(*tables)]
    return sums


def _table(groups, grid, where):
    if len(groups) != 1:
        raise EnergyError(f"{where}: {len(groups)} groups, need one")
    group = groups[0]
    try:
        index_1, index_2 = (tuple(float(value) for value in group.get_array(key)[0]) for key in ("index_1", "index_2"))
        values = [[float(value) for value in row] for row in group.get_array("values")]
    except Exception:
        raise EnergyError(f"{where}: no readable index_1, index_2 and values") from None
    if not (_same(index_1, grid.transitions) and _same(index_2, grid.loads)):
        raise EnergyError(f"{where}: not on the characterisation grid")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise EnergyError(f"{where}: not {len(index_1)} by {len(index_2)}")
    return values


def _same(index, values):
    return len(index) == len(values) and all(abs(a - b) <= 1e-9 * max(1.0, abs(b)) for a, b in zip(index, values))


# deck

def arc_block(cell, number, arc, vdd):
    pin, output = arc.pin.lower(), cell.output.lower()
    before = {name: level * vdd for name, level in initial_levels(arc).items()}
    after = dict(before, **{arc.pin: vdd - before[arc.pin]})
    held = 0.0 if arc.edge == "rise" else vdd
    # the settled state after the edge first, so that the transients start from
    # the held level set last
    lines = dc_lines(cell, after, vdd - held,
                     f"echo {MARK} kind=settled arc={number} state=after current=$&current level=$&level")
    lines += dc_lines(cell, before, held,
                      f"echo {MARK} kind=settled arc={number} state=before current=$&current level=$&level")
    lines += [
        "let i = 0",
        "while i < length(transitions)",
        "  let ramp = transitions[i] / 0.6",
        f"  let t1 = {EDGE_START:g} + ramp",
        f"  alter @v{pin}[pwl] = [ 0 {before[arc.pin]:g} {EDGE_START:g} {before[arc.pin]:g} $&t1 {after[arc.pin]:g} ]",
        "  let j = 0",
        "  while j < length(loads)",
        "    let load = loads[j]",
        "    alter @cload[capacitance] = $&load",
        f"    let tstop = t1 + {SETTLE:g} + load * {SETTLE_RESISTANCE:g}",
        f"    let tend = tstop - {END_GUARD:g}",
        f"    let tail = tend - {TAIL_SHARE:g} * (tend - t1)",
        f"    tran {PRINT_STEP:g} $&tstop 0 {MAX_STEP:g}",
        f"    meas tran charge integ i(vsupply) from={EDGE_START:g} to=$&tend",
        "    meas tran tailcharge integ i(vsupply) from=$&tail to=$&tend",
        f"    meas tran cross when v({output})={vdd / 2:g} {arc.edge}=1",
        f"    meas tran level find v({output}) at=$&tend",
        f"    echo {MARK} kind=arc arc={number} i=$&i j=$&j charge=$&charge tailcharge=$&tailcharge"
        f" cross=$&cross level=$&level start={EDGE_START:g} tail=$&tail stop=$&tend load=$&load",
        "    destroy all",
        "    let j = j + 1",
        "  end",
        "  let i = i + 1",
        "end",
    ]
    return lines


def bench_deck(cell, arcs, corner, grid, run_dir, pdk=None):
    deck = circuit_lines(f"{cell.name} energy at {corner.name}", cell, corner, grid, pdk)
    for number, arc in enumerate(arcs):
        deck += arc_block(cell, number, arc, corner.vdd)
    deck += [".endc", ".end", ""]
    return write_deck(run_dir, deck)


# results

def arc_energies(output, arcs, grid, vdd, label):
    # each arc's internal energy in fJ at every grid point, from settled runs
    try:
        marks = read_marks(output, MARK)
    except SpiceError as error:
        raise EnergyError(f"{label}: {error}") from None
    settled, runs = {}, {}
    for fields in marks:
        try:
            if fields.get("kind") == "settled":
                settled[int(fields["arc"]), fields["state"]] = fields
            elif fields.get("kind") == "arc":
                runs[int(fields["arc"]), int(float(fields["i"])), int(float(fields["j"]))] = fields
            else:
                raise KeyError("kind")
        except (KeyError, ValueError):
            raise EnergyError(f"{label}: garbled ngspice result {fields}") from None

    def stopped(where):
        errors = "; ".join(ngspice_errors(output)) or "no result line"
        return EnergyError(f"{where}: ngspice stopped ({errors})")

    energies = {}
    for number, arc in enumerate(arcs):
        rail = vdd if arc.edge == "rise" else 0.0
        quiet = {}
        for state, level in (("before", vdd - rail), ("after", rail)):
            where = f"{label}, arc {arc.name}, settled state {state} the edge"
            fields = settled.get((number, state))
            if fields is None:
                raise stopped(where)
            if abs(read_number(fields, "level", where) - level) > SETTLED_LEVEL * vdd:
                raise EnergyError(f"{where}: {arc.output} settled at {read_number(fields, 'level', where):.4g} V,"
                                  f" not {level:g} V")
            quiet[state] = read_number(fields, "current", where)
        for row, column in itertools.product(range(len(grid.transitions)), range(len(grid.loads))):
            where = (f"{label}, arc {arc.name}, transition {grid.transitions[row]:g} ns,"
                     f" load {grid.loads[column]:g} pF")
            fields = runs.get((number, row, column))
            if fields is None:
                raise stopped(where)
            energies[number, row, column] = _energy(fields, arc, vdd, rail, quiet, where)
    return energies


def _energy(fields, arc, vdd, rail, quiet, where):
    value = {key: read_number(fields, key, where)
             for key in ("charge", "tailcharge", "cross", "level", "start", "tail", "stop", "load")}
    if abs(value["level"] - rail) > SETTLED_LEVEL * vdd:
        raise EnergyError(f"{where}: not settled, {arc.output} ended at {value['level']:.6g} V, not {rail:g} V")
    if not value["start"] < value["cross"] < value["stop"]:
        raise EnergyError(f"{where}: {arc.output} crosses half the supply outside the run")
    leakage = (quiet["before"] * (value["cross"] - value["start"])
               + quiet["after"] * (value["stop"] - value["cross"]))
    energy = -vdd * (value["charge"] - leakage)
    if arc.edge == "rise":
        energy -= value["load"] * vdd * vdd
    tail = -vdd * (value["tailcharge"] - quiet["after"] * (value["stop"] - value["tail"]))
    if abs(tail) > TAIL_LIMIT * abs(energy):
        raise EnergyError(f"{where}: not settled, the supply still delivers {tail * 1e15:.3g} fJ beyond leakage"
                          f" over the last {TAIL_SHARE:g} of the run, against {energy * 1e15:.3g} fJ for the edge")
    return energy * 1e15


def pin_findings(energies, arcs, tables, grid, corner):
    # per pin and grid point, the most any rise arc and any fall arc draws,
    # against the tables
    findings = []
    for pin in sorted(tables):
        for row, column in itertools.product(range(len(grid.transitions)), range(len(grid.loads))):
            total = 0.0
            for edge in ("rise", "fall"):
                numbers = [number for number, arc in enumerate(arcs) if arc.pin == pin and arc.edge == edge]
                if not numbers:
                    raise EnergyError(f"{corner}: pin {pin} has no {edge} arc")
                total += max(energies[number, row, column] for number in numbers)
            table = tables[pin][row][column]
            if total <= 0 or table <= 0:
                raise EnergyError(f"{corner}: pin {pin} at {grid.transitions[row]:g} ns, {grid.loads[column]:g} pF:"
                                  f" non-positive energy (re-simulated {total:.3g} fJ, tables {table:.3g} fJ)")
            findings.append(Finding(corner, pin, grid.transitions[row], grid.loads[column], total, table))
    return findings


# runs

def run_corner(name, corner, grid, lib_dir=LIB_DIR, run_root=RUN_ROOT, netlist=None, pdk=None):
    cell, function, arcs, _ = load_cell(name, netlist)
    tables = liberty_energy(Path(lib_dir) / f"igneous_ncl__{corner.name}.lib", name, cell.output,
                            function.inputs, grid)
    label = f"{name} at {corner.name}"
    run_dir = new_run_dir(f"{name}-{corner.name}", run_root)
    output, status = run_ngspice(bench_deck(cell, arcs, corner, grid, run_dir, pdk))
    energies = arc_energies(output, arcs, grid, corner.vdd, label)
    check_status(status, output, label)
    return pin_findings(energies, arcs, tables, grid, corner.name)


def bench(names, corners, lib_dir=LIB_DIR, run_root=RUN_ROOT, jobs=None, netlists=None, pdk=None):
    grid = read_grid(pdk or pdk_root())
    runs = [(name, corner) for corner in corners for name in names]
    with ThreadPoolExecutor(max_workers=max(1, min(len(runs), jobs or cores()))) as pool:
        futures = [pool.submit(run_corner, name, corner, grid, lib_dir, run_root, (netlists or {}).get(name), pdk)
                   for name, corner in runs]
        return [finding for future in futures for finding in future.result()]


def report(findings):
    # the worst point of each cell's pin and corner, every point past the
    # factor, and the worst of all last; exit status 1 when any is past
    if not findings:
        raise EnergyError("no grid point was compared")
    lines = []
    worst = {}
    for finding in findings:
        key = (finding.corner, finding.pin)
        if key not in worst or finding.spread > worst[key].spread:
            worst[key] = finding
    for key in sorted(worst):
        lines.append(f"worst {worst[key].text()}")
    past = [finding for finding in findings if finding.spread > FACTOR]
    lines += [f"past {finding.text()}" for finding in past]
    overall = max(findings, key=lambda finding: finding.spread)
    verdict = "FAIL" if past else "PASS"
    lines.append(f"energy {verdict}: {len(past)} of {len(findings)} points past a factor of {FACTOR:g};"
                 f" worst {overall.spread:.3f} ({overall.corner} pin {overall.pin})")
    return lines, 1 if past else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="each pin's rise plus fall internal energy from"
                                     " settled runs, against the Liberty's rise_power plus fall_power")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--lib-dir", default=str(LIB_DIR))
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        findings = bench(arguments.cells, select_corners(arguments.corner), arguments.lib_dir, jobs=arguments.jobs)
        lines, status = report(findings)
    except (SpiceError, LibertyError, EnergyError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"energy: {time.monotonic() - started:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
