"""Instance multiplier tests"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Ten 300 um instances, one 300 um instance with m = 10, and one 3 mm instance of 300 fingers
DECK = f"""* hv NMOS instances against m
.lib {KIT / "models" / "cornerMOShv.lib"} mos_tt
.temp 27
{"".join(f"xs{k} ds gs 0 0 sg13_hv_nmos w=300u l=0.45u ng=30{chr(10)}" for k in range(10))}vds ds 0 1
vgs gs 0 dc 1.2 ac 1
xm dm gm 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 m=10
vdm dm 0 1
vgm gm 0 dc 1.2 ac 1
xw dw gw 0 0 sg13_hv_nmos w=3000u l=0.45u ng=300
vdw dw 0 1
vgw gw 0 dc 1.2 ac 1
.control
ac lin 1 2.4e9 2.4e9
* the source current flows out of the gate, so the gate impedance is -1/i
let zs = -1/i(vgs)
let zm = -1/i(vgm)
let zw = -1/i(vgw)
print zs zm zw
.endc
.end
"""


def gate_impedances(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    missing = [name for name in OSDI if not (KIT / "osdi" / name).is_file()]
    if missing:
        pytest.fail(f"the kit's OSDI models {missing} are not in {KIT / 'osdi'}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {KIT / 'osdi' / name}\n" for name in OSDI))
    (tmp_path / "multiplier.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "multiplier.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    found = dict(re.findall(r"(?m)^(z[smw]) = (\S+)$", done.stdout))
    if done.returncode != 0 or len(found) != 3:
        pytest.fail(f"ngspice gave no gate impedances:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: complex(*map(float, value.split(","))) for name, value in found.items()}


# m on the kit's MOS is that many instances, each with its own gate resistance
def test_multiplier_equals_separate_instances(tmp_path):
    z = gate_impedances(tmp_path)
    assert abs(z["zm"] - z["zs"]) <= 1e-6 * abs(z["zs"])

    # The same width as one wide instance keeps one gate resistance (design review R26)
    assert z["zw"].real - z["zs"].real > 20.0
