import os
import re
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cellgen import order  # noqa: E402

# Every corner of the combined sky130.lib.spice includes this file. The bins of
# each model, pfet_01v8_hvt included, are the .model cards in its own .subckt.
MODELS_FET = Path("sky130A/libs.tech/combined/continuous/models_fet.spice")
UM = Fraction(1, 10**6)
HVT = "sky130_fd_pr__pfet_01v8_hvt"


# (lmin, lmax, wmin, wmax) in metres, for each model that order.py accepts
def load_bins(path: Path) -> dict:
    text = path.read_text(encoding="utf-8")
    bins = {}
    for model in order.MODELS:
        block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.M | re.S | re.I)
        assert block, f"{path}: no .subckt {model}"
        statements = []
        for line in block.group(0).splitlines():
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            elif not line.startswith("*"):
                statements.append(line)
        found = []
        for statement in statements:
            if not statement.lower().startswith(".model"):
                continue
            values = dict(
                (k.lower(), Fraction(v))
                for k, v in re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", statement, re.I)
            )
            assert len(values) == 4, f"{path}: {statement.split()[1]} lacks lmin/lmax/wmin/wmax"
            found.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
        assert found, f"{path}: no bins for {model}"
        bins[model] = found
    return bins


# ngspice selects a bin with lmin <= L < lmax and wmin <= W < wmax
def in_bin(bins, model, w_um, l_um) -> bool:
    w, l = Fraction(w_um) * UM, Fraction(l_um) * UM
    return any(lmin <= l < lmax and wmin <= w < wmax for lmin, lmax, wmin, wmax in bins[model])


@pytest.fixture(scope="module")
def bins():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the model bins are read from $PDK_ROOT/" + str(MODELS_FET)
    path = Path(root) / MODELS_FET
    assert path.is_file(), f"{path} is missing"
    found = load_bins(path)
    for cards in found.values():
        assert all(lmin < lmax and wmin < wmax for lmin, lmax, wmin, wmax in cards)
    return found


def test_every_cell_device_and_finger_is_in_a_bin(bins):
    cdls = sorted(ROOT.glob("cells/*/*.cdl"))
    assert cdls, "no cells/*/*.cdl"
    outside = []
    checked = 0
    for cdl in cdls:
        devices = order.parse_cdl(cdl).devices
        fingers = {f.device: f.width for f in order.fold(devices)}
        for d in devices:
            for what, w in (("device", d.w), ("finger", fingers[d.name])):
                checked += 1
                if not in_bin(bins, d.model, w, d.l):
                    outside.append(f"{d.where}: {d.name} {what} w={order.format_um(w)} l={order.format_um(d.l)}")
    assert checked
    assert not outside, "outside every model bin:\n" + "\n".join(outside)


@pytest.mark.parametrize("model", sorted(order.MODELS))
def test_bin_check_refuses_036_and_accepts_042(bins, model):
    assert not in_bin(bins, model, "0.36", "0.15")
    assert not in_bin(bins, model, "0.415", "0.15")
    assert in_bin(bins, model, "0.42", "0.15")
    assert in_bin(bins, model, "1.0", "0.15") and in_bin(bins, model, "0.65", "0.15")
    assert not in_bin(bins, model, "0.42", "0.145")


def test_order_finger_floor_matches_the_smallest_bin(bins):
    for model in order.MODELS:
        assert min(wmin for _, _, wmin, _ in bins[model]) == order.MIN_WIDTH * UM


@pytest.mark.parametrize("width, accepted", [("0.42", True), ("0.415", False)])
def test_hvt_pfet_at_and_just_below_its_smallest_bin(bins, tmp_path, width, accepted):
    cdl = tmp_path / "hvt.cdl"
    cdl.write_text(f".SUBCKT hvt A VPB VPWR Y\nXP Y A VPWR VPB {HVT} w={width} l=0.15\n.ENDS hvt\n")
    device = order.parse_cdl(cdl).devices[0]
    assert in_bin(bins, device.model, device.w, device.l) == accepted
    if accepted:
        assert [finger.width for finger in order.fold([device])] == [order.MIN_WIDTH]
    else:
        with pytest.raises(order.OrderError, match="below the 0.42 um of the smallest model bin"):
            order.fold([device])


CARD = ".model {name}.1 {kind}\n+ lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7\n+ wmax = 1E-6 version = 4.5\n"


@pytest.mark.parametrize(
    "hvt_block, message",
    [
        ("", f"no .subckt {HVT}"),
        (f".subckt {HVT} d g s b\nM{HVT} d g s b phighvt_model\n.ends {HVT}\n", f"no bins for {HVT}"),
    ],
)
def test_model_without_bins_fails(tmp_path, hvt_block, message):
    path = tmp_path / "models_fet.spice"
    others = "".join(
        f".subckt {model} d g s b\n"
        + CARD.format(name=model, kind="nmos" if "nfet" in model else "pmos")
        + f".ends {model}\n"
        for model in order.MODELS
        if model != HVT
    )
    path.write_text(others + hvt_block)
    with pytest.raises(AssertionError, match=re.escape(message)):
        load_bins(path)
