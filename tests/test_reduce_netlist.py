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


# Join two parallel fingers, one drawn the other way round
def test_fingers_merge_with_summed_areas():
    reduced, summary, fingers = reduce_netlist.reduce(FINGERS)
    assert fingers == 2
    [device] = devices(reduced)
    words = dict(word.split("=") for word in device.split() if "=" in word)
    assert words["m"] == "1"
    assert words["ng"] == "2"
    assert reduce_netlist.value_of(words["w"]) == pytest.approx(20e-6, rel=1e-6, abs=0)
    assert float(words["ad"]) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert float(words["as"]) == pytest.approx(8e-12, rel=1e-6, abs=0)
    assert float(words["pd"]) == pytest.approx(8e-6, rel=1e-6, abs=0)
    assert float(words["ps"]) == pytest.approx(20e-6, rel=1e-6, abs=0)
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


# ---- drawn instances kept apart (design review R26) ----------------------------------------------

# Diffusion a finger's side takes: drain stripes and source stripes differ, so a flip shows
SIDE_AREA = {"D": {"inner": 1e-12, "outer": 2e-12}, "S": {"inner": 3e-12, "outer": 5e-12}}
SIDE_PERIMETER = {"D": {"inner": 4e-6, "outer": 8e-6}, "S": {"inner": 6e-6, "outer": 12e-6}}


def stripe(index):
    return f"D{index}" if index % 2 == 0 else f"S{index}"


def unit_cell(name, fingers):
    """One generator cell: fingers of 10 um between alternate stripes, a cap inside, one inner net."""
    stripes = [stripe(index) for index in range(fingers + 1)]
    lines = [f".subckt {name} {' '.join(stripes)} G B"]
    for finger in range(fingers):
        left, right = stripes[finger], stripes[finger + 1]
        left_end = "outer" if finger == 0 else "inner"
        right_end = "outer" if finger == fingers - 1 else "inner"
        lines.append(f"X{finger} {left} G {right} B sg13_hv_nmos "
                     f"ad={SIDE_AREA[left[0]][left_end] * 1e12:g}p pd={SIDE_PERIMETER[left[0]][left_end] * 1e6:g}u "
                     f"as={SIDE_AREA[right[0]][right_end] * 1e12:g}p ps={SIDE_PERIMETER[right[0]][right_end] * 1e6:g}u "
                     f"w=10u l=0.45u")
    lines.append("C0 G S1 1f")
    lines.append("C1 G inner 2f")
    lines.append("C2 inner B 2f")
    lines.append(".ends")
    return lines


def unit_call(name, cell, fingers, flipped):
    """Call a cell with its drain stripes on D, or on X when drawn the other way round."""
    drain, source = ("X", "D") if flipped else ("D", "X")
    nets = [drain if index % 2 == 0 else source for index in range(fingers + 1)]
    return f"{name} {' '.join(nets)} VG2 VSS {cell}"


def side_sums(kind, fingers):
    """Sum one kind of stripe's diffusion over a cell's fingers."""
    area = perimeter = 0.0
    for finger in range(fingers):
        for index, end in ((finger, finger == 0), (finger + 1, finger == fingers - 1)):
            if stripe(index)[0] == kind:
                position = "outer" if end else "inner"
                area += SIDE_AREA[kind][position]
                perimeter += SIDE_PERIMETER[kind][position]
    return area, perimeter


def ten_units():
    """Ten generator cells of three fingers on X and D, every third drawn the other way round."""
    lines = ["* NGSPICE file created from ten.ext"]
    calls = []
    for index, letter in enumerate("ABCDEFGHIJ"):
        cell = f"top_M2{letter}"
        lines += unit_cell(cell, 3)
        calls.append(unit_call(f"XXM2{letter}", cell, 3, index % 3 == 2))
    lines.append(".subckt top X D VG2 VSS")
    lines += calls

    # Correct the cells' capacitance from the parent, as Magic does
    lines.append("C0 VG2 X -0.5f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def device_words(line):
    words = line.split()
    return words[0], words[1:5], dict(word.split("=") for word in words if "=" in word)


# Keep ten drawn instances as ten devices
def test_ten_instances_stay_ten_devices():
    reduced, summary, fingers = reduce_netlist.reduce(ten_units())
    lines = [line for line in reduced.splitlines() if "sg13_hv_nmos" in line]
    assert fingers == 30
    assert len(lines) == 10
    assert "30 MOS fingers into 10 devices" in summary
    names = sorted(device_words(line)[0] for line in lines)
    assert names == [f"XM2{letter}" for letter in "ABCDEFGHIJ"]


# Sum each instance's width, fingers and diffusion
def test_instance_sums_follow_its_sides():
    reduced, _, _ = reduce_netlist.reduce(ten_units())
    lines = [line for line in reduced.splitlines() if "sg13_hv_nmos" in line]

    # Drain stripes D0 and D2, source stripes S1 and S3
    drain_sides = side_sums("D", 3)
    source_sides = side_sums("S", 3)
    assert drain_sides != source_sides
    for line in lines:
        name, nets, parameters = device_words(line)
        assert nets == ["D", "VG2", "X", "VSS"], name
        assert parameters["ng"] == "3"
        assert parameters["m"] == "1"
        assert parameters["l"] == "0.45u"
        assert parameters["pre_layout"] == "0"
        assert reduce_netlist.value_of(parameters["w"]) == pytest.approx(30e-6, rel=1e-6, abs=0)

        # Cells called the other way round put their drain stripes on D
        flipped = name in {"XM2C", "XM2F", "XM2I"}
        on_d = source_sides if flipped else drain_sides
        on_x = drain_sides if flipped else source_sides
        assert float(parameters["ad"]) == pytest.approx(on_d[0], rel=1e-6, abs=0), name
        assert float(parameters["pd"]) == pytest.approx(on_d[1], rel=1e-6, abs=0), name
        assert float(parameters["as"]) == pytest.approx(on_x[0], rel=1e-6, abs=0), name
        assert float(parameters["ps"]) == pytest.approx(on_x[1], rel=1e-6, abs=0), name


# Keep every capacitance through the hierarchy
def test_capacitance_totals_survive_flattening():
    reduced, summary, _ = reduce_netlist.reduce(ten_units())
    found = capacitors(reduced)

    # Ten cells give G-S1 1 fF each, less the parent's 0.5 fF
    # S1 is a source stripe: on X in seven cells and on D in the three flipped ones.
    assert found[("VG2", "X")] == pytest.approx(7e-15 - 0.5e-15, rel=1e-6, abs=0)
    assert found[("D", "VG2")] == pytest.approx(3e-15, rel=1e-6, abs=0)

    # Fold each cell's inner net: 2 fF in series with 2 fF
    assert found[("VG2", "VSS")] == pytest.approx(10 * 1e-15, rel=1e-6, abs=0)
    assert "10 capacitor-only nets removed" in summary


# Keep two calls of one generator cell apart
def test_two_calls_of_one_cell_stay_apart():
    text = "\n".join(unit_cell("top_unit", 2) + [
        ".subckt top X D VG2 VSS",
        unit_call("XXU_1", "top_unit", 2, False),
        unit_call("XXU_2", "top_unit", 2, True),
        ".ends"]) + "\n"
    reduced, _, _ = reduce_netlist.reduce(text)
    names = sorted(line.split()[0] for line in reduced.splitlines() if "sg13_hv_nmos" in line)
    assert names == ["XU_1", "XU_2"]


# Write copies of one generator cell as one device with m
def test_copies_of_one_cell_join_with_m():
    calls = [unit_call(f"XXU_{copy}", "top_unit", 3, False) for copy in range(1, 11)]
    text = "\n".join(unit_cell("top_unit", 3) + [".subckt top X D VG2 VSS"] + calls + [".ends"]) + "\n"
    reduced, summary, fingers = reduce_netlist.reduce(text)
    [line] = [line for line in reduced.splitlines() if "sg13_hv_nmos" in line]
    name, nets, parameters = device_words(line)
    assert fingers == 30
    assert nets == ["D", "VG2", "X", "VSS"]
    assert (parameters["ng"], parameters["m"]) == ("3", "10")
    assert reduce_netlist.value_of(parameters["w"]) == pytest.approx(30e-6, rel=1e-6, abs=0)
    assert float(parameters["ad"]) == pytest.approx(side_sums("D", 3)[0], rel=1e-6, abs=0)
    assert "30 MOS fingers into 10 devices on 1 line" in summary


# Keep a shorted dummy apart from its instance
def test_dummy_finger_is_its_own_device():
    lines = unit_cell("top_unit", 2)
    lines.insert(-1, "X9 B B B B sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u")
    text = "\n".join(lines + [".subckt top X D VG2 VSS", unit_call("XXU", "top_unit", 2, False), ".ends"]) + "\n"
    reduced, _, _ = reduce_netlist.reduce(text)
    found = {device_words(line)[0]: device_words(line) for line in reduced.splitlines() if "sg13_hv_nmos" in line}
    assert sorted(found) == ["XU", "XU_2"]
    assert found["XU"][1] == ["D", "VG2", "X", "VSS"]
    assert found["XU"][2]["ng"] == "2"
    assert found["XU_2"][1] == ["VSS", "VSS", "VSS", "VSS"]
    assert found["XU_2"][2]["ng"] == "1"


# ---- capacitances from the flat netlist -------------------------------------------------------

def flat_of(text):
    """The two fingers of one two-finger unit, flat, with capacitances of their own."""
    return "\n".join([".subckt top X D VG2 VSS",
                      "X0 D VG2 X VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=6u w=10u l=0.45u",
                      "X1 X VG2 D VSS sg13_hv_nmos ad=3p pd=6u as=1p ps=4u w=10u l=0.45u",
                      "C0 D VSS 7f", "C1 VG2 X 4f", ".ends"]) + "\n"


# Take the capacitances from the flat netlist, the devices from the hierarchy
def test_flat_netlist_gives_the_capacitances():
    text = "\n".join(unit_cell("top_unit", 2) + [".subckt top X D VG2 VSS",
                                                 unit_call("XXU", "top_unit", 2, False), ".ends"]) + "\n"
    reduced, _, _ = reduce_netlist.reduce(text, flat_of(text))
    assert capacitors(reduced) == {("D", "VSS"): pytest.approx(7e-15, rel=1e-6, abs=0),
                                   ("VG2", "X"): pytest.approx(4e-15, rel=1e-6, abs=0)}
    [line] = [line for line in reduced.splitlines() if "sg13_hv_nmos" in line]
    assert device_words(line)[2]["ng"] == "2"


# Refuse a flat netlist whose fingers lie elsewhere
def test_flat_netlist_of_another_layout_fails():
    text = "\n".join(unit_cell("top_unit", 2) + [".subckt top X D VG2 VSS",
                                                 unit_call("XXU", "top_unit", 2, False), ".ends"]) + "\n"
    with pytest.raises(ValueError):
        reduce_netlist.reduce(text, flat_of(text).replace("X1 X VG2 D VSS", "X1 X VSS D VSS"))
