"""thawstack-pa datasheet

Writes doc/datasheet.md and its plots doc/datasheet_*.png from the last sign-off run of
signoff/thawstack.toml. Every figure comes from that run's files; the generator stops with a
plain message when the run is incomplete or is not of the design in the working tree.

    make datasheet
    python3 scripts/datasheet.py --run build/signoff/thawstack --out doc

--root, --config and --pending point it at another project tree (the tests use them).
"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402  (matplotlib's own image library)

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "bench"))
import rfmeas  # noqa: E402

CORE = "pa_core"
CORE_LEAVES = ("pa_cs_lv", "pa_cg_hv", "pa_bias")
STRAPS = "spice/pa_core_straps.spice"
TYPICAL_CORNER = "tt"
AMPLIFIER = "spice/thawstack_pa.spice"
COIL = "spice/coil_q10.spice"
LAYOUT_PICTURE = "doc/core_layout.png"
MODEL_SOURCE = "model/thawstack_model.py"
MODEL_BENCH = "model"
# Figures that compare the model with the transistors
MODEL_VS_TRANSISTORS = {"p1db_error_db", "check_error_db", "im3_model_error_db"}
MISMATCH_BENCH = "quiescent"
ARCHITECTURE_BENCHES = ("sparam", "psweep", "stress", "quiescent", "vg2_rail", "model", "twotone")
TWOTONE_SPAN_HZ = 5e6
STEM_MAX_LINES = 64  # a spectrum with fewer lines in the span is drawn as stems
PLOT_SIZE_IN = (6.4, 4.0)  # 640 x 400 px at 100 dpi
PLOT_DPI = 100
PLOT_MAX_BYTES = 80_000
PLOT_COLOURS = 128
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Pins of thawstack_pa in the order of its .subckt line
PINS = [
    ("RFIN", "input", "RF input from the source; DC-blocked inside pa_match_in"),
    ("RFOUT", "output", "RF output into the load; DC-blocked inside pa_match_out"),
    ("VDD", "supply", "the one rail, through L_vdd to the chip's VDDI: the drain choke, the rail decap and the bias"),
    ("VSS", "ground", "ground; the core returns to it through its drawn ground strap and L_gnd"),
    ("IREF", "input", "bias reference: a current into the pin from a source on VDD"),
]

SUMMARY = (
    "thawstack-pa is a 2.4 GHz class-AB driver power amplifier for a low-power radio transceiver on "
    "IHP SG13G2. Its one stage is a mixed cascode: a thin-oxide sg13_lv NMOS common source, chosen for "
    "its transconductance, under a thick-oxide sg13_hv NMOS common gate whose gate a large cap_cmim holds "
    "at AC ground. The drain swing is shared between the two, so neither device leaves its rating. A "
    "replica current-mirror bias sets the quiescent current from the reference at IREF, and lumped "
    "matches, with their coils outside the drawn core, bring both RF ports to the source and load "
    "impedance.")

UNIT_SUFFIXES = [("_dbm_hz", "dBm/Hz"), ("_dbm", "dBm"), ("_dbc", "dBc"), ("_db", "dB"), ("_pct", "%"),
                 ("_mw", "mW"), ("_ma", "mA"), ("_mv", "mV"), ("_v", "V"), ("_hz", "Hz")]
DECIMALS = {"dB": 2, "dBm": 2, "dBc": 1, "dBm/Hz": 1, "%": 1, "mW": 1, "mA": 2, "mV": 1, "V": 3, "Hz": 0}
SPICE_SCALES = [("meg", 1e6), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12),
                ("f", 1e-15)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    """The run cannot give a datasheet: a missing or unreadable file, row or value."""


def say(text):
    print(f"datasheet: {text}", flush=True)


def number(text, where):
    """A finite float, or a DatasheetError that names where the text came from."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: the value '{text}' is not finite")
    return value


def shown(path, base):
    """A path relative to base where it lies inside it, else as it is."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(base.resolve()))
    except ValueError:
        return str(path)


def unit_of(figure_name):
    for suffix, unit in UNIT_SUFFIXES:
        if figure_name.endswith(suffix):
            return unit
    return ""


def formatted(value, unit):
    """A value with its unit's decimals, and two significant digits at least."""
    digits = DECIMALS.get(unit, 3)
    if value != 0:
        digits = max(digits, 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    return f"{text} {unit}" if unit else text


# ---- configuration ---------------------------------------------------------------------------

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root):
    """The configuration and the files it includes: corners, rows, cells, benches."""
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    layers = [(root / name, read_toml(root / name)) for name in includes] + [(path, config)]
    corners, rows, benches = {}, [], {}
    for source, layer in layers:
        locked = source != path
        for corner in layer.get("corner", []):
            corners[corner["name"]] = corner
        for spec in layer.get("spec", []):
            if "figure" not in spec or "." not in spec["figure"]:
                raise DatasheetError(f"{source}: row {spec.get('name')} has no figure 'bench.name'")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{source}: row {spec['name']} has neither min nor max")
            rows.append(dict(spec, kind="spec" if locked else "project"))
        for bench in layer.get("bench", []):
            benches[bench["name"]] = bench
    if TYPICAL_CORNER not in corners:
        raise DatasheetError(f"{path}: no corner named {TYPICAL_CORNER}")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name is used twice")
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    library = config.get("library", {}).get("cells", [])
    return {"name": path.stem, "corners": corners, "rows": rows, "benches": benches, "cells": cells,
            "library": library}


def transistor_tag(config):
    """'extracted' when the drawn core has its extracted netlist in the configuration."""
    drawn = "extracted" in config["cells"].get(CORE, {})
    return "extracted" if drawn else "schematic"


def source_tag(figure, transistors):
    """extracted or schematic for the transistors, model for the model, or both for a comparison."""
    bench, name = figure.split(".", 1)
    if name in MODEL_VS_TRANSISTORS:
        return f"model vs {transistors}"
    if (bench == MODEL_BENCH and "transistors" not in name) or name.startswith("model_"):
        return "model"
    return transistors


def read_pending(path, config_name):
    """{row or bench: reason} from the pending list (keys CONFIG:spec:ROW or a bare name)."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    pending = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{line_number}: no reason after '{parts[0]}'")
        key, reason = parts
        fields = key.split(":")
        if len(fields) == 3 and fields[1] == "spec":
            if fields[0] != config_name:
                continue
            key = fields[2]
        elif len(fields) != 1:
            continue
        pending[key] = reason.strip()
    return pending


# ---- the run ---------------------------------------------------------------------------------

def read_report(run, config):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: is {run} a finished signoff run?")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not report.get("verdict"):
        raise DatasheetError(f"{path} holds no verdict: the run did not finish")
    if report.get("name") != config["name"]:
        raise DatasheetError(f"{path} is a run of configuration '{report.get('name')}', not '{config['name']}'")
    if not report.get("inputs"):
        raise DatasheetError(f"{path} lists no inputs, so its design cannot be checked against the tree")
    return report


def check_inputs(report, root):
    """Stop unless every input of the run equals the file in the working tree."""
    differ = []
    for name, digest in sorted(report["inputs"].items()):
        path = root / name
        if not path.is_file():
            differ.append(f"{name} (missing)")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(f"{name} (changed)")
    if differ:
        raise DatasheetError("the run is of another design; these inputs differ from the working tree: "
                             + ", ".join(differ) + ". Rerun signoff, or restore the tree that it ran on")


def git(root, *words, binary=False):
    result = subprocess.run(["git", "-C", str(root), *words], capture_output=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)} in {root} failed: {result.stderr.decode().strip()}")
    return result.stdout if binary else result.stdout.decode().strip()


def design_commit(root, report):
    """The short commit of HEAD, naming the committed inputs that the tree has changed since."""
    commit = git(root, "rev-parse", "--short", "HEAD")
    tracked = git(root, "ls-tree", "-r", "--name-only", "HEAD", "--", *report["inputs"]).splitlines()
    changed = [name for name in tracked
               if hashlib.sha256(git(root, "cat-file", "blob", f"HEAD:{name}", binary=True)).hexdigest()
               != report["inputs"][name]]
    if changed:
        return f"{commit}, with uncommitted changes to {', '.join(changed)}"
    return commit


def parse_point(where, corners, origin):
    """{'corner', 'params', 'sample'} from a point such as 'ss lscale=2 temp=85' or 'tt sample 6'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{origin}: '{where}' does not start with a corner")
    params, sample = {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(number(rest.pop(0), origin))
        elif "=" in word:
            key, value = word.split("=", 1)
            if key == "sample":
                sample = int(number(value, origin))
            else:
                params[key] = number(value, origin)
        else:
            raise DatasheetError(f"{origin}: can't read '{word}' in the point '{where}'")
    return {"corner": words[0], "params": params, "sample": sample, "where": where}


def folder_point(name, corners, origin):
    """The point of a run folder such as 'ff_lscale_2_temp_-40' or 'tt_sample_3'."""
    words = name.split("_")
    if len(words) % 2 == 0:
        raise DatasheetError(f"{origin}: can't read the corner point of folder '{name}'")
    pairs = [f"{words[k]}={words[k + 1]}" for k in range(1, len(words), 2)]
    return parse_point(" ".join([words[0], *pairs]), corners, origin)


def folder_of(point):
    return point["where"].replace(" ", "_").replace("=", "_")


def effective(point, corners, key):
    corner = corners[point["corner"]]
    if key in point["params"]:
        return point["params"][key]
    return corner.get("params", {}).get(key, corner.get(key))


def is_typical(point, corners):
    typical = corners[TYPICAL_CORNER]
    return (point["corner"] == TYPICAL_CORNER and point["sample"] is None
            and effective(point, corners, "temp") == typical["temp"])


def label(point, corners):
    """A corner point in words: 'ss, 85 C', 'ff, -40 C, lscale 2', 'tt, 27 C, sample 6'."""
    parts = [point["corner"], f"{effective(point, corners, 'temp'):g} C"]
    for key, value in point["params"].items():
        if key == "vdd":
            parts.append(f"{value:g} V")
        elif key != "temp":
            parts.append(f"{key} {value:g}")
    if point["sample"] is not None:
        parts.append(f"sample {point['sample']}")
    return ", ".join(parts)


def read_values(run, config):
    """{row: [(point, value)]} from spec/values.csv, every line read or the run refused."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the run wrote no values")
    rows = {row["name"]: row for row in config["rows"]}
    values = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: the header is {header}, not {VALUES_HEADER}")
        for line_number, line in enumerate(reader, 2):
            origin = f"{path}:{line_number}"
            if len(line) != len(VALUES_HEADER):
                raise DatasheetError(f"{origin}: {len(line)} fields, not {len(VALUES_HEADER)}")
            name, where, text, unit, _ = line
            if name not in rows:
                raise DatasheetError(f"{origin}: row '{name}' is in neither configuration file: the run is "
                                     "of another configuration")
            if unit != rows[name].get("unit", ""):
                raise DatasheetError(f"{origin}: row {name} is in '{unit}', its configuration says "
                                     f"'{rows[name].get('unit', '')}'")
            point = parse_point(where, config["corners"], origin)
            values.setdefault(name, []).append((point, number(text, origin)))
    return values


def row_states(report):
    """{row: signoff's state} from the spec items and the stretch notes of report.json."""
    spec = report.get("checks", {}).get("spec")
    if not spec:
        raise DatasheetError("report.json has no spec check")
    states = {}
    for item in spec.get("items", []):
        states[item["name"]] = {"pass": "met", "fail": "failed"}.get(item.get("status"), item.get("status"))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), (met|missed|not measured)\b", note)
        if match:
            states[match[1]] = match[2]
    return states


def worst_index(row, numbers):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        margins = [min(v - low, high - v) for v in numbers]
        return int(np.argmin(margins))
    return int(np.argmin(numbers)) if low is not None else int(np.argmax(numbers))


def summarise(config, values, report, pending, transistors):
    """One table line per row: typical, worst and where, source and state."""
    corners, states = config["corners"], row_states(report)
    figures = report.get("figures", {})
    lines = []
    for row in config["rows"]:
        name = row["name"]
        if name not in states:
            raise DatasheetError(f"report.json does not judge row {name}: the run is of another configuration")
        points = values.get(name, [])
        reported = figures.get(f"spec.{name}")
        line = {"row": row, "tag": source_tag(row["figure"], transistors), "pending": pending.get(name),
                "typical": None, "worst": None, "where": "", "count": len(points)}
        if not points:
            if reported is not None:
                raise DatasheetError(f"report.json gives row {name} the value {reported}, values.csv none")
            line["state"] = "not measured in this run"
            lines.append(line)
            continue
        numbers = [value for _, value in points]
        worst = worst_index(row, numbers)
        if reported is None or abs(reported - numbers[worst]) > 1e-9 * max(1.0, abs(reported)):
            raise DatasheetError(f"row {name}: the worst value in values.csv is {numbers[worst]}, "
                                 f"report.json's is {reported}")
        typical = [k for k, (point, _) in enumerate(points) if is_typical(point, corners)]
        typical.sort(key=lambda k: ("temp" not in points[k][0]["params"], len(points[k][0]["params"])))
        if typical:
            line["typical"] = numbers[typical[0]]
        elif len(points) == 1:
            line["typical"] = numbers[0]
        point = points[worst][0]
        if len(points) == 1:
            line["where"] = f"{label(point, corners)} only"
        else:
            line["worst"] = numbers[worst]
            line["where"] = label(point, corners)
            if point["sample"] is not None:
                line["where"] += f" of {sum(p['sample'] is not None for p, _ in points)}"
        line["worst_point"] = point
        line["state"] = states[name]
        lines.append(line)
    return lines


def bench_folders(run, config):
    """{bench: {folder name: point}} for the bench folders under spec/."""
    spec = run / "spec"
    found = {}
    for folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        if folder.name not in config["benches"]:
            raise DatasheetError(f"{folder}: the run holds bench '{folder.name}', which the configuration "
                                 "does not: the run is of another configuration")
        found[folder.name] = {point.name: folder_point(point.name, config["corners"], point)
                              for point in sorted(folder.iterdir()) if point.is_dir()}
    return found


def typical_folder(run, bench, folders, corners):
    """The folder of a bench at tt, 27 C (an explicit temp=27 first), or a DatasheetError."""
    choices = [name for name, point in folders.get(bench, {}).items()
               if is_typical(point, corners) and effective(point, corners, "lscale") in (None, 1)]
    if not choices:
        raise DatasheetError(f"{run / 'spec' / bench} has no folder at {TYPICAL_CORNER}, "
                             f"{corners[TYPICAL_CORNER]['temp']:g} C")
    return min(choices, key=lambda name: (folders[bench][name]["params"].get("temp") is None, len(name)))


def needed(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def read_figures(folder):
    """{name: value} of the 'name = value' lines of a bench's log (post.log, command.log or run.log)."""
    for log in ("post.log", "command.log", "run.log"):
        path = folder / log
        if path.is_file():
            break
    else:
        raise DatasheetError(f"{folder} holds no post.log, command.log or run.log")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*", line)
        if match:
            found[match[1]] = number(match[2], path)
    if not found:
        raise DatasheetError(f"{path} holds no 'name = value' line")
    return path, found


def unjudged_figures(run, config, values, folders, transistors):
    """The figures that each bench prints at tt, 27 C and no row judges."""
    corners, table = config["corners"], []
    for bench in folders:
        # Several rows may judge one figure (at other corner points)
        judged = {}
        for row in config["rows"]:
            if row["figure"].split(".", 1)[0] == bench:
                judged.setdefault(row["figure"].split(".", 1)[1], []).append(row["name"])
        folder = typical_folder(run, bench, folders, corners)
        path, found = read_figures(run / "spec" / bench / folder)
        # Check the folder against values.csv: a figure that a row judges there must read the same.
        compared = 0
        for figure, names in judged.items():
            for name in names:
                for point, value in values.get(name, []):
                    if folder_of(point) != folder or figure not in found:
                        continue
                    compared += 1
                    if abs(found[figure] - value) > 1e-6 * max(1.0, abs(value)):
                        raise DatasheetError(f"{path}: {figure} = {found[figure]}, values.csv has {value} for "
                                             f"row {name} at {point['where']}")
        if any(values.get(name) for names in judged.values() for name in names) and not compared:
            raise DatasheetError(f"{path}: no figure that values.csv holds for {bench} at {folder}")
        point = folders[bench][folder]
        for figure, value in found.items():
            if figure not in judged:
                table.append((f"{bench}.{figure}", label(point, corners), value,
                              source_tag(f"{bench}.{figure}", transistors)))
    return table


# ---- files of the benches --------------------------------------------------------------------

def read_touchstone(path):
    """Frequencies (Hz) and S (n x 2 x 2) of a 2-port Touchstone file, R = rfmeas.R0 checked."""
    scale = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
    option, numbers = None, []
    for line in needed(path).read_text().splitlines():
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            option = text[1:].lower().split()
            continue
        numbers.extend(number(word, path) for word in text.split())
    # Read the option line, whose words may come in any order (defaults GHz S MA R 50)
    if option is None:
        raise DatasheetError(f"{path} has no option line '# ...'")
    unit = next((word for word in option if word in scale), "ghz")
    form = next((word for word in option if word in ("ri", "ma", "db")), "ma")
    if any(word in option for word in ("y", "z", "h", "g")):
        raise DatasheetError(f"{path}: holds no S-parameters ('# {' '.join(option)}')")
    reference = number(option[option.index("r") + 1], path) if "r" in option[:-1] else 50.0
    if reference != rfmeas.R0:
        raise DatasheetError(f"{path}: the reference is {reference:g} ohm, not {rfmeas.R0:g} ohm")
    if not numbers or len(numbers) % 9:
        raise DatasheetError(f"{path}: {len(numbers)} numbers do not make 2-port lines of 9")
    data = np.array(numbers).reshape(-1, 9)
    a, b = data[:, 1::2], data[:, 2::2]
    if form == "ri":
        s = a + 1j * b
    else:
        magnitude = 10 ** (a / 20) if form == "db" else a
        s = magnitude * np.exp(1j * np.radians(b))
    # Touchstone 1 orders a 2-port's columns S11 S21 S12 S22
    return data[:, 0] * scale[unit], s.reshape(-1, 2, 2).transpose(0, 2, 1)


def read_post_log(path):
    """psweep's steps as columns by name, its rail voltage and its figures."""
    text = needed(path).read_text()
    header, steps, vdd = None, [], None
    for line in text.splitlines():
        if not line.startswith("#"):
            continue
        words = line[1:].split()
        if not words:
            continue
        if vdd is None and (match := re.search(rf"vdd = ({NUMBER}) V", line)):
            vdd = number(match[1], path)
        if words[0] == "step":
            header = words
        elif header and re.fullmatch(r"\d+", words[0]):
            steps.append([number(word, path) for word in words[:len(header) - 1]])
    if not header or len(steps) < 3 or vdd is None:
        raise DatasheetError(f"{path}: no step table with its header and vdd")
    columns = {name: np.array([step[k] for step in steps]) for k, name in enumerate(header[:-1])}
    for name in ("pin_dBm", "gain_dB", "idd_mA", "pae_%"):
        if name not in columns:
            raise DatasheetError(f"{path}: the step table has no column {name}")
    columns["pout_dBm"] = columns["pin_dBm"] + columns["gain_dB"]
    _, figures = read_figures(path.parent)
    for name in ("op1db_dbm", "ip1db_dbm"):
        if name not in figures:
            raise DatasheetError(f"{path}: no line '{name} = ...'")
    # Check the table against the figures it prints, with the project's one P1dB
    try:
        found = rfmeas.p1db(columns["pin_dBm"], columns["pout_dBm"], vdd * columns["idd_mA"] * 1e-3)
    except rfmeas.P1dBError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if abs(found.op1db_dbm - figures["op1db_dbm"]) > 0.02:
        raise DatasheetError(f"{path}: the step table gives OP1dB {found.op1db_dbm:.3f} dBm, the log "
                             f"{figures['op1db_dbm']:.3f} dBm")
    return columns, figures


def read_columns(path, names):
    """Columns of a CSV file whose header is exactly `names`."""
    with needed(path).open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != names:
            raise DatasheetError(f"{path}: the header is {header}, not {names}")
        lines = [[number(word, f"{path}:{k}") for word in line] for k, line in enumerate(reader, 2) if line]
    if len(lines) < 2 or any(len(line) != len(names) for line in lines):
        raise DatasheetError(f"{path}: needs two lines or more of {len(names)} numbers")
    data = np.array(lines)
    return {name: data[:, k] for k, name in enumerate(names)}


# ---- plots -----------------------------------------------------------------------------------

def new_plot(panels=1):
    plt.style.use("default")
    figure, axes = plt.subplots(1, panels, figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    return figure, axes


def save(figure, path):
    """Write a plot as a palette PNG, which is a third of Agg's RGBA file for line plots."""
    figure.tight_layout()
    figure.canvas.draw()
    pixels = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)
    # Mark the file as generated
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "thawstack-pa scripts/datasheet.py (make datasheet): generated, do not edit")
    Image.fromarray(pixels).quantize(colors=PLOT_COLOURS, method=Image.Quantize.MEDIANCUT,
                                     dither=Image.Dither.NONE).save(path, optimize=True, pnginfo=text)
    size = path.stat().st_size
    if size > PLOT_MAX_BYTES:
        raise DatasheetError(f"{path.name} is {size // 1000} kB, more than {PLOT_MAX_BYTES // 1000} kB")


def plot_sparam(run, out, points, corners):
    figure, axes = new_plot()
    colours = {"S11": "tab:blue", "S21": "tab:red", "S22": "tab:green"}
    for (point, style) in zip(points, ("-", "--")):
        path = run / "spec" / "sparam" / folder_of(point) / "thawstack_pa.s2p"
        say(f"reading {path}")
        frequency, s = read_touchstone(path)
        for name, (i, j) in (("S11", (0, 0)), ("S21", (1, 0)), ("S22", (1, 1))):
            decibels = 20 * np.log10(np.maximum(np.abs(s[:, i, j]), 1e-12))
            axes.semilogx(frequency / 1e9, decibels, style, color=colours[name],
                          label=f"{name}, {label(point, corners)}")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_xlim(0.1, 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_sparam.png")


def plot_power(run, out, points, corners):
    figure, axes = new_plot()
    efficiency = axes.twinx()
    for (point, style) in zip(points, ("-", "--")):
        path = run / "spec" / "psweep" / folder_of(point) / "post.log"
        say(f"reading {path}")
        steps, figures = read_post_log(path)
        name = label(point, corners)
        axes.plot(steps["pin_dBm"], steps["pout_dBm"], style, marker=".", color="tab:blue", label=f"Pout, {name}")
        axes.plot(steps["pin_dBm"], steps["gain_dB"], style, marker=".", color="tab:green", label=f"gain, {name}")
        efficiency.plot(steps["pin_dBm"], steps["pae_%"], style, marker=".", color="tab:red", label=f"PAE, {name}")
        axes.plot([figures["ip1db_dbm"]], [figures["op1db_dbm"]], "o", color="black", fillstyle="none")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("output power (dBm), gain (dB)")
    efficiency.set_ylabel("PAE (%)")
    axes.grid(True, alpha=0.3)
    handles = axes.get_legend_handles_labels()
    extra = efficiency.get_legend_handles_labels()
    axes.legend(handles[0] + extra[0], handles[1] + extra[1], fontsize=7, loc="lower right")
    save(figure, out / "datasheet_power.png")


def plot_model_fit(folder, out):
    fit = read_columns(folder / "model_fit.csv",
                       ["pin_dbm", "pout_dbm", "phase_deg", "model_pout_dbm", "model_phase_deg"])
    check = read_columns(folder / "model_check.csv", ["pin_dbm", "pout_dbm", "model_pout_dbm"])
    say(f"reading {folder / 'model_fit.csv'} and model_check.csv")
    figure, (amam, ampm) = new_plot(2)
    amam.plot(fit["pin_dbm"], fit["pout_dbm"], "o", markersize=3, color="tab:blue", label="transistors, fit")
    amam.plot(check["pin_dbm"], check["pout_dbm"], "x", color="tab:orange", label="transistors, check")
    amam.plot(fit["pin_dbm"], fit["model_pout_dbm"], "-", color="black", label="model")
    amam.set_xlabel("available input power (dBm)")
    amam.set_ylabel("output power (dBm)")
    amam.set_title("AM-AM", fontsize=9)
    amam.legend(fontsize=7)
    ampm.plot(fit["pin_dbm"], fit["phase_deg"], "o", markersize=3, color="tab:blue", label="transistors")
    ampm.plot(fit["pin_dbm"], fit["model_phase_deg"], "-", color="black", label="model")
    ampm.set_xlabel("available input power (dBm)")
    ampm.set_ylabel("phase from small signal (deg)")
    ampm.set_title("AM-PM", fontsize=9)
    ampm.legend(fontsize=7)
    for axes in (amam, ampm):
        axes.grid(True, alpha=0.3)
    save(figure, out / "datasheet_model_fit.png")


def plot_twotone(spectra, out):
    """Draw a spectrum of bins as a line, and one of a few tones (the transistors') as stems."""
    figure, axes = new_plot()
    data = []
    for name, path in spectra:
        say(f"reading {path}")
        columns = read_columns(path, ["offset_hz", "power_dbm"])
        inside = np.abs(columns["offset_hz"]) <= TWOTONE_SPAN_HZ
        if not np.any(inside):
            raise DatasheetError(f"{path}: no line within {TWOTONE_SPAN_HZ / 1e6:g} MHz of the carrier")
        data.append((name, columns["offset_hz"][inside] / 1e6, columns["power_dbm"][inside]))
    bottom = min(np.min(power) for _, _, power in data) - 10
    for (name, offset, power), colour in zip(data, ("black", "tab:red")):
        if offset.size >= STEM_MAX_LINES:
            axes.plot(offset, power, "-", linewidth=0.8, color=colour, label=name, zorder=4)
        else:
            axes.vlines(offset, bottom, power, color=colour, linewidth=3, alpha=0.5, zorder=3)
            axes.plot(offset, power, "o", markersize=5, color=colour, label=name, zorder=3)
    axes.set_ylim(bottom=bottom)
    axes.set_xlim(-TWOTONE_SPAN_HZ / 1e6, TWOTONE_SPAN_HZ / 1e6)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("output power (dBm)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "datasheet_twotone.png")


# ---- runs not made ---------------------------------------------------------------------------

def not_made(root, config, report, folders, pending):
    """The runs that were not made, each statement checked against the run and the tree."""
    items, benches = [], config["benches"]

    def contradicted(claim, evidence):
        raise DatasheetError(f"runs not made: '{claim}' no longer holds ({evidence}); update not_made() "
                             "in scripts/datasheet.py")

    # Check the mismatch samples
    sampled = {bench: sum(point["sample"] is not None for point in points.values())
               for bench, points in folders.items()}
    others = [bench for bench in folders if bench != MISMATCH_BENCH]
    if any(sampled[bench] for bench in others):
        contradicted("no mismatch samples on the RF benches",
                     ", ".join(f"{bench} has {sampled[bench]}" for bench in others if sampled[bench]))
    items.append(f"No mismatch samples on {', '.join(others)}: only {MISMATCH_BENCH} ran them, "
                 f"{sampled.get(MISMATCH_BENCH, 0)} samples at {TYPICAL_CORNER}.")

    # Check that the matches and the coil stay netlists
    core = (CORE, *CORE_LEAVES)
    lumped = [cell for cell in config["library"] if cell not in core]
    lumped += [name for name in config["cells"] if name not in core and name not in lumped]
    drawn = [name for name in lumped if {"layout", "extracted"} & set(config["cells"].get(name, {}))]
    if drawn:
        contradicted("no extraction of the matches or the coils", f"{', '.join(drawn)} has a layout key")
    quality = re.search(rf"Q = ({NUMBER})", needed(root / COIL).read_text())
    if not quality:
        raise DatasheetError(f"{root / COIL} does not state its coil's Q ('Q = ...')")
    items.append(f"No extraction of the matches or the coils: {', '.join(lumped)} run from their netlists; "
                 f"every coil is a lumped L with series R for Q = {quality[1]} ({COIL}).")

    # Check the amplifier's inductors
    inductors = [line.split()[0] for line in needed(root / AMPLIFIER).read_text().splitlines()
                 if line[:1].lower() == "l"]
    if sorted(name.upper() for name in inductors) != ["LC", "LCG", "LD", "LGND", "LVDD"]:
        contradicted("no EM simulation beyond the bonds and the straps' formula",
                     f"{AMPLIFIER} holds {', '.join(inductors)}")
    items.append("No EM simulation of the package, the bond wires or the on-chip straps: the bonds are the "
                 f"lumped L_vdd and L_gnd of {AMPLIFIER}, and the straps' inductance is the straight-bar "
                 f"formula of {STRAPS}, with no mutual inductance between them.")

    # Check the bench names for load-pull, trimming and aging
    for words, claim in ((("load", "pull"), "No load-pull: every large-signal bench drives the one fixed load "
                                            "through pa_match_out."),
                         (("trim",), "No trimming: the design has no trim, so every figure is untrimmed."),
                         (("aging", "ageing", "hci", "bti", "lifetime"),
                          "No aging (hot-carrier or bias-temperature) run: the stress rows bound the peak "
                          "voltages, not their effect over the lifetime.")):
        names = [name for name in [*benches, *config["cells"], *(row["name"] for row in config["rows"])]
                 if any(word in name.lower() for word in words)]
        if names:
            contradicted(claim, f"the configuration has {', '.join(names)}")
        items.append(claim)

    # Detect the benches that the run lacks
    rows_of = {}
    for row in config["rows"]:
        rows_of.setdefault(row["figure"].split(".", 1)[0], []).append(row["name"])
    for bench in dict.fromkeys([*ARCHITECTURE_BENCHES, *rows_of, *benches]):
        if bench in folders:
            continue
        if bench in benches:
            why = "in the configuration, but no folder in this run"
        elif bench in pending:
            why = f"{pending[bench]}, says signoff/pending"
        else:
            why = "not in the configuration"
        rows = f" (rows {', '.join(rows_of[bench])})" if bench in rows_of and bench not in pending else ""
        items.append(f"Bench {bench}{rows}: {why}.")
    for check in report.get("not_run", []):
        items.append(f"signoff did not run: {check}.")
    return items


# ---- the datasheet ---------------------------------------------------------------------------

def subcircuit_ports(root):
    """Ports and parameters of the amplifier's .subckt line, checked against the pin table."""
    path = needed(root / AMPLIFIER)
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            if [port.upper() for port in ports] != [pin for pin, _, _ in PINS]:
                raise DatasheetError(f"{path}: the ports are {' '.join(ports)}, the datasheet's pin table has "
                                     f"{' '.join(pin for pin, _, _ in PINS)}: update PINS in scripts/datasheet.py")
            return words[1], params
    raise DatasheetError(f"{path} has no .subckt line")


def spice_value(text, where):
    match = re.fullmatch(rf"({NUMBER})([a-z]*)", text.lower())
    if not match:
        raise DatasheetError(f"{where}: '{text}' is not a SPICE number")
    scale = next((factor for prefix, factor in SPICE_SCALES if match[2].startswith(prefix)), 1.0)
    return float(match[1]) * scale


def reference_current(root, config):
    """The current that the decks feed into IREF, the same in every deck."""
    found = {}
    for bench in config["benches"].values():
        if "deck" not in bench:
            continue
        path = needed(root / bench["deck"])
        for line in path.read_text().splitlines():
            match = re.match(r"\s*i\w*\s+\S+\s+iref\s+(?:dc\s+)?(\S+)", line, re.IGNORECASE)
            if match:
                found[bench["deck"]] = spice_value(match[1], path)
    if not found:
        raise DatasheetError("no deck of the configuration feeds IREF")
    if len(set(found.values())) != 1:
        raise DatasheetError("the decks feed different currents into IREF: "
                             + ", ".join(f"{deck} {value:g} A" for deck, value in found.items()))
    return next(iter(found.values()))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def cell(text):
    return str(text).replace("|", "\\|")


def passives(corner):
    kinds = {key: corner[key] for key in ("res", "cap", "hbt") if key in corner}
    if not kinds:
        return "typical"
    if len(set(kinds.values())) == 1 and len(kinds) == 3:
        return next(iter(kinds.values()))
    return ", ".join(f"{key} {value}" for key, value in kinds.items())


def render(context):
    c = context
    config, corners = c["config"], c["config"]["corners"]
    typical = corners[TYPICAL_CORNER]
    text = ["# thawstack-pa datasheet", ""]
    text += [f"Generated by `scripts/datasheet.py` (`make datasheet`) from the sign-off run in `{c['run_name']}` "
             f"of {c['date']}, on the design of commit {c['commit']}; the run's inputs equal the working tree. "
             f"signoff's verdict on the run: **SIGNOFF {c['report']['verdict']}**. Every figure here comes "
             "from that run.", ""]
    text += [SUMMARY, ""]

    # Write the pins
    name, params = c["subcircuit"]
    text += ["## Pins", "",
             f"You instantiate `{name}` from `{AMPLIFIER}`. Its ports, in order:", "",
             "| pin | direction | what it is |", "|---|---|---|"]
    text += [f"| {pin} | {direction} | {about} |" for pin, direction, about in PINS]
    for key, value in params.items():
        text += ["", f"Its parameter `{key}` (default {value}) scales L_vdd, L_gnd and the drawn straps' "
                     "inductance for the stability and kick rows that double them; leave it at its default."]
    text += [""]

    # Write the operating conditions
    temps = sorted({float(t) for row in config["rows"] for t in np.atleast_1d(row.get("at", {}).get("temp", []))}
                   | {float(corner["temp"]) for corner in corners.values()})
    text += ["## Operating conditions", "",
             f"You run it from one rail over the supply range of the corners below, from {temps[0]:g} to "
             f"{temps[-1]:g} C, with {c['iref'] * 1e6:g} uA into IREF and {rfmeas.R0:g} ohm at both RF ports. "
             f"signoff runs each row at these corners, at the temperatures the row names; the typical point is "
             f"{TYPICAL_CORNER} at {typical['temp']:g} C.", "",
             "| corner | process | VDD | resistors, capacitors, HBTs |", "|---|---|---|---|"]
    text += [f"| {name} | {corner['process']} | {corner['vdd']:.2f} V | {passives(corner)} |"
             for name, corner in corners.items()]
    text += [""]

    # Write the figures
    tags = sorted({line["tag"] for line in c["lines"]})
    meaning = {"extracted": f"the whole drawn core ({CORE}: {', '.join(CORE_LEAVES)} and their straps) from "
                            "its extracted layout, the matches and coils from their netlists",
               "schematic": "every block from its netlist",
               "model": "the Python model fitted at that corner point"}
    text += ["## Figures", "",
             "Each row holds over the corner points it names. Typical is its value at the typical point; "
             "worst is the value nearest the limit, or past it, and where is its corner point. Rows marked "
             "project are the project's own; the rest are the specification's. Stretch rows are goals beyond "
             "the limits. The source says what was simulated:", ""]
    text += [f"- *{tag}*: {meaning[tag]}." for tag in tags if tag in meaning]
    text += [f"- *{tag}*: the model against the {c['transistors']} transistors, at drive levels the fit never "
             "saw." for tag in tags if tag.startswith("model vs")]
    text += ["", "| row | what | limit | typical | worst | where | source | state |",
             "|---|---|---|---|---|---|---|---|"]
    for line in c["lines"]:
        row = line["row"]
        marks = [word for word, on in (("project", row["kind"] == "project"), ("stretch", row.get("stretch")))
                 if on]
        name = f"`{row['name']}`" + (f" ({', '.join(marks)})" if marks else "")
        unit = row.get("unit", "")
        typical_text = formatted(line["typical"], unit) if line["typical"] is not None else "-"
        worst_text = formatted(line["worst"], unit) if line["worst"] is not None else "-"
        state = line["state"] + ("; pending" if line["pending"] else "")
        text.append(f"| {name} | {cell(row.get('about', ''))} | {limit_text(row)} | {typical_text} | "
                    f"{worst_text} | {line['where'] or '-'} | {line['tag']} | {state} |")
    waiting = [line for line in c["lines"] if line["pending"]]
    if waiting:
        text += ["", "Pending rows, with their reasons from `signoff/pending`:", ""]
        text += [f"- `{line['row']['name']}`: {line['pending']}" for line in waiting]
    text += [""]

    # Write the figures that no row judges
    if c["unjudged"]:
        text += ["## Figures without a limit", "",
                 "The benches also print figures that no row judges. At the typical point:", "",
                 "| figure | where | value | source |", "|---|---|---|---|"]
        text += [f"| `{figure}` | {where} | {formatted(value, unit_of(figure))} | {tag} |"
                 for figure, where, value, tag in c["unjudged"]]
        text += [""]

    # Write the views
    text += ["## Views", "", "| view | files | made by |", "|---|---|---|"]
    text += [f"| {view} | {files} | {made} |" for view, files, made in c["views"]]
    text += [""]

    # Write the plots
    text += ["## Plots", ""]
    for title, image, caption in c["plots"]:
        text += [f"### {title}", ""]
        if image:
            text += [f"![{title}]({image})", ""]
        text += [f"*{caption}*", ""]

    # Write the runs not made
    text += ["## Runs not made", ""]
    text += [f"- {item}" for item in c["not_made"]]
    return "\n".join(text) + "\n"


def views(root, run, run_name, folders, config):
    rows = []
    schematics = sorted(path.stem for path in (root / "cells").glob("*.sch"))
    if not schematics:
        raise DatasheetError(f"{root / 'cells'} holds no schematic")
    rows.append(("schematics", f"`cells/*.sch`: {', '.join(schematics)}", "xschem"))
    leaves = sorted(path.stem for path in (root / "netlist").glob("*.spice"))
    levels = sorted(path.stem for path in (root / "spice").glob("*.spice"))
    if not leaves or not levels:
        raise DatasheetError(f"{root} lacks netlist/*.spice or spice/*.spice")
    rows.append(("netlists", f"`netlist/*.spice`: {', '.join(leaves)}", "`make netlist`, from the schematics"))
    rows.append(("", f"`spice/*.spice`: {', '.join(levels)}", "hand-written"))
    extracted = [config["cells"][CORE]["extracted"]] if "extracted" in config["cells"].get(CORE, {}) else []
    for path in extracted:
        needed(root / path)
    if extracted:
        rows.append(("extracted netlists", ", ".join(f"`{path}`" for path in extracted) + " (not committed)",
                     "`make extract`"))
    touchstone = [name for name in folders.get("sparam", {})]
    for name in touchstone:
        needed(run / "spec" / "sparam" / name / "thawstack_pa.s2p")
    if touchstone:
        rows.append(("Touchstone", f"`{run_name}/spec/sparam/POINT/thawstack_pa.s2p`, one for each of the "
                                   f"{len(touchstone)} corner points", "the sparam bench, in this run"))
    if (root / MODEL_SOURCE).is_file():
        rows.append(("behavioural model", f"`{MODEL_SOURCE}`", "`make model`"))
    else:
        rows.append(("behavioural model", f"`{MODEL_SOURCE}`: not in this tree", "`make model`"))
    return rows


def row_with(lines, figure):
    """The table line of the row on this figure with the most corner points."""
    choices = [line for line in lines if line["row"]["figure"] == figure]
    if not choices or not max(line["count"] for line in choices):
        raise DatasheetError(f"the run has no value of {figure}, which the plots need")
    return max(choices, key=lambda line: line["count"])


def typical_and_worst(run, bench, figure, folders, corners, lines):
    """The bench's typical point, and the point where the row of FIGURE is worst if that is another."""
    worst = row_with(lines, figure)["worst_point"]
    typical = folders[bench][typical_folder(run, bench, folders, corners)]
    return [typical] + ([worst] if folder_of(worst) != folder_of(typical) else [])


def make_plots(run, out, folders, config, lines, transistors, root, out_final):
    corners, plots = config["corners"], []
    where = {name: label(point, corners) for bench in folders.values() for name, point in bench.items()}

    # Plot the S-parameters
    if "sparam" in folders:
        points = typical_and_worst(run, "sparam", "sparam.s21_db", folders, corners, lines)
        plot_sparam(run, out, points, corners)
        names = " and ".join(label(point, corners) for point in points)
        plots.append(("S-parameters", "datasheet_sparam.png",
                      f"S11, S21 and S22 at {names}" + (", where S21 is least" if len(points) > 1 else "")
                      + f"; from spec/sparam/POINT/thawstack_pa.s2p of this run; {transistors}."))
    else:
        plots.append(("S-parameters", None, "Not plotted: this run has no sparam bench."))

    # Plot the power sweep
    if "psweep" in folders:
        points = typical_and_worst(run, "psweep", "psweep.op1db_dbm", folders, corners, lines)
        plot_power(run, out, points, corners)
        names = " and ".join(label(point, corners) for point in points)
        plots.append(("Gain, output power and PAE", "datasheet_power.png",
                      f"Against the available input power at {names}"
                      + (", where OP1dB is least" if len(points) > 1 else "")
                      + f"; circles mark P1dB. From spec/psweep/POINT/post.log of this run; {transistors}."))
    else:
        plots.append(("Gain, output power and PAE", None, "Not plotted: this run has no psweep bench."))

    # Plot the model's fit and the two-tone spectra
    if MODEL_BENCH in folders:
        name = typical_folder(run, MODEL_BENCH, folders, corners)
        folder = run / "spec" / MODEL_BENCH / name
        plot_model_fit(folder, out)
        plots.append(("AM-AM and AM-PM", "datasheet_model_fit.png",
                      f"At {where[name]}: the transistors ({transistors}) in the sweep that the model was fitted "
                      "on and in a second sweep that it never saw, and the model's curves (model). From "
                      f"spec/{MODEL_BENCH}/{name}/model_fit.csv and model_check.csv of this run."))
        spectra = [("model", needed(folder / "model_twotone.csv"))]
        caption = (f"Two-tone output spectrum at {where[name]}, within {TWOTONE_SPAN_HZ / 1e6:g} MHz of the "
                   f"carrier: the model's (model, spec/{MODEL_BENCH}/{name}/model_twotone.csv)")
        if "twotone" in folders:
            other = typical_folder(run, "twotone", folders, corners)
            spectra.append(("transistors", needed(run / "spec" / "twotone" / other / "twotone_spectrum.csv")))
            caption += f" and the transistors' ({transistors}, spec/twotone/{other}/twotone_spectrum.csv)"
        else:
            caption += "; this run has no transistor two-tone"
        plot_twotone(spectra, out)
        plots.append(("Two-tone spectrum", "datasheet_twotone.png", caption + ", of this run."))
    else:
        plots.append(("AM-AM, AM-PM and two-tone spectrum", None,
                      f"Not plotted: this run has no {MODEL_BENCH} bench (see Runs not made)."))

    # Link the drawn core
    picture = needed(root / LAYOUT_PICTURE)
    plots.append(("The drawn core", os.path.relpath(picture, out_final),
                  f"pa_cs_lv, pa_cg_hv and pa_bias as `make layout` draws them; the picture is "
                  f"{LAYOUT_PICTURE} in the tree, not part of this run."))
    return plots


def generate(args):
    root = args.root.resolve()
    config_path = args.config or root / "signoff" / "thawstack.toml"
    pending_path = args.pending or root / "signoff" / "pending"
    run, out = args.run, args.out

    # Read the configuration and the pending list
    say(f"reading {config_path}")
    config = read_config(config_path, root)
    pending = read_pending(pending_path, config["name"])
    known = {row["name"] for row in config["rows"]} | set(config["benches"]) | set(ARCHITECTURE_BENCHES)
    for key in pending:
        if key not in known:
            say(f"pending '{key}' names no row or bench, so the datasheet does not show it")
    transistors = transistor_tag(config)
    say(f"{len(config['rows'])} rows; transistors are {transistors}")

    # Check the run against the tree
    say(f"reading {run / 'report.json'}")
    report = read_report(run, config)
    say(f"checking the run's {len(report['inputs'])} inputs against {root}")
    check_inputs(report, root)
    commit = design_commit(root, report)
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)

    # Read the values and the bench folders
    say(f"reading {run / 'spec' / 'values.csv'}")
    values = read_values(run, config)
    lines = summarise(config, values, report, pending, transistors)
    folders = bench_folders(run, config)
    say(f"benches in the run: {', '.join(folders) or 'none'}")
    unjudged = unjudged_figures(run, config, values, folders, transistors)
    run_name = shown(run, root)

    # Write the plots and the datasheet beside them, then replace the old ones
    context = {"config": config, "report": report, "run_name": run_name, "commit": commit,
               "date": stamp.strftime("%Y-%m-%d %H:%M UTC"), "subcircuit": subcircuit_ports(root),
               "iref": reference_current(root, config), "lines": lines, "transistors": transistors,
               "unjudged": unjudged, "views": views(root, run, run_name, folders, config),
               "not_made": not_made(root, config, report, folders, pending)}
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet-") as scratch:
        scratch = Path(scratch)
        context["plots"] = make_plots(run, scratch, folders, config, lines, transistors, root, out.resolve())
        (scratch / "datasheet.md").write_text(render(context))
        written = sorted(path.name for path in scratch.iterdir())
        for stale in sorted(out.glob("datasheet_*.png")):
            if stale.name not in written:
                stale.unlink()
                say(f"removed {stale}, which this run does not make")
        for name in written:
            os.replace(scratch / name, out / name)
            say(f"wrote {out / name} ({(out / name).stat().st_size // 1000} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the thawstack-pa datasheet from a signoff run.")
    parser.add_argument("--run", type=Path, required=True, help="the run folder, build/signoff/thawstack")
    parser.add_argument("--out", type=Path, required=True, help="where datasheet.md and its plots go")
    parser.add_argument("--root", type=Path, default=PROJECT, help="the project tree the run must be of")
    parser.add_argument("--config", type=Path, help="default: ROOT/signoff/thawstack.toml")
    parser.add_argument("--pending", type=Path, help="default: ROOT/signoff/pending")
    args = parser.parse_args(argv)
    try:
        generate(args)
    except (DatasheetError, rfmeas.MeasureError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
