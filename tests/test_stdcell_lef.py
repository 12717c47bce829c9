import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "cellgen" / "magic" / "stdcell.tcl"

SCRIPT = """source {template}
set ::stdcell::name cellx
set handle [open in.lef r]
set text [read $handle]
close $handle
if {{[catch {{set text [stdcell::obstruct_signal_met1 $text]}} message]}} {{
    set text "error: $message"
}}
set handle [open out.lef w]
puts -nonewline $handle $text
close $handle
quit -noprompt
"""

PIN_A = """  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.300 0.300 ;
{met1}    END
  END A
"""

VGND = """  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.000 0.240 ;
    END
  END VGND
"""


def obstruct(tmp_path, text):
    (tmp_path / "in.lef").write_text(text)
    (tmp_path / "run.tcl").write_text(SCRIPT.format(template=TEMPLATE))
    subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", "/dev/null", "run.tcl"],
        cwd=tmp_path, capture_output=True, text=True, check=True,
    )
    return (tmp_path / "out.lef").read_text()


def macro(*parts):
    return "MACRO cellx\n" + "".join(parts) + "END cellx\nEND LIBRARY\n"


STRAP = "      LAYER met1 ;\n        RECT 0.100 0.700 1.000 0.900 ;\n"


def test_signal_met1_moves_to_a_new_obs(tmp_path):
    out = obstruct(tmp_path, macro(PIN_A.format(met1=STRAP), VGND))
    assert out == macro(
        PIN_A.format(met1=""),
        VGND,
        "  OBS\n      LAYER met1 ;\n        RECT 0.100 0.700 1.000 0.900 ;\n  END\n",
    )


def test_signal_met1_joins_an_existing_obs(tmp_path):
    obs = "  OBS\n      LAYER li1 ;\n        RECT 0.500 0.500 0.700 0.700 ;\n  END\n"
    out = obstruct(tmp_path, macro(PIN_A.format(met1=STRAP), obs))
    assert out == macro(
        PIN_A.format(met1=""),
        "  OBS\n      LAYER met1 ;\n        RECT 0.100 0.700 1.000 0.900 ;\n"
        "      LAYER li1 ;\n        RECT 0.500 0.500 0.700 0.700 ;\n  END\n",
    )


def test_supply_met1_and_li1_only_pins_are_kept(tmp_path):
    text = macro(PIN_A.format(met1=""), VGND)
    assert obstruct(tmp_path, text) == text


def test_signal_met1_polygon_fails(tmp_path):
    polygon = "      LAYER met1 ;\n        POLYGON 0.1 0.7 1.0 0.7 1.0 0.9 ;\n"
    out = obstruct(tmp_path, macro(PIN_A.format(met1=polygon)))
    assert out.startswith("error: stdcell::obstruct_signal_met1: pin A has met1 that is not a RECT")


def test_moved_met1_with_nowhere_to_go_fails(tmp_path):
    text = macro(PIN_A.format(met1=STRAP)).replace("END cellx", "END othercell")
    out = obstruct(tmp_path, text)
    assert out.startswith("error: stdcell::obstruct_signal_met1: no OBS and no END cellx")


@pytest.mark.parametrize("lef", sorted((ROOT / "cells").glob("*/*.lef")), ids=lambda p: p.stem)
def test_committed_signal_pins_carry_no_met1(lef):
    pin = None
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin, signal = words[1], False
        elif words == ["USE", "SIGNAL", ";"]:
            signal = True
        elif pin and words == ["END", pin]:
            pin = None
        elif pin and signal and words[:1] == ["LAYER"]:
            assert words[1] == "li1", f"{lef.name}: pin {pin} has shapes on {words[1]}"
