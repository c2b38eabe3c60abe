"""Extracted M2 against its schematic

The kit's hv model puts its gate resistance and substrate network into every instance, so the
extracted core must hold M2 as the schematic's instances, not as one merged device (design
review R26). Needs `make extract`: without the extraction the test fails.
"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "netlist" / "pa_cg_hv.spice"
EXTRACTED = ROOT / "build" / "layout" / "pa_core.extracted.spice"
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def value_of(text):
    """Read a SPICE number with its scale suffix."""
    number = text.rstrip("abcdefghijklmnopqrstuvwxyz")
    suffix = text[len(number):].lower()
    scale = next((factor for prefix, factor in SUFFIXES.items() if suffix.startswith(prefix)), 1.0)
    return float(number) * scale


def m2_devices(path):
    """Return M2's devices (hv NMOS with the gate on VG2) as (width, fingers, copies)."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or words[5] != "sg13_hv_nmos":
            continue
        if words[2].upper() != "VG2":
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        found.append((round(value_of(parameters["w"]) * 1e9),
                      int(value_of(parameters.get("ng", "1"))),
                      int(value_of(parameters.get("m", "1")))))
    return found


def instance_count(devices):
    """Count the instances the model sees: each copy of m is one."""
    return sum(copies for _, _, copies in devices)


# Read both netlists
@pytest.fixture(scope="module")
def both():
    assert SCHEMATIC.exists(), f"no {SCHEMATIC}: run make netlist"
    assert EXTRACTED.exists(), f"no {EXTRACTED}: run make extract"
    schematic, extracted = m2_devices(SCHEMATIC), m2_devices(EXTRACTED)
    print(f"\nM2: {instance_count(schematic)} instances on the schematic, "
          f"{instance_count(extracted)} in the extraction")
    return schematic, extracted


# Count M2's instances in both
def test_m2_instance_count_matches_schematic(both):
    schematic, extracted = both
    assert instance_count(schematic) > 0, f"no M2 (sg13_hv_nmos on VG2) in {SCHEMATIC}"
    assert instance_count(extracted) == instance_count(schematic)


# Compare each instance's width and fingers
def test_m2_instances_match_schematic_sizes(both):
    schematic, extracted = both
    expand = lambda devices: sorted((width, fingers) for width, fingers, copies in devices
                                    for _ in range(copies))
    assert expand(extracted) == expand(schematic)
