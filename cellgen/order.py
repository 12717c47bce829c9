from __future__ import annotations

import argparse
import math
import os
import re
import sys
import tempfile
import tomllib
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from importlib import metadata
from pathlib import Path

# model to row
MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
ROWS = ("n", "p")

# widest finger per half row, um
FINGER_MAX = {"n": Fraction("0.65"), "p": Fraction("1.00")}
GRID = Fraction("0.005")
# smallest binned width, um
MIN_WIDTH = Fraction("0.42")
# nets the rails carry, left out of the span
SUPPLIES = frozenset({"VPWR", "VGND"})

# diffusion edges of the template, um
NDIFF_BOTTOM = Fraction("0.235")
PDIFF_TOP = Fraction("2.485")
# two poly contacts stacked in one column: cut, poly enclosure, poly spacing (licon.1, licon.8, poly.2)
TWO_GATE_CONTACTS = 2 * (Fraction("0.17") + Fraction("0.05")) + Fraction("0.21")
# poly contact to n diffusion (licon.14, npc.4) and to p diffusion through psdm (licon.9, psd.5a)
CONTACT_TO_NDIFF = Fraction("0.19")
CONTACT_TO_PDIFF = Fraction("0.11") + Fraction("0.125")
# A misaligned column needs one gate contact for each row between the two
# diffusions, so the n and p fingers of that slot may take up no more than this.
SPLIT_WIDTH_MAX = PDIFF_TOP - NDIFF_BOTTOM - CONTACT_TO_NDIFF - TWO_GATE_CONTACTS - CONTACT_TO_PDIFF

# The budget is a z3 resource count for the whole run, so the result does not
# depend on machine speed. With z3-solver 5.5.0.0 and the break column
# objective th22_1 used 0.36 M and synthetic24 12.6 M, most of it in the span
# descent.
DEFAULT_RLIMIT = 100_000_000
# z3 takes rlimit as an unsigned 32-bit value
RLIMIT_MAX = 2**32 - 1

_NUMBER = re.compile(r"(?:\d+(?:\.\d*)?|\.\d+)\Z")
_REPO = Path(__file__).resolve().parent.parent
_Z3_PIN = re.compile(r"\s*z3[-_.]solver\s*==\s*([^\s;,=]+)\s*(?:;.*)?", re.I | re.S)


class OrderError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: Fraction
    l: Fraction
    where: str  # file:line

    @property
    def row(self) -> str:
        return MODELS[self.model]


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    index: int  # finger index, -1 for an unfolded device
    row: str
    drain: str
    gate: str
    source: str
    width: Fraction

    # tie-break order, fingers by number
    @property
    def key(self) -> tuple[str, int]:
        return (self.device, self.index)


@dataclass(frozen=True)
class Subckt:
    name: str
    pins: tuple[str, ...]
    devices: tuple[Device, ...]
    path: str


def _logical_lines(path: str, text: str):
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise OrderError(f"{path}:{number}: continuation line '+' with nothing to continue")
            current[1] += " " + line[1:]
            continue
        if current is not None:
            yield current[0], current[1]
        current = [number, line]
    if current is not None:
        yield current[0], current[1]


def _um(where: str, device: str, key: str, value: str) -> Fraction:
    if not _NUMBER.match(value):
        raise OrderError(f"{where}: {device}: {key}={value} is not a plain number in um")
    number = Fraction(value)
    if number <= 0:
        raise OrderError(f"{where}: {device}: {key}={value} must be positive")
    return number


def _read_text(path: str, what: str) -> str:
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise OrderError(f"{path}: cannot read the {what}: {reason}") from None


def parse_cdl(path: str | os.PathLike) -> Subckt:
    path = str(path)
    text = _read_text(path, "CDL")
    name = None
    pins: tuple[str, ...] = ()
    start = 0
    ended = False
    devices: list[Device] = []
    seen: dict[str, str] = {}
    for number, line in _logical_lines(path, text):
        where = f"{path}:{number}"
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None:
                raise OrderError(f"{where}: a second .SUBCKT (one per file; the first is at line {start})")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise OrderError(f"{where}: .SUBCKT without a name")
            if any("=" in token for token in tokens[2:]):
                raise OrderError(f"{where}: parameters on .SUBCKT are not supported")
            name, pins, start = tokens[1], tuple(tokens[2:]), number
        elif head == ".ends":
            if name is None or ended:
                raise OrderError(f"{where}: .ENDS without an open .SUBCKT")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != name):
                raise OrderError(f"{where}: .ENDS does not close .SUBCKT {name}")
            ended = True
        elif head[0] in "xm" and len(head) > 1:
            if name is None or ended:
                raise OrderError(f"{where}: device {tokens[0]} outside .SUBCKT ... .ENDS")
            devices.append(_device(where, tokens))
            folded = tokens[0].lower()
            if folded in seen:
                raise OrderError(f"{where}: device {tokens[0]} is already defined at {seen[folded]}")
            seen[folded] = where
        else:
            raise OrderError(f"{where}: cannot parse this line: {line}")
    lines = max(1, len(text.splitlines()))
    if name is None:
        raise OrderError(f"{path}:{lines}: no .SUBCKT in the file")
    if not ended:
        raise OrderError(f"{path}:{lines}: .SUBCKT {name} (line {start}) has no .ENDS")
    if not devices:
        raise OrderError(f"{path}:{start}: .SUBCKT {name} has no devices")
    return Subckt(name, pins, tuple(devices), path)


def _device(where: str, tokens: list[str]) -> Device:
    fields = []
    for index, token in enumerate(tokens):
        if "=" in token:
            fields, params = tokens[:index], tokens[index:]
            break
    else:
        fields, params = tokens, []
    name = tokens[0]
    if len(fields) != 6:
        raise OrderError(
            f"{where}: {name}: expected 'NAME drain gate source bulk model w=W l=L', "
            f"got {len(fields) - 1} fields before the parameters"
        )
    model = fields[5]
    if model not in MODELS:
        raise OrderError(f"{where}: {name}: model {model} is not one of {', '.join(MODELS)}")
    values: dict[str, Fraction] = {}
    for param in params:
        key, _, value = param.partition("=")
        key = key.lower()
        if not key or "=" in value or not value:
            raise OrderError(f"{where}: {name}: cannot parse parameter {param}")
        if key not in ("w", "l"):
            raise OrderError(f"{where}: {name}: unknown parameter {param} (only w= and l= are allowed)")
        if key in values:
            raise OrderError(f"{where}: {name}: parameter {key} given twice")
        values[key] = _um(where, name, key, value)
    for key in ("w", "l"):
        if key not in values:
            raise OrderError(f"{where}: {name}: missing {key}=")
    drain, gate, source, bulk = fields[1:5]
    return Device(name, drain, gate, source, bulk, model, values["w"], values["l"], where)


def fold(devices) -> list[Finger]:
    fingers = []
    for device in devices:
        limit = FINGER_MAX[device.row]
        nf = math.ceil(device.w / limit)
        width = device.w / nf
        if width % GRID:
            raise OrderError(
                f"{device.where}: {device.name}: w={format_um(device.w)} in {nf} finger(s) of at most "
                f"{format_um(limit)} um gives {float(width):g} um, not a multiple of {format_um(GRID)} um"
            )
        if width < MIN_WIDTH:
            raise OrderError(
                f"{device.where}: {device.name}: w={format_um(device.w)} in {nf} finger(s) gives "
                f"{format_um(width)} um, below the {format_um(MIN_WIDTH)} um of the smallest model bin"
            )
        for index in range(nf) if nf > 1 else (-1,):
            name = device.name if index < 0 else f"{device.name}.f{index}"
            fingers.append(
                Finger(name, device.name, index, device.row, device.drain, device.gate, device.source, width)
            )
    names = [finger.name.lower() for finger in fingers]
    if len(set(names)) != len(names):
        raise OrderError("finger names collide with device names; rename the devices")
    return fingers


# exact, without trailing zeros, always with a decimal point (1.0, 0.65)
def format_um(value: Fraction) -> str:
    text = format((Decimal(value.numerator) / Decimal(value.denominator)).normalize(), "f")
    return text if "." in text else text + ".0"


def min_breaks(fingers) -> int:
    """Fewest diffusion breaks a row can have.

    Each gate is an edge between its drain and source nets, and a row is a chain of
    trails with one break between trails. A connected component with 2k odd nets
    needs max(1, k) trails, so the bound is the sum over components less one.
    """
    if not fingers:
        return 0
    parent: dict[str, str] = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    degree: dict[str, int] = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            degree[net] = degree.get(net, 0) + 1
        parent[find(finger.drain)] = find(finger.source)
    odd: dict[str, int] = {}
    for net, count in degree.items():
        root = find(net)
        odd[root] = odd.get(root, 0) + count % 2
    return sum(max(1, count // 2) for count in odd.values()) - 1


# a gate net aligns in at most as many columns as the row with fewer of it has
def min_misaligned(n_row, p_row) -> int:
    columns = min(len(n_row), len(p_row))
    n_gates = Counter(f.gate for f in n_row)
    p_gates = Counter(f.gate for f in p_row)
    return max(0, columns - sum(min(count, p_gates[g]) for g, count in n_gates.items()))


def terminal_counts(fingers) -> dict[str, dict[str, tuple[int, int]]]:
    counts: dict[str, dict[str, list[int]]] = {}
    for f in fingers:
        for net, kind in ((f.drain, 1), (f.source, 1), (f.gate, 0)):
            if net not in SUPPLIES:
                counts.setdefault(net, {}).setdefault(f.row, [0, 0])[kind] += 1
    return {net: {row: tuple(pair) for row, pair in rows.items()} for net, rows in counts.items()}


def min_span(fingers) -> int:
    """Least total span the internal nets can have, in half columns.

    Positions count node k of a row as 2k and the gate of slot s as 2s + 1. In
    one row, g gates of a net take g odd positions, d diffusion terminals take
    at least ceil(d / 2) even ones (two devices meet at a node), and a gate
    with a node needs one step. The bound is the largest of these per net.
    """
    total = 0
    for rows in terminal_counts(fingers).values():
        best = 0
        for gates, diffusion in rows.values():
            nodes = (diffusion + 1) // 2
            best = max(best, 2 * (gates - 1), 2 * (nodes - 1), 1 if gates and nodes else 0)
        total += best
    return total


def net_spans(rows) -> dict[str, int]:
    positions: dict[str, list[int]] = {}
    for placed in rows.values():
        for s, item in enumerate(placed):
            for net, at in ((item.left, 2 * s), (item.finger.gate, 2 * s + 1), (item.right, 2 * s + 2)):
                if net not in SUPPLIES:
                    positions.setdefault(net, []).append(at)
    return {net: max(at) - min(at) for net, at in sorted(positions.items())}


@dataclass(frozen=True)
class Placed:
    finger: Finger
    left: str
    right: str


@dataclass(frozen=True)
class Pin:
    finger: str
    slot: int
    where: str  # file:line


@dataclass(frozen=True)
class Placement:
    rows: dict[str, list[Placed]]
    break_columns: int
    breaks: dict[str, int]
    misaligned: int
    spans: dict[str, int]
    pins: tuple[Pin, ...]
    rlimit: int
    used: int


def read_slots(path: str | os.PathLike, fingers) -> tuple[Pin, ...]:
    path = str(path)
    text = _read_text(path, "slots file")
    by_name = {f.name: f for f in fingers}
    folded: dict[str, list[str]] = {}
    for f in fingers:
        if f.index >= 0:
            folded.setdefault(f.device, []).append(f.name)
    sizes = Counter(f.row for f in fingers)
    pinned: dict[str, Pin] = {}
    taken: dict[tuple[str, int], Pin] = {}
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or not re.fullmatch(r"\d+", fields[1]):
            raise OrderError(f"{where}: expected 'DEVICE SLOT' with a slot number from 0, got: {raw.strip()}")
        name, slot = fields[0], int(fields[1])
        if name not in by_name:
            if name in folded:
                raise OrderError(
                    f"{where}: {name} is folded into {', '.join(folded[name])}; pin the fingers one by one"
                )
            raise OrderError(f"{where}: no device or finger {name} in the schematic")
        row = by_name[name].row
        if slot >= sizes[row]:
            raise OrderError(f"{where}: {name}: slot {slot} is outside row {row} (slots 0 to {sizes[row] - 1})")
        if name in pinned:
            raise OrderError(f"{where}: {name} is already pinned at {pinned[name].where}")
        if (row, slot) in taken:
            other = taken[row, slot]
            raise OrderError(f"{where}: slot {slot} of row {row} is already taken by {other.finger} at {other.where}")
        pin = Pin(name, slot, where)
        pinned[name] = taken[row, slot] = pin
    return tuple(taken[key] for key in sorted(taken, key=lambda key: (ROWS.index(key[0]), key[1])))


def z3_version() -> str:
    return metadata.version("z3-solver")


def pinned_z3_version(pyproject: Path = _REPO / "pyproject.toml") -> str:
    try:
        with open(pyproject, "rb") as handle:
            project = tomllib.load(handle)
    except OSError as error:
        raise OrderError(f"{pyproject}: cannot read the z3-solver pin: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise OrderError(f"{pyproject}: not valid TOML: {error}") from None
    section = project.get("project")
    dependencies = section.get("dependencies") if isinstance(section, dict) else None
    if not isinstance(dependencies, list):
        raise OrderError(f"{pyproject}: no dependencies list in [project]")
    pins = []
    for requirement in dependencies:
        match = _Z3_PIN.fullmatch(requirement) if isinstance(requirement, str) else None
        if match:
            pins.append(match.group(1))
    if len(pins) != 1:
        raise OrderError(
            f"{pyproject}: [project] dependencies must pin z3-solver exactly once (z3-solver==VERSION)"
        )
    return pins[0]


def count_breaks(row) -> int:
    return sum(a.right != b.left for a, b in zip(row, row[1:]))


def count_misaligned(n_row, p_row) -> int:
    return sum(a.finger.gate != b.finger.gate for a, b in zip(n_row, p_row))


# a node is a break column when either row breaks there; past the shorter row
# each break of the longer row is a column of its own
def count_break_columns(rows) -> int:
    nodes = max((len(placed) for placed in rows.values()), default=0) - 1
    return sum(
        any(k + 1 < len(placed) and placed[k].right != placed[k + 1].left for placed in rows.values())
        for k in range(max(nodes, 0))
    )


def split_fits(n_width: Fraction, p_width: Fraction) -> bool:
    return n_width + p_width <= SPLIT_WIDTH_MAX


def paired_nets(fingers, ports) -> dict[str, list[str]]:
    """Internal nets with exactly two diffusion terminals in a row, on two fingers.

    Such a net is a bare series node. Split, it needs a diffusion break and a
    wire of its own, so the model keeps it on the node the two devices share.
    """
    outside = set(ports) | SUPPLIES
    found: dict[str, list[str]] = {}
    for row in ROWS:
        terminals: dict[str, list[str]] = {}
        for f in fingers:
            if f.row == row:
                for net in (f.drain, f.source):
                    terminals.setdefault(net, []).append(f.name)
        found[row] = sorted(
            net for net, owners in terminals.items()
            if net not in outside and len(owners) == 2 and owners[0] != owners[1]
        )
    return found


class _Run:
    def __init__(self, z3, rlimit: int):
        self.z3 = z3
        self.rlimit = rlimit
        self.ctx = z3.Context()
        self.solver = z3.SolverFor("QF_FD", ctx=self.ctx)
        self.model = None
        self.literals = 0

    def used(self) -> int:
        stats = self.solver.statistics()
        return int(stats.get_key_value("rlimit count")) if "rlimit count" in stats.keys() else 0

    def fresh(self):
        self.literals += 1
        return self.z3.Bool(f"assume:{self.literals}", self.ctx)

    def check(self, *assumptions) -> bool:
        remaining = self.rlimit - self.used()
        if remaining <= 0:
            raise OrderError(
                f"z3 ran out of its resource budget (rlimit {self.rlimit}); raise --rlimit (no order written)"
            )
        self.solver.set("rlimit", remaining)
        result = self.solver.check(*assumptions)
        if result == self.z3.sat:
            self.model = self.solver.model()
            return True
        if result == self.z3.unsat:
            return False
        raise OrderError(
            f"z3 gave up ({self.solver.reason_unknown()}) within rlimit {self.rlimit}; "
            f"raise --rlimit (no order written)"
        )

    def check_with(self, constraint) -> bool:
        """Check under a constraint, and keep it only if it is satisfiable."""
        literal = self.fresh()
        self.solver.add(self.z3.Implies(literal, constraint))
        if self.check(literal):
            self.solver.add(literal)
            return True
        self.solver.add(self.z3.Not(literal))
        return False

    def core(self) -> set[str]:
        return {str(term) for term in self.solver.unsat_core()}

    def value(self, term) -> bool:
        return self.z3.is_true(self.model.eval(term, model_completion=True))

    def count(self, terms) -> int:
        return sum(self.value(term) for term in terms)

    # Least number of true terms. A bound that is usually met is tried first;
    # a loose one is only a stop, because proving it unmet can cost more than
    # the whole descent.
    def minimise(self, terms, lower: int, tight: bool = True) -> int:
        z3 = self.z3
        if not terms:
            return 0
        if tight and self.check_with(z3.PbLe([(t, 1) for t in terms], lower)):
            return lower
        if not self.check():
            raise OrderError("the placement model has no solution (internal error)")
        best = self.count(terms)
        # a tight bound is already known unmet, a loose one must still be tried
        floor = lower + 1 if tight else lower
        while best > floor and self.check_with(z3.PbLe([(t, 1) for t in terms], best - 1)):
            best = self.count(terms)
        self.solver.add(z3.PbLe([(t, 1) for t in terms], best))
        return best


def place(fingers, ports, rlimit: int = DEFAULT_RLIMIT, pins=()) -> Placement:
    if not 0 < rlimit <= RLIMIT_MAX:
        raise OrderError(f"rlimit must be between 1 and {RLIMIT_MAX}")
    try:
        installed = z3_version()
    except metadata.PackageNotFoundError:
        raise OrderError("z3-solver is not installed; pip install -e . installs the pinned version") from None
    pinned = pinned_z3_version()
    if installed != pinned:
        raise OrderError(
            f"z3-solver {installed} is installed but pyproject.toml pins {pinned}; "
            "orders are only reproducible with the pinned solver"
        )
    import z3

    run = _Run(z3, rlimit)
    ctx, solver = run.ctx, run.solver
    order = sorted(fingers, key=lambda f: f.key)
    rows = {row: [f for f in order if f.row == row] for row in ROWS}
    fixed = {pin.finger for pin in pins}
    row_of = {f.name: f.row for f in order}
    for pin in pins:
        if pin.finger not in row_of or not 0 <= pin.slot < len(rows[row_of[pin.finger]]):
            raise OrderError(f"{pin.where}: {pin.finger} {pin.slot} is no slot of this cell (internal error)")
    # one Bool per slot of the row, and the orientation
    slot = {}
    flip = {}
    left, right, gate, breaks = {}, {}, {}, {}
    for row, members in rows.items():
        size = len(members)
        for f in members:
            slot[f.name] = [z3.Bool(f"x:{s}:{f.name}", ctx) for s in range(size)]
            flip[f.name] = z3.Bool(f"flip:{f.name}", ctx)
            solver.add(z3.PbEq([(x, 1) for x in slot[f.name]], 1))
        for s in range(size):
            solver.add(z3.PbEq([(slot[f.name][s], 1) for f in members], 1))

        # Gates with the same gate net and diffusion nets are held in name order.
        # The tie-break puts them so anyway, and the solver is spared the swaps.
        # A pinned gate cannot swap, so it stays out of this.
        classes: dict[tuple, list[Finger]] = {}
        for f in members:
            if f.name not in fixed:
                classes.setdefault((f.gate, frozenset((f.drain, f.source))), []).append(f)
        for same in classes.values():
            for a, b in zip(same, same[1:]):
                for s in range(size):
                    earlier = [slot[a.name][t] for t in range(s)]
                    solver.add(z3.Implies(slot[b.name][s], z3.Or(earlier, ctx) if earlier else z3.BoolVal(False, ctx)))

        # net at each side of each slot
        nets = sorted({n for f in members for n in (f.drain, f.source)})
        gates = sorted({f.gate for f in members})
        for s in range(size):
            for net in nets:
                on_left, on_right = [], []
                for f in members:
                    x, fl = slot[f.name][s], flip[f.name]
                    if f.drain == net and f.source == net:
                        on_left.append(x)
                        on_right.append(x)
                    elif f.drain == net:
                        on_left.append(z3.And(x, z3.Not(fl)))
                        on_right.append(z3.And(x, fl))
                    elif f.source == net:
                        on_left.append(z3.And(x, fl))
                        on_right.append(z3.And(x, z3.Not(fl)))
                left[row, s, net] = _defined(z3, ctx, solver, f"left:{row}:{s}:{net}", on_left)
                right[row, s, net] = _defined(z3, ctx, solver, f"right:{row}:{s}:{net}", on_right)
            for g in gates:
                gate[row, s, g] = _defined(
                    z3, ctx, solver, f"gate:{row}:{s}:{g}", [slot[f.name][s] for f in members if f.gate == g]
                )

        breaks[row] = []
        for s in range(size - 1):
            shared = z3.Or([z3.And(right[row, s, net], left[row, s + 1, net]) for net in nets], ctx)
            breaks[row].append(_defined(z3, ctx, solver, f"break:{row}:{s}", [z3.Not(shared)]))

    # break columns, shared up to the shorter row
    nodes = max(len(members) for members in rows.values()) - 1
    columns_broken = [
        _defined(z3, ctx, solver, f"column:{k}", [breaks[row][k] for row in ROWS if k < len(breaks[row])])
        for k in range(max(nodes, 0))
    ]

    # gate columns, up to the shorter row
    columns = min(len(rows["n"]), len(rows["p"]))
    common = sorted({f.gate for f in rows["n"]} & {f.gate for f in rows["p"]})
    misaligned = []
    for s in range(columns):
        aligned = z3.Or([z3.And(gate["n", s, g], gate["p", s, g]) for g in common], ctx) if common else None
        if aligned is None:
            misaligned.append(z3.BoolVal(True, ctx))
        else:
            misaligned.append(_defined(z3, ctx, solver, f"misaligned:{s}", [z3.Not(aligned)]))

    # Each hard rule sits behind its own literal, so that an unsolvable cell
    # can be reported by net, slot and pin.
    labels = {}

    def rule(label, constraint):
        literal = run.fresh()
        solver.add(z3.Implies(literal, constraint))
        labels[str(literal)] = label
        return literal

    # paired nets on a shared node
    paired = paired_nets(fingers, ports)
    keep = []
    for row in ROWS:
        for net in paired[row]:
            shared = [z3.And(right[row, s, net], left[row, s + 1, net]) for s in range(len(rows[row]) - 1)]
            keep.append(rule(("net", (row, net)), z3.Or(shared, ctx)))

    # split columns only where two gate contacts fit
    room = []
    widths = {row: sorted({f.width for f in rows[row]}) for row in ROWS}
    crowded = [(wn, wp) for wn in widths["n"] for wp in widths["p"] if not split_fits(wn, wp)]
    for s in range(columns if crowded else 0):
        width_at = {
            (row, w): z3.Or([slot[f.name][s] for f in rows[row] if f.width == w], ctx)
            for row in ROWS
            for w in widths[row]
        }
        pairs = [z3.And(width_at["n", wn], width_at["p", wp]) for wn, wp in crowded]
        room.append(rule(("slot", s), z3.Implies(misaligned[s], z3.Not(z3.Or(pairs, ctx)))))

    held = [rule(("pin", pin), slot[pin.finger][pin.slot]) for pin in pins]

    # The rules are checked one group at a time, pins last, so that a failure
    # names the group that added it.
    if not run.check(*keep):
        raise OrderError(
            f"no placement keeps {_nets(_blamed(run, labels, 'net'))} on shared nodes; an internal net of "
            "exactly two devices in a row must be the node between them"
        )
    crowding = (
        f"whose n and p fingers are together wider than {format_um(SPLIT_WIDTH_MAX)} um and leave no room "
        "for two gate contacts"
    )
    if not run.check(*keep, *room):
        slots = _slots(_blamed(run, labels, "slot"))
        raise OrderError(f"every placement has a misaligned column at {slots} {crowding}")
    if held and not run.check(*keep, *room, *held):
        if not run.check(*keep, *held):
            reason = f"{_nets(_blamed(run, labels, 'net'))} cannot all stay on shared nodes"
        else:
            run.check(*keep, *room, *held)
            slots = _slots(_blamed(run, labels, "slot"))
            reason = f"a misaligned column falls at {slots} {crowding}"
        culprits = ", ".join(f"{pin.finger} {pin.slot} ({pin.where})" for pin in _blamed(run, labels, "pin"))
        raise OrderError(f"the pinned slots {culprits} leave no placement: with them {reason}")
    for literal in keep + room + held:
        solver.add(literal)

    # Break columns first, since a break costs the same pitch in one row or in
    # both. Breaks of each row come next, or a second break under the first
    # would be free.
    run.minimise(columns_broken, max(min_breaks(members) for members in rows.values()))
    for row in ROWS:
        run.minimise(breaks[row], min_breaks(rows[row]))
    run.minimise(misaligned, min_misaligned(rows["n"], rows["p"]))

    # Rows of equal length mirror into a placement with the same breaks,
    # alignment and span, so the first device by name can be held to the left
    # half. The tie-break below would put it there anyway. Pins do not mirror.
    if order and not pins and len(rows["n"]) == len(rows["p"]):
        first = order[0]
        solver.add(z3.Or(slot[first.name][: (len(rows[first.row]) + 1) // 2], ctx))

    steps = _span_steps(z3, ctx, solver, left, right, gate)
    run.minimise(steps, min_span(order), tight=False)

    # tie-break, lowest slots then unflipped
    for f in order:
        if f.name in fixed:
            continue
        at = next(s for s, x in enumerate(slot[f.name]) if run.value(x))
        while at > 0 and run.check_with(z3.Or(slot[f.name][:at], ctx)):
            at = next(s for s, x in enumerate(slot[f.name]) if run.value(x))
        solver.add(slot[f.name][at])
    for f in order:
        unflipped = not run.value(flip[f.name]) or run.check_with(z3.Not(flip[f.name]))
        solver.add(z3.Not(flip[f.name]) if unflipped else flip[f.name])

    # unflipped puts the drain left
    placed = {}
    for row, members in rows.items():
        by_slot = {}
        for f in members:
            at = next(s for s, x in enumerate(slot[f.name]) if run.value(x))
            flipped = run.value(flip[f.name])
            by_slot[at] = Placed(f, f.source if flipped else f.drain, f.drain if flipped else f.source)
        placed[row] = [by_slot[s] for s in range(len(members))]
    counts = {row: count_breaks(placed[row]) for row in ROWS}
    spans = net_spans(placed)
    result = Placement(
        placed,
        count_break_columns(placed),
        counts,
        count_misaligned(placed["n"], placed["p"]),
        spans,
        tuple(pins),
        rlimit,
        run.used(),
    )

    # read-back check against the model
    want_breaks = run.count([b for row in ROWS for b in breaks[row]])
    if (
        result.break_columns != run.count(columns_broken)
        or sum(counts.values()) != want_breaks
        or any(placed[row_of[pin.finger]][pin.slot].finger.name != pin.finger for pin in pins)
        or result.misaligned != run.count(misaligned)
        or sum(spans.values()) != run.count(steps)
    ):
        raise OrderError("placement read back from z3 disagrees with the model (internal error)")
    return result


def _span_steps(z3, ctx, solver, left, right, gate):
    """One Bool per unit step of each internal net's span, over both rows.

    A step from position p to p + 1 lies in the span when the net has a
    terminal at p or left of it and another at p + 1 or right of it.
    """
    at: dict[str, dict[int, list]] = {}
    for terms, offset in ((left, 0), (gate, 1), (right, 2)):
        for (_, slot, net), var in terms.items():
            at.setdefault(net, {}).setdefault(2 * slot + offset, []).append(var)
    steps = []
    for net in sorted(at):
        if net in SUPPLIES:
            continue
        last = max(at[net])
        here = [z3.Or(at[net].get(p, []), ctx) if p in at[net] else z3.BoolVal(False, ctx) for p in range(last + 1)]
        before, after = [], [None] * (last + 1)
        for p in range(last + 1):
            before.append(here[p] if p == 0 else _defined(z3, ctx, solver, f"before:{net}:{p}", [before[-1], here[p]]))
        for p in reversed(range(last + 1)):
            after[p] = here[p] if p == last else _defined(z3, ctx, solver, f"after:{net}:{p}", [after[p + 1], here[p]])
        for p in range(last):
            steps.append(_defined(z3, ctx, solver, f"step:{net}:{p}", [z3.And(before[p], after[p + 1])]))
    return steps


# labels of one kind in the last unsat core, in the order they were made
def _blamed(run, labels, kind):
    core = run.core()
    return [label for literal, (k, label) in labels.items() if k == kind and literal in core]


# "net sn of row n" or "nets a, b of row n and net m of row p"
def _nets(blamed) -> str:
    parts = []
    for row in ROWS:
        nets = [net for at, net in blamed if at == row]
        if nets:
            parts.append(f"net{'s' if len(nets) > 1 else ''} {', '.join(nets)} of row {row}")
    return " and ".join(parts)


def _slots(blamed) -> str:
    return f"slot {blamed[0]}" if len(blamed) == 1 else f"one of slots {', '.join(map(str, blamed))}"


# named Bool for a disjunction, False when empty
def _defined(z3, ctx, solver, name, disjuncts):
    var = z3.Bool(name, ctx)
    solver.add(var == (z3.Or(disjuncts, ctx) if disjuncts else z3.BoolVal(False, ctx)))
    return var


def render(cdl_name: str, placement: Placement) -> str:
    lines = [
        f"# generated by cellgen/order.py from {cdl_name}; edit the schematic and run it again",
        f"# z3-solver {z3_version()}, rlimit {placement.rlimit}, used {placement.used}",
        f"# break columns {placement.break_columns}, breaks n {placement.breaks['n']} p {placement.breaks['p']}, "
        f"misaligned columns {placement.misaligned}",
        f"# net span {sum(placement.spans.values())} half columns: "
        + " ".join(f"{net} {span}" for net, span in placement.spans.items()),
        "# pinned slots: " + (", ".join(f"{pin.finger} {pin.slot}" for pin in placement.pins) or "none"),
        "# row slot device gate left right width",
    ]
    for row in ROWS:
        for index, item in enumerate(placement.rows[row]):
            f = item.finger
            lines.append(f"{row} {index} {f.name} {f.gate} {item.left} {item.right} {format_um(f.width)}")
    return "\n".join(lines) + "\n"


def generate(cdl: str | os.PathLike, rlimit: int = DEFAULT_RLIMIT, slots: str | os.PathLike | None = None) -> str:
    subckt = parse_cdl(cdl)
    fingers = fold(subckt.devices)
    pins = read_slots(slots, fingers) if slots is not None else ()
    return render(Path(cdl).name, place(fingers, subckt.pins, rlimit, pins))


def write_atomic(path: str | os.PathLike, text: str) -> None:
    path = Path(path)
    handle = tempfile.NamedTemporaryFile(
        "w", encoding="utf-8", dir=path.parent or ".", prefix=f".{path.name}.", suffix=".tmp", delete=False
    )
    try:
        with handle:
            handle.write(text)
        # NamedTemporaryFile creates the file as 0600
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m cellgen.order",
        description="Place the transistors of one cell's CDL in its n and p rows with z3 and write the order file.",
        epilog=(
            "The n row takes sky130_fd_pr__nfet_01v8 and the p row takes sky130_fd_pr__pfet_01v8 and "
            "sky130_fd_pr__pfet_01v8_hvt. Devices wider than their half row (0.65 um n, 1.00 um p) are folded "
            "into equal fingers. The rows are ordered for the fewest columns with a diffusion break in either "
            "row, then the fewest breaks in each row, then the fewest misaligned gate columns, then the least "
            "span of the nets other than VPWR and VGND (the wiring li1 must carry), and ties are broken by "
            "device name, so a schematic always gives the same order. An internal net of exactly two devices "
            "in a row never breaks, and a column may only be misaligned where its n and p fingers are together "
            f"at most {format_um(SPLIT_WIDTH_MAX)} um wide, which leaves room for two gate contacts. "
            "A slots file pins devices or fingers (XRSTA.f0) to slots, one 'DEVICE SLOT' a line, # starts "
            "a comment. "
            "The run stops on the z3 resource count, not on time, and writes nothing unless it finished. "
            "It refuses to run with a z3-solver other than the one pinned in pyproject.toml."
        ),
    )
    parser.add_argument("cdl", help="the cell's hand-written CDL")
    parser.add_argument("-o", "--output", required=True, help="the .order file to write")
    parser.add_argument("--slots", help="the cell's pinned slots, one 'DEVICE SLOT' a line")
    parser.add_argument(
        "--rlimit", type=int, default=DEFAULT_RLIMIT, help=f"z3 resource budget for the run (default {DEFAULT_RLIMIT})"
    )
    args = parser.parse_args(argv)
    try:
        text = generate(args.cdl, args.rlimit, args.slots)
        try:
            write_atomic(args.output, text)
        except OSError as error:
            raise OrderError(f"{args.output}: cannot write: {error.strerror or error}") from None
    except OrderError as error:
        print(f"cellgen.order: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
