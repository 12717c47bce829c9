import argparse
import itertools
import sys
from dataclasses import dataclass

from cellgen.function import TABLE, FunctionError, cell_function
from cellgen.order import OrderError, parse_cdl
from cellgen.sweep import SweepError, read_cell

GROUND = "VGND"
SUPPLY = "VPWR"
RAILS = (GROUND, SUPPLY)
SHOWN = 4


class NetworkError(Exception):
    pass


@dataclass(frozen=True)
class Mismatch:
    levels: dict
    held: int
    wanted: int
    pull_down: tuple
    pull_up: tuple
    note: str = ""

    def describe(self, internal, output):
        vector = " ".join(f"{pin}={level}" for pin, level in self.levels.items())
        found = []
        for label, path in (("pull-down", self.pull_down), ("pull-up", self.pull_up)):
            found.append(f"{label} {'through ' + ' '.join(path) if path else 'off'}")
        text = (f"{vector}, {output} held {self.held}: {internal} must go to {self.wanted},"
                f" {', '.join(found)}")
        return text + (f" ({self.note})" if self.note else "")


@dataclass
class Result:
    cell: str
    function: str
    vectors: int
    states: int
    mismatches: list
    internal: str
    output: str

    @property
    def passed(self):
        return not self.mismatches


# netlist

def signal_pins(path, subckt):
    try:
        cell = read_cell(path)
    except SweepError as error:
        raise NetworkError(str(error)) from None
    missing = [pin for pin in RAILS if pin not in subckt.pins]
    if missing:
        raise NetworkError(f"{path}: {subckt.name} has no {' or '.join(missing)} port")
    return list(cell.inputs), cell.output


def find_inverter(path, devices, output):
    # the output inverter is the only pair that may touch the output pin
    touching = [device for device in devices if output in (device.drain, device.source)]
    found = {"n": [], "p": []}
    for device in touching:
        other = device.source if device.drain == output else device.drain
        rail = GROUND if device.row == "n" else SUPPLY
        if other != rail or device.gate == output:
            raise NetworkError(f"{device.where}: no output inverter found: {device.name} joins {output}"
                               f" to {other}, not to {rail}")
        found[device.row].append(device)
    if len(found["n"]) != 1 or len(found["p"]) != 1:
        names = " ".join(device.name for device in touching) or "none"
        raise NetworkError(f"{path}: no output inverter found: {output} must be the drain of exactly one"
                           f" nfet to {GROUND} and one pfet to {SUPPLY}, devices on it: {names}")
    nfet, pfet = found["n"][0], found["p"][0]
    if nfet.gate != pfet.gate:
        raise NetworkError(f"{path}: no output inverter found: {nfet.name} and {pfet.name} have gates"
                           f" {nfet.gate} and {pfet.gate}")
    return nfet.gate, (nfet, pfet)


# switch level

def conducts(device, level):
    return level == (1 if device.row == "n" else 0)


def path_to(start, goal, devices):
    previous = {start: None}
    queue = [start]
    while queue:
        net = queue.pop(0)
        if net == goal:
            names = []
            while previous[net] is not None:
                net, device = previous[net]
                names.append(device.name)
            return tuple(reversed(names))
        if net in RAILS and net != start:
            continue
        for device in devices:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == net and there not in previous:
                    previous[there] = (net, device)
                    queue.append(there)
    return ()


def check_state(network, gates, levels, held, wanted, internal):
    on = [device for device in network if conducts(device, gates(device.gate, levels, held))]
    pull_down = path_to(internal, GROUND, [device for device in on if device.row == "n"])
    pull_up = path_to(internal, SUPPLY, [device for device in on if device.row == "p"])
    note = ""
    short = path_to(SUPPLY, GROUND, on)
    if short:
        note = f"{SUPPLY} reaches {GROUND} through {' '.join(short)}"
    else:
        for rail, own in ((GROUND, pull_down), (SUPPLY, pull_up)):
            mixed = path_to(internal, rail, on)
            if mixed and not own:
                note = f"{internal} reaches {rail} only through {' '.join(mixed)}"
    good = bool(pull_down) == (wanted == 0) and bool(pull_up) == (wanted == 1) and not note
    return None if good else Mismatch(dict(levels), held, wanted, pull_down, pull_up, note)


def check_cell(path, cell_name=None, table=TABLE):
    try:
        subckt = parse_cdl(path)
    except OrderError as error:
        raise NetworkError(str(error)) from None
    inputs, output = signal_pins(path, subckt)
    internal, inverter = find_inverter(path, subckt.devices, output)
    if internal in inputs or internal in RAILS:
        raise NetworkError(f"{path}: no output inverter found: its gate is {internal}, a port")

    name = cell_name or subckt.name
    try:
        function = cell_function(name, inputs, output, table)
    except FunctionError as error:
        raise NetworkError(f"{path}: {error}") from None

    network = [device for device in subckt.devices if device not in inverter]
    for device in network:
        if device.gate not in inputs + [output, internal, *RAILS]:
            raise NetworkError(f"{device.where}: {device.name}: gate {device.gate} is neither a port nor"
                               f" {internal}, so its level is unknown")
        for net in (device.drain, device.source):
            if net in inputs:
                raise NetworkError(f"{device.where}: {device.name}: input {net} on a drain or source is"
                                   " outside the switch model")

    # the internal node is the complement of the held output wherever it is a gate
    def gates(net, levels, held):
        if net in levels:
            return levels[net]
        if net == output:
            return held
        if net == internal:
            return 1 - held
        return 1 if net == SUPPLY else 0

    mismatches = []
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    for values in vectors:
        levels = dict(zip(inputs, values))
        for held in (0, 1):
            wanted = 1 - function.next_state(levels, held)
            mismatch = check_state(network, gates, levels, held, wanted, internal)
            if mismatch:
                mismatches.append(mismatch)
    label = name if name == subckt.name else f"{subckt.name} as {name}"
    return Result(label, f"{function.kind} {function.expression}", len(vectors), 2 * len(vectors),
                  mismatches, internal, output)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.network")
    parser.add_argument("cdl", nargs="+")
    parser.add_argument("--function-table", default=str(TABLE))
    parser.add_argument("--cell-name", help="function entry for a schematic whose subckt name differs")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.cdl:
        try:
            result = check_cell(path, arguments.cell_name, arguments.function_table)
        except NetworkError as error:
            print(f"network: {error}", file=sys.stderr)
            status = 2
            continue
        verdict = "pass" if result.passed else f"FAIL, {len(result.mismatches)} state(s) mismatch"
        print(f"{path}: {result.cell}: {result.function}, {result.vectors} vectors, {result.states} states checked, {verdict}")
        for mismatch in result.mismatches[:SHOWN]:
            print(f"  {mismatch.describe(result.internal, result.output)}")
        if len(result.mismatches) > SHOWN:
            print(f"  and {len(result.mismatches) - SHOWN} more")
        if not result.passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
