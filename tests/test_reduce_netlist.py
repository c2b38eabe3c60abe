"""Extraction reduction tests"""

import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "reduce_netlist", pathlib.Path(__file__).parents[1] / "layout" / "reduce_netlist.py")
reduce_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce_netlist)

FINGERS = """* two fingers and a resistor body
.subckt leaf D G S B
X0 D G S B sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=10u l=0.13u
X1 S G D B sg13_lv_nmos ad=5p pd=12u as=1p ps=4u w=10u l=0.13u
X2 D R/body S rppd l=3u w=1u
C0 D R/body 2f
C1 R/body S 6f
C2 D S 1f
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if "sg13_lv_nmos" in line]


def capacitors(text):
    return {tuple(line.split()[1:3]): float(line.split()[3])
            for line in text.splitlines() if line.startswith("C")}


# Merge two parallel fingers, one drawn the other way round
def test_fingers_merge_with_mean_areas():
    reduced, summary, fingers = reduce_netlist.reduce(FINGERS)
    assert fingers == 2
    [device] = devices(reduced)
    words = dict(word.split("=") for word in device.split() if "=" in word)
    assert words["m"] == "2"
    assert float(words["ad"]) == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert float(words["as"]) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert float(words["pd"]) == pytest.approx(4e-6, rel=1e-6, abs=0)
    assert float(words["ps"]) == pytest.approx(10e-6, rel=1e-6, abs=0)
    assert words["pre_layout"] == "0"
    assert "2 MOS fingers into 1 device" in summary


# Keep a net that a device touches
def test_device_net_is_kept():
    reduced, _, _ = reduce_netlist.reduce(FINGERS)
    assert "X2 D R_body S rppd" in reduced
    assert capacitors(reduced)[("D", "R_body")] == pytest.approx(2e-15, rel=1e-6, abs=0)


# Remove a capacitor-only net by the star-mesh transform
def test_capacitive_net_becomes_series_value():
    text = FINGERS.replace("X2 D R/body S rppd l=3u w=1u\n", "")
    reduced, summary, _ = reduce_netlist.reduce(text)
    assert "R_body" not in reduced
    assert capacitors(reduced)[("D", "S")] == pytest.approx(1e-15 + 2e-15 * 6e-15 / 8e-15, rel=1e-6, abs=0)
    assert "1 capacitor-only net removed" in summary


# Refuse an element it does not know
def test_unknown_element_fails():
    with pytest.raises(ValueError):
        reduce_netlist.reduce(FINGERS.replace("C2 D S 1f", "L1 D S 1n"))
