"""Bench runner tests

Each test puts a stand-in `signoff` on PATH that prints given lines in the form that `signoff sim`
prints them and exits with a given code, and runs scripts/run_benches.py on a tiny configuration.
"""

import os
import pathlib
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parents[1]
RUNNER = HERE / "scripts" / "run_benches.py"

CONFIG = """[[bench]]
name = "sparam"
deck = "bench/sparam.sp"

[[bench]]
name = "sparam_lowpower"
deck = "bench/sparam.sp"

[[bench]]
name = "quiescent"
deck = "bench/quiescent.sp"

[[spec]]
name = "s21_2g4"
figure = "sparam.s21_db"
min = 12

[[spec]]
name = "rollett_k_lscale2"
figure = "sparam.k_min"
min = 1
at = {lscale = 2}

[[spec]]
name = "s11_band"
figure = "sparam.s11_band_max_db"
max = -10
stretch = true

[[spec]]
name = "s21_lowpower"
figure = "sparam_lowpower.s21_db"
min = 6
at = {lp = 1}

[[spec]]
name = "quiescent_power_mismatch"
figure = "quiescent.pq_mw"
max = 55
samples = 30
"""

PENDING = "tiny:spec:rollett_k_lscale2  K 0.06 with lscale 2 at tt; a lever other than RD is next\n"

FAKE_SIGNOFF = """#!/bin/sh
echo "$@" > "$FAKE_DIR/argv"
cat "$FAKE_DIR/output"
exit $(cat "$FAKE_DIR/code")
"""

GOOD = """sparam tt temp=27.0: s21_db=13.772, k_min=1.1505, s11_band_max_db=-13.288
sparam tt lscale=2 temp=27.0: s21_db=13.095, k_min=0.055202, s11_band_max_db=-10.831
row s21_2g4, met on the schematic: 13.77159 dB (at least 12) at tt temp=27.0
row rollett_k_lscale2, missed on the schematic: 0.05520217 (at least 1) at tt lscale=2 temp=27.0
row s11_band, met on the schematic: -13.28801 dB (at most -10) at tt temp=27.0
Not a sign-off. Schematic of pa_match_in, pa_match_out; runs in build/typ/spec
"""


def run(tmp_path, output, code=1, benches=("sparam",), extra=()):
    """Run the runner against the stand-in; its exit code and output."""
    (tmp_path / "bin").mkdir(exist_ok=True)
    fake = tmp_path / "bin" / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    (tmp_path / "output").write_text(output)
    (tmp_path / "code").write_text(str(code))
    (tmp_path / "tiny.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text(PENDING)
    env = dict(os.environ, PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}", FAKE_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(RUNNER), "--config", str(tmp_path / "tiny.toml"),
                             "--pending", str(tmp_path / "pending"), "--out", str(tmp_path / "out"),
                             "--corner", "tt", "--at", "temp=27", "--show", "s21_db,k_min", *extra, *benches],
                            capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


# Pass a run whose only miss is pending, printing the reason and the chosen figures
def test_pending_miss_passes(tmp_path):
    code, out = run(tmp_path, GOOD)
    assert code == 0, out
    assert "run_benches: 2 rows met, 1 missed" in out
    assert "missed rollett_k_lscale2: 0.05520217 (at least 1) at tt lscale=2 temp=27.0" in out
    assert "pending: K 0.06 with lscale 2 at tt; a lever other than RD is next" in out
    assert "run_benches: sparam tt temp=27.0: s21_db 13.772, k_min 1.1505" in out
    argv = (tmp_path / "argv").read_text().split()
    assert argv[:3] == ["sim", str(tmp_path / "tiny.toml"), "sparam"]
    assert ["--corner", "tt"] == argv[argv.index("--corner"):argv.index("--corner") + 2]
    assert ["--at", "temp=27"] == argv[argv.index("--at"):argv.index("--at") + 2]


# Fail on a binding row that missed and is not pending, naming it
def test_miss_not_pending_fails(tmp_path):
    code, out = run(tmp_path, GOOD.replace("row s21_2g4, met", "row s21_2g4, missed"))
    assert code == 1
    assert "FAIL: row s21_2g4 missed and is not on" in out


# Pass a stretch row's miss that is not pending, saying that it gates nothing
def test_stretch_miss_passes(tmp_path):
    code, out = run(tmp_path, GOOD.replace("row s11_band, met", "row s11_band, missed"))
    assert code == 0, out
    assert "missed s11_band (stretch, gates nothing)" in out


# Fail on a bench point that printed an error in place of its figures, and on its unmeasured rows
def test_bench_error_fails(tmp_path):
    output = GOOD.replace("sparam tt temp=27.0: s21_db=13.772, k_min=1.1505, s11_band_max_db=-13.288",
                          "sparam tt temp=27.0: ngspice: Error: no such vector; see run.log")
    output = output.replace("row s21_2g4, met on the schematic: 13.77159 dB (at least 12) at tt temp=27.0",
                            "row s21_2g4, not measured: 1 of 1 runs gave no value")
    code, out = run(tmp_path, output)
    assert code == 1
    assert "FAIL: bench sparam could not run at tt temp=27.0: ngspice: Error: no such vector" in out
    assert "FAIL: rows not measured: s21_2g4" in out


# Fail on a row that signoff printed no line for, on a line it cannot read, and on a crash
@pytest.mark.parametrize("output, code, message", [
    (GOOD.replace("row s11_band, met on the schematic: -13.28801 dB (at most -10) at tt temp=27.0\n", ""), 1,
     "FAIL: row s11_band was not judged"),
    (GOOD + "Traceback (most recent call last):\n", 1, "cannot read: Traceback (most recent call last):"),
    (GOOD, 2, "FAIL: signoff sim exited 2"),
    ("", 1, "FAIL: bench sparam printed no point"),
])
def test_incomplete_run_fails(tmp_path, output, code, message):
    found, out = run(tmp_path, output, code)
    assert found == 1 and message in out


# Judge only the benches asked for, and leave out the sampled rows with --samples 0
def test_rows_of_other_benches_are_left_out(tmp_path):
    output = "quiescent tt temp=27.0: pq_mw=25.4\n"
    code, out = run(tmp_path, output, 0, benches=("quiescent",), extra=("--samples", "0"))
    assert code == 0, out
    assert "0 rows" in out and "s21_lowpower" not in out
    code, out = run(tmp_path, output, 0, benches=("quiescent",))
    assert code == 1 and "FAIL: row quiescent_power_mismatch was not judged" in out


# Refuse a bench that the configuration lacks
def test_unknown_bench_is_refused(tmp_path):
    code, out = run(tmp_path, GOOD, benches=("absent_bench",))
    assert code == 2 and "has no bench absent_bench" in out
