# ============================================================================
# test_merge_fingers.py   Finger merging of the extracted core
# ============================================================================

import argparse
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell d g vss
X0 d g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 vss g d vss sky130_fd_pr__nfet_01v8_lvt ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X2 d g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825
+ ps=5.33 w=5 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=281.4 ps=1.83256k w=5 l=0.15
X4 d g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.5
X5 d vss sky130_fd_pr__cap_mim_m3_1 l=9 w=9
C0 d vss 12.5f
.ends cell
"""


def merged_devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_fingers_of_one_device_are_summed():
    text, fingers, devices, dropped = merge_fingers.merged_netlist(EXTRACTED)
    assert (fingers, devices, dropped) == (5, 2, 1)
    first = merged_devices(text)[0]
    params = dict(word.split("=") for word in first[6:])
    assert first[1:6] == ["d", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert float(params["w"]) == pytest.approx(15)
    assert int(params["nf"]) == 3
    # the swapped finger brings its source area to the drain side
    assert float(params["ad"]) == pytest.approx(0.825 * 3)
    assert float(params["as"]) == pytest.approx(0.825 * 2 + 1.55)


def test_other_length_stays_apart_and_passives_are_kept():
    text, _, _, _ = merge_fingers.merged_netlist(EXTRACTED)
    second = merged_devices(text)[1]
    assert "l=0.5" in second
    assert "X5 d vss sky130_fd_pr__cap_mim_m3_1 l=9 w=9" in text
    assert "C0 d vss 12.5f" in text
    assert "vss vss vss vss" not in text


def test_si_suffix_is_read():
    assert merge_fingers.spice_number("1.83256k") == pytest.approx(1832.56)
    assert merge_fingers.spice_number("2meg") == pytest.approx(2e6)


def test_garbled_parameter_fails():
    with pytest.raises(ValueError, match="key=value"):
        merge_fingers.merged_netlist(".subckt c d g s\nX0 d g s s sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n")


def test_units_of_the_schematic_size():
    text, _, devices, _ = merge_fingers.merged_netlist(EXTRACTED, {"sky130_fd_pr__nfet_01v8_lvt": 2})
    widths = [dict(word.split("=") for word in device[6:])["w"] for device in merged_devices(text)]
    assert devices == 3
    assert [float(w) for w in widths] == [10, 5, 5]


def test_bad_unit_option_fails():
    with pytest.raises(argparse.ArgumentTypeError, match="MODEL=NF"):
        merge_fingers.unit_option("sky130_fd_pr__nfet_01v8_lvt=none")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", "in.spice", "out.spice", "--unit"])
