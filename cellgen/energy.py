import argparse
import itertools
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from cellgen.characterise import (circuit_lines, cores, edge_energy, grid_runs, load_cell, settled_currents,
                                  settled_lines, stopped_error)
from cellgen.liberty import LibertyError, read_grid
from cellgen.spice import (SpiceError, check_status, new_run_dir, pdk_root, read_marks,
                           run_ngspice, select_corners, write_deck)

ROOT = Path(__file__).resolve().parents[1]
RUN_ROOT = ROOT / "build" / "energy"
LIB_DIR = ROOT / "lib"
COMMAND = "python -m cellgen.energy"
MARK = "@energy"

# each pin's rise plus fall internal energy must lie within this factor of
# rise_power plus fall_power, as sign-off holds it at one grid point
FACTOR = 1.35

# the Liberty's own stimulus (a straight ramp from a DC start) in runs of
# 2 ns plus 150 kohm times the load after the ramp, which must settle by the
# characteriser's rules; otherwise the bench cannot decide
SETTLE_RESISTANCE = 150e3
MAX_STEP = 10e-12

EnergyError = SpiceError


@dataclass(frozen=True)
class Finding:
    cell: str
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
        return (f"{self.cell} at {self.corner} pin {self.pin} at {self.transition:g} ns, {self.load:g} pF: re-simulated"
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
    return (settled_lines(cell, arc, vdd, MARK, number)
            + grid_runs(arc, vdd, SETTLE_RESISTANCE, MAX_STEP, MARK, number, []))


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

    energies = {}
    for number, arc in enumerate(arcs):
        quiet = settled_currents(settled, number, arc, vdd, label, output)
        for row, column in itertools.product(range(len(grid.transitions)), range(len(grid.loads))):
            where = (f"{label}, arc {arc.name}, transition {grid.transitions[row]:g} ns,"
                     f" load {grid.loads[column]:g} pF")
            fields = runs.get((number, row, column))
            if fields is None:
                raise stopped_error(output, where)
            energies[number, row, column] = edge_energy(fields, arc, vdd, quiet, where) * 1e15
    return energies


def pin_findings(energies, arcs, tables, grid, cell, corner):
    # per pin and grid point, the most any rise arc and any fall arc draws,
    # against the tables
    findings = []
    for pin in sorted(tables):
        for row, column in itertools.product(range(len(grid.transitions)), range(len(grid.loads))):
            total = 0.0
            for edge in ("rise", "fall"):
                numbers = [number for number, arc in enumerate(arcs) if arc.pin == pin and arc.edge == edge]
                if not numbers:
                    raise EnergyError(f"{cell} at {corner}: pin {pin} has no {edge} arc")
                total += max(energies[number, row, column] for number in numbers)
            table = tables[pin][row][column]
            if total <= 0 or table <= 0:
                raise EnergyError(f"{cell} at {corner}: pin {pin} at {grid.transitions[row]:g} ns, {grid.loads[column]:g} pF:"
                                  f" non-positive energy (re-simulated {total:.3g} fJ, tables {table:.3g} fJ)")
            findings.append(Finding(cell, corner, pin, grid.transitions[row], grid.loads[column], total, table))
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
    return pin_findings(energies, arcs, tables, grid, name, corner.name)


def bench(names, corners, lib_dir=LIB_DIR, run_root=RUN_ROOT, jobs=None, netlists=None, pdk=None):
    grid = read_grid(pdk or pdk_root())
    runs = [(name, corner) for corner in corners for name in names]
    with ThreadPoolExecutor(max_workers=max(1, min(len(runs), jobs or cores()))) as pool:
        futures = [pool.submit(run_corner, name, corner, grid, lib_dir, run_root, (netlists or {}).get(name), pdk)
                   for name, corner in runs]
        return [finding for future in futures for finding in future.result()]


def report(findings):
    # the worst point of each cell, corner and pin, every point past the
    # factor, and the worst of all last; exit status 1 when any is past
    if not findings:
        raise EnergyError("no grid point was compared")
    lines = []
    worst = {}
    for finding in findings:
        key = (finding.cell, finding.corner, finding.pin)
        if key not in worst or finding.spread > worst[key].spread:
            worst[key] = finding
    for key in sorted(worst):
        lines.append(f"worst {worst[key].text()}")
    past = [finding for finding in findings if finding.spread > FACTOR]
    lines += [f"past {finding.text()}" for finding in past]
    overall = max(findings, key=lambda finding: finding.spread)
    verdict = "FAIL" if past else "PASS"
    lines.append(f"energy {verdict}: {len(past)} of {len(findings)} points past a factor of {FACTOR:g};"
                 f" worst {overall.spread:.3f} ({overall.cell} at {overall.corner} pin {overall.pin})")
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
    except (SpiceError, LibertyError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"energy: {time.monotonic() - started:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
