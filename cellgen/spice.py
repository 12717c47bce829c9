import math
import os
import re
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ncl.limits.toml"
MODEL_LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")
MARK = "@result"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"limits file not found: {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def load_corners(path=LIMITS):
    corners = {}
    for entry in read_toml(path).get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        corners[corner.name] = corner
    if not corners:
        raise SpiceError(f"no [[corner]] tables in {path}")
    return corners


def select_corners(names, path=LIMITS):
    known = load_corners(path)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SpiceError(f"unknown corner {unknown[0]!r}; known: {', '.join(known)}")
    return [known[name] for name in names or known]


# model header

def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SpiceError("PDK_ROOT is not set")
    return Path(value)


def model_header(corner, pdk=None):
    # the corner's files are included one by one, because reading the whole
    # library through .lib takes about 9 s in every ngspice process
    library = Path(pdk or pdk_root()) / MODEL_LIBRARY
    if not library.is_file():
        raise SpiceError(f"model library not found: {library}")

    body = None
    for line in library.read_text().splitlines():
        words = line.split()
        if body is None:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == corner.process:
                body = []
        elif words[:1] and words[0].lower() == ".endl":
            break
        else:
            body.append(line)
    if not body:
        raise SpiceError(f"no .lib {corner.process} section in {library}")

    header = []
    for line in body:
        words = line.split()
        if words[:1] and words[0].lower() == ".include":
            included = library.parent / words[1].strip("\"'")
            if not included.is_file():
                raise SpiceError(f".lib {corner.process} includes a missing file: {included}")
            header.append(f'.include "{included}"')
        elif words:
            header.append(line)
    header.append(f".temp {corner.temp:g}")
    return header


def spiceinit():
    # the combined models need hsa compatibility before the deck is parsed
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


# settled start
#
# Every transient starts from the DC operating point of its first input vector.
# A threshold gate that holds has two such points, so a .nodeset on its output
# picks the held one. The level is a parameter, and a deck changes it with
# held_lines, which ends in the reset that alterparam needs.

HELD_PARAMETER = "held_level"


def nodeset_lines(node, level=0.0):
    return [f".param {HELD_PARAMETER}={level:g}", f".nodeset v({node})={{{HELD_PARAMETER}}}"]


def held_lines(level):
    return [f"alterparam {HELD_PARAMETER}={level:g}", "reset"]


# runs

def new_run_dir(label, run_root):
    Path(run_root).mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{label}-", dir=run_root))


def write_deck(run_dir, lines):
    path = Path(run_dir) / "deck.sp"
    path.write_text("\n".join(lines))
    (Path(run_dir) / ".spiceinit").write_text(spiceinit())
    return path


def run_ngspice(deck):
    deck = Path(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (deck.parent / "ngspice.log").write_text(output)
    return output, done.returncode


def check_status(status, output, where):
    # a run that printed every result can still have failed on its way out
    if status != 0:
        errors = "; ".join(ngspice_errors(output)) or "no error line"
        raise SpiceError(f"{where}: ngspice exited with status {status} ({errors})")


def ngspice_errors(output):
    pattern = re.compile(r"error|failed|aborted|too small|interrupted", re.IGNORECASE)
    return [line.strip() for line in output.splitlines() if pattern.search(line)][:8]


# results

def read_marks(output, mark=MARK):
    marks = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != mark:
            continue
        fields = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise SpiceError(f"garbled ngspice result line: {line.strip()!r}")
            fields[key] = value
        marks.append(fields)
    return marks


def read_number(fields, key, where):
    text = fields.get(key, "")
    if not text:
        raise SpiceError(f"{where}: measure {key!r} failed")
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{where}: unreadable {key!r} value {text!r} in ngspice output") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where}: {key!r} is {text}")
    return value
