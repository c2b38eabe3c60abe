"""Datasheet generator tests

Each test builds a tiny project and a finished run of it in tmp_path: two corners at two
temperatures, rows of the three modes (full power, low power with lp = 1, off), a pending row, a
row the run has no value of and rows the configuration lacks, with small bench files in the
formats that the benches write.
"""

import contextlib
import hashlib
import importlib.util
import io
import json
import os
import pathlib
import struct
import subprocess
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(HERE / "bench"))
import rfmeas  # noqa: E402

SPEC = importlib.util.spec_from_file_location("datasheet", HERE / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

POINTS = ["tt temp=27", "tt temp=85", "ss temp=27", "ss temp=85"]
LOW_POINTS = ["tt lp=1 temp=27", "tt lp=1 temp=85", "ss lp=1 temp=27", "ss lp=1 temp=85"]
RUN_TIME = 1798003500  # 2026-12-23 05:25 UTC

LIMITS = """kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27
params = {lscale = 1}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {lscale = 1}

[[spec]]
name = "s21_2g4"
about = "S21 at 2.4 GHz"
figure = "sparam.s21_db"
min = 12
unit = "dB"
at = {temp = [27, 85]}

[[spec]]
name = "op1db"
about = "Output P1dB"
figure = "psweep.op1db_dbm"
min = 10
unit = "dBm"
at = {temp = [27, 85]}

[[spec]]
name = "lv_vds_peak"
about = "lv |Vds| peak"
figure = "stress.lv_vds_peak_v"
max = 1.2
unit = "V"
at = {vdd = 1.98, temp = [27, 85]}

[[spec]]
name = "quiescent_power"
about = "Quiescent power"
figure = "quiescent.pq_mw"
max = 55
unit = "mW"
corners = ["tt"]

[[spec]]
name = "quiescent_power_mismatch"
about = "Quiescent power over mismatch samples"
figure = "quiescent.pq_mw"
max = 55
unit = "mW"
samples = 3

[[spec]]
name = "im3_0dbm"
about = "Two-tone IM3 on the model"
figure = "model.im3_dbc"
max = -25
unit = "dBc"
at = {temp = [27, 85]}

[[spec]]
name = "model_p1db_error"
about = "|model P1dB - transistor P1dB|"
figure = "model.p1db_error_db"
max = 1.0
unit = "dB"
at = {temp = [27, 85]}

[[spec]]
name = "oip3"
about = "OIP3 on the model"
figure = "model.oip3_dbm"
min = 18
unit = "dBm"
stretch = true
at = {temp = [27, 85]}
"""

CONFIG = """include = "signoff/tiny.limits.toml"

[library]
cells = ["pa_cs_lv", "pa_cg_hv", "pa_bias", "pa_match_in", "pa_match_out"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "coil_q10"
schematic = "spice/coil_q10.spice"

[[cell]]
name = "pa_core"
schematic = "spice/pa_core.spice"
layout = "build/layout/pa_core.gds"
extracted = "build/layout/pa_core.extracted.spice"

[[bench]]
name = "sparam"
deck = "bench/sparam.sp"

[[bench]]
name = "psweep"
deck = "bench/psweep.sp"
post = "python3 bench/psweep_post.py"

[[bench]]
name = "psweep_lowpower"
deck = "bench/psweep.sp"
post = "python3 bench/psweep_post.py"

[[bench]]
name = "quiescent"
deck = "bench/quiescent.sp"

[[bench]]
name = "quiescent_lowpower"
deck = "bench/quiescent.sp"

[[bench]]
name = "vg2_rail"
deck = "bench/vg2_rail.sp"

[[bench]]
name = "model"
command = "python3 model/thawstack_model.py"

[[bench]]
name = "twotone"
command = "python3 bench/twotone.py"

[[bench]]
name = "modes"
command = "python3 bench/modes.py"

[[spec]]
name = "x_idle_window"
about = "M1's drain idles within 0.6 to 0.85 V"
figure = "quiescent.x_idle_v"
min = 0.6
max = 0.85
unit = "V"
stretch = true
at = {temp = [27, 85]}

[[spec]]
name = "twotone_im3_error_typ"
about = "|model IM3 - transistor IM3|"
figure = "twotone.im3_model_error_db"
max = 3.0
unit = "dB"
corners = ["tt"]
at = {temp = 27}

[[spec]]
name = "op1db_lowpower"
about = "Output P1dB in low power"
figure = "psweep_lowpower.op1db_dbm"
min = 4
unit = "dBm"
at = {lp = 1, temp = [27, 85]}

[[spec]]
name = "quiescent_power_lowpower"
about = "Quiescent power in low power"
figure = "quiescent_lowpower.pq_mw"
max = 12
unit = "mW"
corners = ["tt"]
at = {lp = 1}

[[spec]]
name = "off_current"
about = "Rail current with EN low"
figure = "modes.off_current_ua"
max = 1
unit = "uA"
at = {temp = [27, 85]}

[[spec]]
name = "turn_on"
about = "EN rising to within 0.5 dB of the settled output"
figure = "modes.turn_on_ns"
max = 1000
unit = "ns"
"""

PENDING = """tiny:spec:oip3  stretch row missed at ss 85 C: the model's fit is short of the mark
x_idle_window  stretch row missed: X idles low for the feed's dropout
tiny:spec:quiescent_power_lowpower  missed at tt: 12.90 mW, M1's low-power idle above its budget
tiny:spec:turn_on  the modes bench's turn-on case is not written yet
other:spec:s21_2g4  a key of another configuration, not of this one
vg2_rail  not built: the rail bench
"""

AMPLIFIER = """* thawstack_pa: the whole amplifier
.subckt thawstack_pa RFIN RFOUT VDD VSS IREF EN LP lscale=1
XMI RFIN G VSSI pa_match_in
XCORE G VB X D VG2 VR VSSI VSSC IREF VDDI EN LP pa_core
LD D DO {27p*lscale}
LGND VSSB VSS {0.2n*lscale}
LVDD VDD VDDI {0.5n*lscale}
.ends thawstack_pa
"""

# Row values at each point, chosen so that the worst point differs from the typical one
VALUES = {
    "s21_2g4": dict(zip(POINTS, [14.16, 13.20, 13.52, 12.59])),
    "x_idle_window": dict(zip(POINTS, [0.473, 0.497, 0.452, 0.430])),
    "im3_0dbm": dict(zip(POINTS, [-31.2, -30.4, -29.8, -28.7])),
    "model_p1db_error": dict(zip(POINTS, [0.31, 0.42, 0.28, 0.55])),
    "oip3": dict(zip(POINTS, [20.5, 19.8, 19.1, 17.6])),
    "quiescent_power": {"tt": 35.58},
    "quiescent_power_mismatch": {"tt sample 1": 36.10, "tt sample 2": 40.92, "tt sample 3": 33.23},
    "quiescent_power_lowpower": {"tt lp=1": 12.90},
    "off_current": dict(zip(POINTS, [0.21, 0.64, 0.18, 0.47])),
    "twotone_im3_error_typ": {"tt temp=27": 0.6},
}
FIGURE_OF = {"s21_2g4": ("sparam", "s21_db"), "op1db": ("psweep", "op1db_dbm"),
             "x_idle_window": ("quiescent", "x_idle_v"), "quiescent_power": ("quiescent", "pq_mw"),
             "quiescent_power_mismatch": ("quiescent", "pq_mw"), "im3_0dbm": ("model", "im3_dbc"),
             "model_p1db_error": ("model", "p1db_error_db"), "oip3": ("model", "oip3_dbm")}
UNITS = {"s21_2g4": "dB", "op1db": "dBm", "x_idle_window": "V", "quiescent_power": "mW",
         "quiescent_power_mismatch": "mW", "im3_0dbm": "dBc", "model_p1db_error": "dB", "oip3": "dBm",
         "op1db_lowpower": "dBm", "quiescent_power_lowpower": "mW", "off_current": "uA",
         "twotone_im3_error_typ": "dB"}
MINIMUM = {"s21_2g4", "op1db", "oip3", "op1db_lowpower"}
INPUTS = ["bench/sparam.sp", "bench/psweep.sp", "bench/quiescent.sp", "bench/vg2_rail.sp",
          "netlist/pa_cs_lv.spice", "netlist/pa_cg_hv.spice", "netlist/pa_bias.spice",
          "netlist/pa_match_in.spice", "netlist/pa_match_out.spice", "spice/thawstack_pa.spice",
          "spice/coil_q10.spice", "spice/pa_core.spice", "build/layout/pa_core.extracted.spice"]


def folder(where):
    return where.replace(" ", "_").replace("=", "_")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def power_sweep(gain_ss, p_sat):
    """A post.log step table of a soft-compressing amplifier, and the P1dB that it gives."""
    pin = np.round(np.array([-35, -28, -22, -17, -14, -11] + list(range(-10, 6))), 2)
    gain = np.round(gain_ss - 10 * np.log10(1 + 10 ** ((pin - p_sat) / 10)), 3)
    idd_ma = np.round(20 + 0.9 * 10 ** ((pin + gain) / 20), 2)
    pae = rfmeas.pae_pct(rfmeas.watts(pin + gain), rfmeas.watts(pin), 1.8 * idd_ma * 1e-3)
    found = rfmeas.p1db(pin, pin + gain, 1.8 * idd_ma * 1e-3)
    lines = ["# psweep: 22 steps at 2.4 GHz, vdd = 1.8 V, ramp 1 ns, hold 84 ns; last 10 periods of each",
             "# step  pin_dBm  pout_dBm  gain_dB  s11_dB  idd_mA  pae_%   V(G)_V  V(VG2)_V  dIdd_%  dVG_mV  "
             "dVG2_mV  settled"]
    for k in range(pin.size):
        lines.append(f"# {k + 1:4d} {pin[k]:8.2f} {pin[k] + gain[k]:9.2f} {gain[k]:8.3f} {-19.4:7.2f} "
                     f"{idd_ma[k]:7.2f} {pae[k]:6.2f} {0.567:8.4f} {1.3548:9.4f} {0:7.3f} {0:7.3f} {0:8.3f}  yes")
    lines += [f"op1db_dbm = {found.op1db_dbm:.4f}", f"ip1db_dbm = {found.ip1db_dbm:.4f}",
              f"psat_dbm = {np.max(pin + gain):.4f}"]
    return "\n".join(lines) + "\n", round(found.op1db_dbm, 4)


def touchstone(s21_db):
    lines = ["!2-port S-parameter file", "# Hz S RI R 50", "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for frequency in (1e8, 5e8, 1e9, 2.4e9, 5e9, 1e10):
        s21 = 10 ** (s21_db / 20) * np.exp(-abs(np.log10(frequency / 2.4e9)) * 3)
        lines.append(f"{frequency:e} 0.3 -0.1 {s21:e} 0.2 0.001 0.0 -0.2 0.1")
    return "\n".join(lines) + "\n"


def spectrum(im3_dbm, floor_dbm):
    offsets = np.arange(-6e6, 6e6 + 1, 50e3)
    power = np.full(offsets.size, floor_dbm)
    for tone, level in ((0.5e6, -3.0), (1.5e6, im3_dbm), (2.5e6, im3_dbm - 20)):
        power[np.isclose(np.abs(offsets), tone)] = level
    return "offset_hz,power_dbm\n" + "".join(f"{f:.1f},{p:.2f}\n" for f, p in zip(offsets, power))


def model_files(where):
    pin = np.arange(-30.0, 6.0, 2.5)
    pout = pin + 14 - 10 * np.log10(1 + 10 ** ((pin - 5) / 10))
    phase = -2.0 * 10 ** ((pin - 5) / 10)
    model = pout + 0.03 * np.cos(pin)
    fit = "pin_dbm,pout_dbm,phase_deg,model_pout_dbm,model_phase_deg\n" + "".join(
        f"{a:.2f},{b:.4f},{c:.4f},{d:.4f},{c * 1.02:.4f}\n" for a, b, c, d in zip(pin, pout, phase, model))
    check = "pin_dbm,pout_dbm,model_pout_dbm\n" + "".join(
        f"{a + 1.25:.2f},{b + 1.2:.4f},{b + 1.25:.4f}\n" for a, b in zip(pin[-5:], pout[-5:]))
    write(where / "model_fit.csv", fit)
    write(where / "model_check.csv", check)
    write(where / "model_twotone.csv", spectrum(-33.0, -120.0))


def build(tmp_path):
    """A project tree, committed in git, and a finished run of it that matches the tree."""
    root, run = tmp_path / "project", tmp_path / "run"

    # Write the project
    write(root / "signoff" / "tiny.limits.toml", LIMITS)
    write(root / "signoff" / "tiny.toml", CONFIG)
    write(root / "signoff" / "pending", PENDING)
    write(root / "spice" / "thawstack_pa.spice", AMPLIFIER)
    write(root / "spice" / "coil_q10.spice", "* coil_q10: Q = 10 at 2.4 GHz\n.subckt coil_q10 A B l=1n\n"
                                             "L1 A B {l}\n.ends\n")
    for deck in ("sparam", "psweep", "quiescent", "vg2_rail"):
        write(root / "bench" / f"{deck}.sp", f"* {deck}\nxpa rfin rfout vdd 0 iref en lp thawstack_pa\n"
                                             "iref vdd iref 100u\n.end\n")
    for cell in ("pa_cs_lv", "pa_cg_hv", "pa_bias", "pa_match_in", "pa_match_out"):
        write(root / "cells" / f"{cell}.sch", "v {xschem version=3.4.6}\n")
        write(root / "netlist" / f"{cell}.spice", f".subckt {cell} A B\n.ends\n")
    write(root / "spice" / "pa_core.spice", ".subckt pa_core A B\nXCS A B pa_cs_lv\n.ends\n")
    write(root / "build" / "layout" / "pa_core.extracted.spice", ".subckt pa_core A B\nC0 A B 1f\n.ends\n")
    (root / "doc").mkdir()
    (root / "doc" / "core_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    write(root / ".gitignore", "build/\n")
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
    subprocess.run([*git, "init", "-q"], check=True)
    subprocess.run([*git, "add", "-A"], check=True)
    subprocess.run([*git, "commit", "-q", "-m", "tiny project"], check=True)

    # Write the bench files that the plots read, full power and low power
    values = {name: dict(points) for name, points in VALUES.items()}
    values["op1db"], values["op1db_lowpower"] = {}, {}
    for k, where in enumerate(POINTS):
        post, op1db = power_sweep(14.2 - 0.3 * k, 5.0 - 0.3 * k)
        write(run / "spec" / "psweep" / folder(where) / "post.log", post)
        values["op1db"][where] = op1db
        post, op1db = power_sweep(11.0 - 0.2 * k, 2.0 - 0.2 * k)
        write(run / "spec" / "psweep_lowpower" / folder(LOW_POINTS[k]) / "post.log", post)
        values["op1db_lowpower"][LOW_POINTS[k]] = op1db
        write(run / "spec" / "sparam" / folder(where) / "thawstack_pa.s2p", touchstone(values["s21_2g4"][where]))
    model_files(run / "spec" / "model" / "tt_temp_27")
    tones = "".join(f"{(k - 0.5) * 1e6:.1f},{level:.4f}\n"
                    for k, level in zip(range(-2, 4), [-51.0, -31.2, -3.0, -3.1, -30.6, -50.2]))
    write(run / "spec" / "twotone" / "tt_temp_27" / "twotone_spectrum.csv", "offset_hz,power_dbm\n" + tones)

    # Write values.csv and the report
    lines = ["row,where,value,unit,netlist"]
    figures = {}
    for name, points in values.items():
        lines += [f"{name},{where},{value},{UNITS[name]},extracted" for where, value in points.items()]
        if name == "x_idle_window":
            figures[f"spec.{name}"] = min(points.values(), key=lambda v: min(v - 0.6, 0.85 - v))
        else:
            figures[f"spec.{name}"] = (min if name in MINIMUM else max)(points.values())
    write(run / "spec" / "values.csv", "\n".join(lines) + "\n")
    items = [{"name": name, "status": "pass", "text": "met"}
             for name in ("s21_2g4", "op1db", "quiescent_power", "quiescent_power_mismatch", "im3_0dbm",
                          "model_p1db_error", "op1db_lowpower", "off_current", "twotone_im3_error_typ")]
    items += [{"name": "lv_vds_peak", "status": "fail", "text": "there is no [[bench]] named stress yet"},
              {"name": "quiescent_power_lowpower", "status": "fail", "text": "12.9 mW at tt lp=1 (at most 12)"},
              {"name": "turn_on", "status": "fail", "text": "modes printed no turn_on_ns"}]
    notes = ["stretch row oip3, missed on the extracted netlists: 17.6 dBm (at least 18) at ss temp=85",
             "stretch row x_idle_window, missed on the extracted netlists: 0.43 V at ss temp=85"]
    report = {"name": "tiny", "verdict": "OPEN", "not_run": [], "figures": figures,
              "checks": {"spec": {"status": "open", "items": items, "notes": notes}},
              "inputs": {name: hashlib.sha256((root / name).read_bytes()).hexdigest() for name in INPUTS}}
    write(run / "report.json", json.dumps(report, indent=1))
    os.utime(run / "report.json", (RUN_TIME, RUN_TIME))
    return root, run, values


def generate(tmp_path, root, run):
    """Run the generator on the tiny project: its exit code, progress and errors."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = datasheet.main(["--root", str(root), "--run", str(run), "--out", str(tmp_path / "doc"),
                               "--config", str(root / "signoff" / "tiny.toml")])
    return code, out.getvalue(), err.getvalue()


def tables(text):
    """{mode title: {row: [cells]}} of the datasheet's tables of figures."""
    found, title = {}, None
    for line in text.splitlines():
        if line.startswith("### "):
            title = line[4:].split(" (")[0]
        elif line.startswith("| `") and line.count(" | ") == 6:
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            found.setdefault(title, {})[cells[0].split("`")[1]] = cells
    return found


def section(text, title):
    """The text of one section, from its heading to the next."""
    return text.split(f"\n### {title}")[1].split("\n### ")[0].split("\n## ")[0]


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """One good run, its datasheet read by the tests that need no change to it."""
    tmp_path = tmp_path_factory.mktemp("made")
    root, run, values = build(tmp_path)
    code, out, err = generate(tmp_path, root, run)
    assert code == 0, err
    return tmp_path, (tmp_path / "doc" / "datasheet.md").read_text(), out, values


# Put each row in its mode's table: lp = 1 in low power, the off names in off, the rest at full power
def test_rows_are_grouped_by_mode(made):
    _, text, _, _ = made
    found = tables(text)
    assert set(found["Full power"]) == {"s21_2g4", "op1db", "lv_vds_peak", "quiescent_power",
                                        "quiescent_power_mismatch", "im3_0dbm", "model_p1db_error", "oip3",
                                        "x_idle_window", "twotone_im3_error_typ"}
    assert set(found["Low power"]) == set(datasheet.MODE_ROWS["low"])
    assert set(found["Off and mode changes"]) == {"off_current", "turn_on", "turn_off", "mode_change_*",
                                                  "power_up_*"}


# Give each figure its source, limit, worst value, where, tag and state
def test_full_power_table_gives_worst_where_and_state(made):
    _, text, _, values = made
    rows = tables(text)["Full power"]
    # columns: row, source, limit, worst, where, tag, state
    assert rows["s21_2g4"][1:] == ["sparam: tt ss; 27 85 C", ">= 12 dB", "12.59 dB", "ss, 85 C", "extracted", "met"]
    assert rows["x_idle_window"][2:5] == ["0.6 to 0.85 V", "0.430 V", "ss, 85 C"]
    assert rows["im3_0dbm"][5] == "model" and rows["model_p1db_error"][5] == "model vs extracted"
    assert rows["quiescent_power"][1:5] == ["quiescent: tt; 27 C", "<= 55 mW", "35.6 mW", "tt, 27 C only"]
    assert rows["quiescent_power_mismatch"][1] == "quiescent: tt; 27 C; 3 samples"
    assert rows["quiescent_power_mismatch"][3:5] == ["40.9 mW", "tt, 27 C, sample 2 of 3"]
    op1db = values["op1db"]
    assert rows["op1db"][3] == f"{min(op1db.values()):.2f} dBm"
    assert rows["x_idle_window"][0] == "`x_idle_window` (project)"


# Show the low-power rows with their own worst points, and a missed one with its pending reason
def test_low_power_table(made):
    _, text, _, values = made
    rows = tables(text)["Low power"]
    low = values["op1db_lowpower"]
    worst = min(low, key=low.get)
    assert rows["op1db_lowpower"][1:] == ["psweep_lowpower: tt ss; 27 85 C", ">= 4 dBm", f"{low[worst]:.2f} dBm",
                                          "ss, 85 C", "extracted", "met"]
    assert rows["quiescent_power_lowpower"][3:] == ["12.9 mW", "tt, 27 C only", "extracted", "missed, pending"]
    part = section(text, "Low power")
    assert "- `quiescent_power_lowpower`: missed at tt: 12.90 mW, M1's low-power idle above its budget" in part


# Print a row that the configuration lacks as not run, with its reason; never drop it or pass it
def test_rows_the_run_lacks_are_not_run(made):
    _, text, _, _ = made
    low, off = tables(text)["Low power"], tables(text)["Off and mode changes"]
    assert low["s21_lowpower"][1:] == ["-", "-", "-", "-", "-", "not run"]
    assert low["s11_band_lowpower"][6] == "stretch, not run"
    assert "- `s21_lowpower`: no row s21_lowpower in signoff/tiny.toml or its include" in section(text, "Low power")
    assert off["mode_change_*"][6] == "not run" and off["power_up_*"][6] == "not run"
    assert "- `turn_off`: no row turn_off in signoff/tiny.toml or its include" in section(text, "Off and mode")


# Show an off row, and a configured row without a value as not run with the pending reason
def test_off_table(made):
    _, text, _, _ = made
    rows = tables(text)["Off and mode changes"]
    assert rows["off_current"][1:] == ["modes: tt ss; 27 85 C", "<= 1 uA", "0.640 uA", "tt, 85 C", "extracted", "met"]
    assert rows["turn_on"][1:3] == ["modes: tt ss; 27 C", "<= 1000 ns"]
    assert rows["turn_on"][6] == "not run"
    assert "- `turn_on`: the modes bench's turn-on case is not written yet" in section(text, "Off and mode")


# Mark the pending rows and the stretch rows
def test_pending_and_stretch_rows_are_marked(made):
    _, text, _, _ = made
    rows = tables(text)["Full power"]
    assert rows["x_idle_window"][6] == "stretch, missed, pending"
    assert rows["oip3"][6] == "stretch, missed, pending"
    part = section(text, "Full power")
    assert "- `x_idle_window`: stretch row missed: X idles low for the feed's dropout" in part
    assert "- `oip3`: stretch row missed at ss 85 C" in part
    assert rows["s21_2g4"][6] == "met"


# Give a configured row with no value in the run signoff's reason
def test_row_without_value_gives_the_reason(made):
    _, text, _, _ = made
    rows = tables(text)["Full power"]
    assert rows["lv_vds_peak"][3:] == ["-", "-", "-", "not run"]
    assert "- `lv_vds_peak`: there is no [[bench]] named stress yet" in section(text, "Full power")
    assert "- Bench stress (rows lv_vds_peak): not in the configuration." in text
    assert "- Bench vg2_rail: in the configuration, but no value from it in this run." in text


# Say that the model is fitted at full power only, and what else the configuration does not run
def test_runs_not_made(made):
    _, text, _, _ = made
    part = text.split("## Runs not made")[1]
    assert "- No low-power model: the behavioural model (model/thawstack_model.py) is fitted at full power only" in part
    assert "- No low-power run of sparam, stress, model, twotone: no row of the configuration sets lp = 1" in part
    assert ("- No mismatch samples on sparam, psweep, model, twotone, psweep_lowpower, quiescent_lowpower, modes: "
            "only quiescent (3 samples) ran them, in full power only.") in part
    assert "lumped L with series R for Q = 10 (spice/coil_q10.spice)" in part


# Name the run, its date, the commit and the verdict first
def test_header_names_run_commit_and_verdict(made):
    tmp_path, text, out, _ = made
    commit = subprocess.run(["git", "-C", str(tmp_path / "project"), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    head = text.split("\n\n")[1]
    assert "`scripts/datasheet.py` (`make datasheet`)" in head
    assert f"`{tmp_path / 'run'}` of 2026-12-23 05:25 UTC" in head
    assert f"commit {commit};" in head and "**SIGNOFF OPEN**" in head
    assert "datasheet: reading" in out and "datasheet: wrote" in out
    assert "| EN | input |" in text and "| LP | input |" in text and "100 uA into IREF" in text
    assert "| ss | ss | 1.62 V | wcs |" in text and "| tt | tt | 1.80 V | typical |" in text


# Write small 640 x 400 plots, each linked, the low-power sweep beside full power's
def test_plots_are_small_and_linked(made):
    tmp_path, text, _, _ = made
    doc = tmp_path / "doc"
    plots = sorted(path.name for path in doc.glob("datasheet_*.png"))
    assert plots == ["datasheet_model_fit.png", "datasheet_power.png", "datasheet_sparam.png",
                     "datasheet_twotone.png"]
    for name in plots:
        data = (doc / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) <= 80_000
        assert struct.unpack(">II", data[16:24]) == (640, 400)
        assert f"]({name})" in text
    assert "](../project/doc/core_layout.png)" in text
    assert ("at tt, 27 C, full power and ss, 85 C, full power (where OP1dB is least), and at tt, 27 C, low power; "
            "circles mark P1dB. From spec/psweep/POINT/post.log and spec/psweep_lowpower/POINT/post.log") in text
    assert "the transistors' (extracted, spec/twotone/tt_temp_27/twotone_spectrum.csv)" in text


# Say so on the power plot when the run has no low-power sweep
def test_power_plot_without_low_power(tmp_path):
    root, run, _ = build(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "op1db_lowpower" not in line))
    code, _, err = generate(tmp_path, root, run)
    assert code == 0, err
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "this run has no low-power power sweep" in text
    assert tables(text)["Low power"]["op1db_lowpower"][6] == "not run"


# Leave out a statement of the runs not made that the run denies
def test_low_power_model_leaves_its_statement_out(tmp_path):
    root, run, _ = build(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "im3_0dbm,tt lp=1 temp=27,-40.0,dBc,extracted\n")
    code, _, err = generate(tmp_path, root, run)
    assert code == 0, err
    part = (tmp_path / "doc" / "datasheet.md").read_text().split("## Runs not made")[1]
    assert "No low-power model" not in part and "No low-power run of sparam, stress, twotone:" in part


# Refuse a run whose input hash differs from the tree
def test_stale_input_hash_fails(tmp_path):
    root, run, _ = build(tmp_path)
    write(root / "netlist" / "pa_bias.spice", ".subckt pa_bias A B\nR1 A B 1k\n.ends\n")
    code, _, err = generate(tmp_path, root, run)
    assert code == 1
    assert "another design" in err and "netlist/pa_bias.spice (changed)" in err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


# Name the commit's changes when the run is of an uncommitted tree
def test_uncommitted_input_is_named(tmp_path):
    root, run, _ = build(tmp_path)
    write(root / "netlist" / "pa_bias.spice", ".subckt pa_bias A B\nR1 A B 1k\n.ends\n")
    report = json.loads((run / "report.json").read_text())
    changed = (root / "netlist" / "pa_bias.spice").read_bytes()
    report["inputs"]["netlist/pa_bias.spice"] = hashlib.sha256(changed).hexdigest()
    write(run / "report.json", json.dumps(report))
    code, _, err = generate(tmp_path, root, run)
    assert code == 0, err
    assert "with uncommitted changes to netlist/pa_bias.spice" in (tmp_path / "doc" / "datasheet.md").read_text()


# Refuse a run without values.csv, without a verdict, or with a value that is not a number
@pytest.mark.parametrize("spoil, message", [
    (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv is missing"),
    (lambda run: write(run / "report.json", json.dumps(
        {k: v for k, v in json.loads((run / "report.json").read_text()).items() if k != "verdict"})), "no verdict"),
    (lambda run: write(run / "spec" / "values.csv",
                       (run / "spec" / "values.csv").read_text().replace("14.16,dB", "14.1.6,dB")),
     "'14.1.6' is not a number"),
    (lambda run: (run / "spec" / "model" / "tt_temp_27" / "model_fit.csv").unlink(), "model_fit.csv is missing"),
    (lambda run: (run / "spec" / "psweep_lowpower" / "tt_lp_1_temp_27" / "post.log").unlink(), "post.log is missing"),
])
def test_broken_run_fails(tmp_path, spoil, message):
    root, run, _ = build(tmp_path)
    spoil(run)
    code, _, err = generate(tmp_path, root, run)
    assert code == 1 and message in err


# Refuse to tag the figures when the run's inputs do not say which core netlist it read
def test_unknown_netlist_fails(tmp_path):
    root, run, _ = build(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["inputs"]["build/layout/pa_core.extracted.spice"]
    write(run / "report.json", json.dumps(report))
    code, _, err = generate(tmp_path, root, run)
    assert code == 1 and "the figures' tag is unknown" in err


# Refuse a worst value that report.json does not give
def test_report_disagreeing_with_values_fails(tmp_path):
    root, run, _ = build(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.off_current"] = 0.5
    write(run / "report.json", json.dumps(report))
    code, _, err = generate(tmp_path, root, run)
    assert code == 1 and "row off_current" in err


# Refuse a row that report.json calls met while its worst value is past the limit
def test_met_row_past_its_limit_fails(tmp_path):
    root, run, _ = build(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("off_current,tt temp=85,0.64,", "off_current,tt temp=85,1.64,"))
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.off_current"] = 1.64
    write(run / "report.json", json.dumps(report))
    code, _, err = generate(tmp_path, root, run)
    assert code == 1 and "row off_current: report.json says met" in err


# Name every bench that ran mismatch samples
def test_mismatch_samples_are_named(tmp_path):
    root, run, _ = build(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "s21_2g4,tt sample 1,14.0,dB,extracted\n")
    code, _, err = generate(tmp_path, root, run)
    assert code == 0, err
    assert ("No mismatch samples on psweep, model, twotone, psweep_lowpower, quiescent_lowpower, modes: only sparam "
            "(1 samples) and quiescent (3 samples) ran them, in full power only.") in (tmp_path / "doc" / "datasheet.md").read_text()


# Read the corner points of values.csv
def test_points_parse():
    corners = {"tt": {"temp": 27, "params": {"lscale": 1}}, "ff": {"temp": 27}}
    point = datasheet.parse_point("ff lscale=2 temp=-40", corners, "test")
    assert point["params"] == {"lscale": 2.0, "temp": -40.0}
    assert datasheet.label(point, corners) == "ff, -40 C, lscale 2"
    assert datasheet.parse_point("tt sample 6", corners, "test")["sample"] == 6
    assert datasheet.parse_point("tt sample=7", corners, "test")["sample"] == 7
    low = datasheet.parse_point("tt lp=1 temp=85", corners, "test")
    assert datasheet.mode_of(low, corners) == "low" and datasheet.label(low, corners) == "tt, 85 C"
    assert datasheet.is_typical(datasheet.parse_point("tt", corners, "test"), corners)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_point("nokit temp=27", corners, "test")


# Take a row's mode from its name (off) or the lp of its `at`
def test_row_modes():
    def modes(name, at):
        return datasheet.row_modes({"name": name, "at": at}, "test")
    assert modes("mode_change_lv_peak", {"lp": 1}) == ["off"]
    assert modes("op1db_lowpower", {"lp": 1, "temp": [27]}) == ["low"]
    assert modes("kick_decay", {"lp": [0, 1]}) == ["full", "low"]
    assert modes("s21_2g4", {}) == ["full"]
    with pytest.raises(datasheet.DatasheetError):
        modes("s21_half", {"lp": 0.5})


# Split a row of both modes by its points, and show a low-power name without lp = 1 as not run there
def test_summarise_splits_modes():
    corners = {"tt": {"temp": 27}}
    rows = [{"name": "kick_decay", "figure": "kick.kick_decay_db", "min": 40, "unit": "dB", "kind": "project",
             "at": {"lp": [0, 1]}, "modes": ["full", "low"]},
            {"name": "s21_lowpower", "figure": "sparam.s21_db", "min": 6, "unit": "dB", "kind": "project",
             "at": {}, "modes": ["full"]}]
    config = {"corners": corners, "rows": rows, "shown": "signoff/x.toml"}
    values = {"kick_decay": [(datasheet.parse_point("tt lp=0", corners, "t"), 90.0),
                             (datasheet.parse_point("tt lp=1", corners, "t"), 60.0)]}
    report = {"figures": {"spec.kick_decay": 60.0},
              "checks": {"spec": {"items": [{"name": "kick_decay", "status": "pass"},
                                            {"name": "s21_lowpower", "status": "fail", "text": "no sparam"}]}}}
    found = datasheet.summarise(config, values, report, {}, "extracted")
    full = {line["name"]: line for line in found["full"]}
    low = {line["name"]: line for line in found["low"]}
    assert full["kick_decay"]["worst"] == 90.0 and low["kick_decay"]["worst"] == 60.0
    assert full["s21_lowpower"]["state"] == "not run" and full["s21_lowpower"]["reason"] == "no sparam"
    assert low["s21_lowpower"]["state"] == "not run" and "sets no lp = 1" in low["s21_lowpower"]["reason"]
