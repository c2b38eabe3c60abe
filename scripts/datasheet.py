"""thawstack-pa datasheet

Writes doc/datasheet.md and its plots doc/datasheet_*.png from a finished
`signoff run signoff/thawstack.toml`, with one table of figures for each mode: full power, low
power and off. Every figure comes from that run; the generator stops with a plain message when the
run is incomplete or is not of the design in the working tree.

    make datasheet
    python3 scripts/datasheet.py --run build/signoff/thawstack --out doc

--root, --config and --pending point it at another project tree (the tests use them).
"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402  (matplotlib's own image library)

sys.path.insert(0, str(Path(__file__).resolve().parent))
from configuration import (ConfigurationError, needed, read_configuration, read_pending,  # noqa: E402
                           run_folder, same_source, shown)

PROJECT = Path(__file__).resolve().parents[1]
CORE = "pa_core"
CORE_LEAVES = ("pa_cs_lv", "pa_cg_hv", "pa_bias")
AMPLIFIER = "spice/thawstack_pa.spice"
STRAPS = "spice/pa_core_straps.spice"
COIL = "spice/coil_q10.spice"
LAYOUT_PICTURE = "doc/core_layout.png"
MODEL_SOURCE = "model/thawstack_model.py"
MODEL_BENCH = "model"
MODEL_VS_TRANSISTORS = {"p1db_error_db", "check_error_db", "im3_model_error_db"}
ARCHITECTURE_BENCHES = ("sparam", "psweep", "stress", "quiescent", "vg2_rail", "model", "twotone")
TYPICAL_CORNER = "tt"
REFERENCE_OHM = 50.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TWOTONE_SPAN_HZ = 5e6
STEM_MAX_LINES = 64  # a spectrum with fewer lines in the span is drawn as stems
PLOT_SIZE_IN = (6.4, 4.0)  # 640 x 400 px at 100 dpi
PLOT_DPI = 100
PLOT_MAX_BYTES = 80_000
PLOT_COLOURS = 128
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DECIMALS = {"dB": 2, "dBm": 2, "dBc": 1, "dBm/Hz": 1, "%": 1, "mW": 1, "mA": 2, "mV": 1, "V": 3, "Hz": 0}
SPICE_SCALES = [("meg", 1e6), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12),
                ("f", 1e-15)]

# The modes (thawstack-pa architecture, Modes): key, title, pins
MODES = (("full", "Full power", "EN 1, LP 0"), ("low", "Low power", "EN 1, LP 1"),
         ("off", "Off and mode changes", "EN 0, and EN, LP, IREF and the rail moving"))
MODE_WORDS = {"full": "full power", "low": "low power", "off": "the off rows"}

# The rows that the low-power and off modes ask for. A row goes to its mode by its `at` (lp = 1) or,
# for off, by its name; these names are only the rows that must be shown, run or not.
MODE_ROWS = {
    "low": ("quiescent_power_lowpower", "op1db_lowpower", "s21_lowpower", "rollett_k_lowpower",
            "rollett_delta_lowpower", "lv_vds_peak_lowpower", "lv_vgd_peak_lowpower", "lv_vgs_peak_lowpower",
            "hv_vds_peak_lowpower", "hv_vgd_peak_lowpower", "kick_decay_lowpower", "rail_power_0dbm_lowpower",
            "bias_current_lowpower", "vg2_tau_lowpower", "s11_band_lowpower"),
    "off": ("off_current", "turn_on", "turn_off", "mode_change_*", "power_up_*"),
}
STRETCH_ROWS = {"s11_band_lowpower"}

# Pins of thawstack_pa in the order of its .subckt line
PINS = [
    ("RFIN", "input", "RF input from the source; DC-blocked inside pa_match_in"),
    ("RFOUT", "output", "RF output into the load; DC-blocked inside pa_match_out"),
    ("VDD", "supply", "the one rail, through L_vdd to the chip's VDDI: the drain choke, the rail decap and the bias"),
    ("VSS", "ground", "ground; the core returns to it through its drawn ground strap and L_gnd"),
    ("IREF", "input", "bias reference: a current into the pin from a source on VDD; clamped to VDD when off"),
    ("EN", "input", "enable, at the rail's logic levels: low cuts every bias feed"),
    ("LP", "input", "low power, at the rail's logic levels: high lowers M1's idle current through the replica"),
]

SUMMARY = (
    "thawstack-pa is a 2.4 GHz class-AB driver power amplifier for a low-power radio transceiver on "
    "IHP SG13G2. Its one stage is a mixed cascode: a thin-oxide sg13_lv NMOS common source, chosen for "
    "its transconductance, under a thick-oxide sg13_hv NMOS common gate whose gate a large cap_cmim holds "
    "at AC ground. The drain swing is shared between the two, so neither device leaves its rating. A "
    "replica current-mirror bias sets the quiescent current from the reference at IREF; its pins EN and LP "
    "turn the amplifier off or into a low-power mode. Lumped matches, with their coils outside the drawn "
    "core, bring both RF ports to the source and load impedance.")


class DatasheetError(ConfigurationError):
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


def formatted(value, unit):
    """A value with its unit's decimals, and two significant digits at least."""
    digits = DECIMALS.get(unit, 3)
    if value != 0:
        digits = max(digits, 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}" + (f" {unit}" if unit else "")


# ---- configuration and pending list ----------------------------------------------------------

def read_config(path, root):
    """The configuration and its includes (scripts/configuration.py), each row with its modes."""
    config = read_configuration(path, root)
    config["rows"] = [dict(row, modes=row_modes(row, row["source"])) for row in config["rows"]]
    return config


def row_modes(row, source):
    """The modes of a row: off by its name, else full and low power by the lp that its `at` sets."""
    if any(fnmatch.fnmatchcase(row["name"], pattern) for pattern in MODE_ROWS["off"]):
        return ["off"]
    levels = {float(level) for level in np.atleast_1d(row.get("at", {}).get("lp", 0))}
    if not levels <= {0.0, 1.0}:
        raise DatasheetError(f"{source}: row {row['name']} sets lp to {sorted(levels)}; a mode is lp 0 or 1")
    return [mode for mode, level in (("full", 0.0), ("low", 1.0)) if level in levels]


# ---- the run ---------------------------------------------------------------------------------

def read_report(run, config):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: is {run} a finished signoff run?")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for problem, bad in (("holds no verdict: the run did not finish", not report.get("verdict")),
                         ("lists no inputs to check against the tree", not report.get("inputs")),
                         (f"is a run of '{report.get('name')}', not '{config['name']}'", report.get("name") != config["name"]),
                         ("has no spec check", not report.get("checks", {}).get("spec"))):
        if bad:
            raise DatasheetError(f"{path} {problem}")
    return report


def check_inputs(report, root):
    """Stop unless every input of the run equals the file in the working tree."""
    differ = [f"{name} (missing)" if not (root / name).is_file() else f"{name} (changed)"
              for name, digest in sorted(report["inputs"].items())
              if not (root / name).is_file() or hashlib.sha256((root / name).read_bytes()).hexdigest() != digest]
    if differ:
        raise DatasheetError("the run is of another design; these inputs differ from the working tree: "
                             + ", ".join(differ) + ". Rerun signoff, or restore the tree that it ran on")


def design_commit(root, report):
    """The short commit of HEAD, naming the committed inputs that the tree has changed since."""
    found = []
    for words in (["rev-parse", "--short", "HEAD"], ["diff", "--name-only", "HEAD", "--", *report["inputs"]]):
        result = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"git {' '.join(words[:2])} in {root} failed: {result.stderr.strip()}")
        found.append(result.stdout.split())
    return found[0][0] + (f", with uncommitted changes to {', '.join(found[1])}" if found[1] else "")


def source_tag(figure, transistors):
    """extracted or schematic for the transistors, model for the model, or both for a comparison."""
    bench, name = figure.split(".", 1)
    if name in MODEL_VS_TRANSISTORS:
        return f"model vs {transistors}"
    if (bench == MODEL_BENCH and "transistors" not in name) or name.startswith("model_"):
        return "model"
    return transistors


def parse_point(where, corners, origin):
    """{'corner', 'params', 'sample', 'where'} from a point such as 'ss lp=1 temp=85' or 'tt sample 6'."""
    words = where.replace("sample=", "sample ").split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{origin}: '{where}' does not start with a corner")
    params, sample, rest = {}, None, words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(number(rest.pop(0), origin))
        elif "=" in word:
            params[word.split("=")[0]] = number(word.split("=", 1)[1], origin)
        else:
            raise DatasheetError(f"{origin}: can't read '{word}' in the point '{where}'")
    return {"corner": words[0], "params": params, "sample": sample, "where": where}


def folder_of(point):
    return run_folder(point["where"])


def effective(point, corners, key):
    corner = corners[point["corner"]]
    return point["params"].get(key, corner.get("params", {}).get(key, corner.get(key)))


def mode_of(point, corners):
    return "low" if effective(point, corners, "lp") == 1 else "full"


def is_typical(point, corners):
    return (point["corner"] == TYPICAL_CORNER and point["sample"] is None
            and effective(point, corners, "temp") == corners[TYPICAL_CORNER]["temp"])


def label(point, corners):
    """A corner point in words, its mode left to the table: 'ss, 85 C', 'ff, -40 C, 1.98 V, lscale 2'."""
    parts = [point["corner"], f"{effective(point, corners, 'temp'):g} C"]
    parts += [f"{value:g} V" if key == "vdd" else f"{key} {value:g}" for key, value in point["params"].items()
              if key not in ("temp", "lp")]
    return ", ".join(parts + ([f"sample {point['sample']}"] if point["sample"] is not None else []))


def read_values(run, config):
    """{row: [(point, value)]} from spec/values.csv, every line read or the run refused."""
    path = needed(run / "spec" / "values.csv")
    rows, values = {row["name"]: row for row in config["rows"]}, {}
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
                raise DatasheetError(f"{origin}: row '{name}' is not in the configuration: the run is of another")
            if unit != rows[name].get("unit", ""):
                raise DatasheetError(f"{origin}: row {name} is in '{unit}', not '{rows[name].get('unit', '')}'")
            values.setdefault(name, []).append((parse_point(where, config["corners"], origin), number(text, origin)))
    return values


def row_states(report):
    """{row: (signoff's state, its words)} from the spec items and the stretch notes of report.json."""
    spec, states = report["checks"]["spec"], {}
    for item in spec.get("items", []):
        states[item["name"]] = ({"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status")),
                                item.get("text", ""))
    for note in spec.get("notes", []):
        if match := re.match(r"stretch row (\S+), (met|missed|not measured)\b", note):
            states[match[1]] = (match[2], note)
    return states


# ---- the tables ------------------------------------------------------------------------------

def worst_index(row, numbers):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return int(np.argmin([min(v - low, high - v) for v in numbers]))
    return int(np.argmin(numbers)) if low is not None else int(np.argmax(numbers))


def source_text(row, config):
    """The bench and the corner points that a row asks for: 'stress: tt ss ff; -40 27 85 C; 1.98 V'."""
    def words(levels):
        return " ".join(f"{v:g}" if isinstance(v, (int, float)) else str(v) for v in np.atleast_1d(levels).tolist())

    at = {key: value for key, value in row.get("at", {}).items() if key != "lp"}
    names = row.get("corners") or ([TYPICAL_CORNER] if row.get("samples") else list(config["corners"]))
    temps = at.pop("temp", sorted({config["corners"][name]["temp"] for name in names}))
    parts = [f"{row['figure'].split('.', 1)[0]}: {' '.join(names)}", words(temps) + " C"]
    parts += [words(levels) + " V" if key == "vdd" else f"{key} {words(levels)}" for key, levels in at.items()]
    return "; ".join(parts + ([f"{row['samples']} samples"] if row.get("samples") else []))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f">= {row['min']:g}{unit}" if "min" in row else f"<= {row['max']:g}{unit}"


def table_line(name, row, config, state, reason, **figures):
    """One line of a mode's table; a row that the run lacks has no row, or no figures."""
    return {"name": name, "row": row, "stretch": row.get("stretch") if row else name in STRETCH_ROWS,
            "source": source_text(row, config) if row else "-", "limit": limit_text(row) if row else "-",
            "worst": None, "where": "-", "tag": "-", "count": 0, "state": state, "reason": reason, **figures}


def summarise(config, values, report, pending, transistors):
    """{mode: [table lines]}: each row's worst figure, where, source, tag and state, and the rows not run."""
    corners, states, figures = config["corners"], row_states(report), report.get("figures", {})
    tables = {mode: [] for mode, _, _ in MODES}
    for row in config["rows"]:
        name, points = row["name"], values.get(row["name"], [])
        if name not in states:
            raise DatasheetError(f"report.json does not judge row {name}: the run is of another configuration")
        if points:
            worst, reported = points[worst_index(row, [v for _, v in points])][1], figures.get(f"spec.{name}")
            if reported is None or abs(reported - worst) > 1e-9 * max(1.0, abs(reported)):
                raise DatasheetError(f"row {name}: the worst value in values.csv is {worst}, report.json's is {reported}")
            past = ("min" in row and worst < row["min"]) or ("max" in row and worst > row["max"])
            if past and states[name][0] == "met" and not row.get("statistic"):
                raise DatasheetError(f"row {name}: report.json says met, but values.csv's {worst} is past its limit")
        for mode in row["modes"]:
            mine = [(p, v) for p, v in points if len(row["modes"]) == 1 or mode_of(p, corners) == mode]
            if not mine:
                reason = pending.get(name) or states[name][1] or "no value in spec/values.csv"
                tables[mode].append(table_line(name, row, config, "not run", reason))
                continue
            point, value = mine[worst_index(row, [v for _, v in mine])]
            samples = sum(p["sample"] is not None for p, _ in mine)
            where = label(point, corners) + (" only" if len(mine) == 1 else f" of {samples}" if samples else "")
            tables[mode].append(table_line(name, row, config, states[name][0], pending.get(name), worst=value,
                                           where=where, point=point, count=len(mine),
                                           tag=source_tag(row["figure"], transistors)))

    # List the rows that the modes ask for and the run lacks
    for mode, patterns in MODE_ROWS.items():
        listed = {line["name"] for line in tables[mode]}
        for pattern in patterns:
            rows = [row for row in config["rows"] if fnmatch.fnmatchcase(row["name"], pattern)]
            if not rows:
                tables[mode].append(table_line(pattern, None, config, "not run", pending.get(pattern)
                                               or f"no row {pattern} in {config['shown']} or its include"))
            tables[mode] += [table_line(row["name"], row, config, "not run", "the row's `at` sets no lp = 1, so "
                                        "it runs at full power") for row in rows if row["name"] not in listed]
    return tables


def typical_folder(folders, bench, corners, mode="full"):
    """The bench's folder at tt, 27 C, lscale 1, in the mode (an explicit temp=27 first), or None."""
    points = folders.get(bench, {})
    choices = [name for name, point in points.items()
               if is_typical(point, corners) and effective(point, corners, "lscale") in (None, 1)
               and mode_of(point, corners) == mode]
    return min(choices, key=lambda name: ("temp" not in points[name]["params"], len(name)), default=None)


# ---- files of the benches --------------------------------------------------------------------

def read_touchstone(path):
    """Frequencies (Hz) and S (n x 2 x 2) of a 2-port Touchstone file, its reference checked."""
    option, numbers = [], []
    for line in needed(path).read_text().splitlines():
        text = line.split("!", 1)[0].strip()
        if text.startswith("#"):
            option = text[1:].lower().split()
        elif text:
            numbers.extend(number(word, path) for word in text.split())
    scale = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
    reference = number(option[option.index("r") + 1], path) if "r" in option[:-1] else 50.0
    if "s" not in option or reference != REFERENCE_OHM or not numbers or len(numbers) % 9:
        raise DatasheetError(f"{path}: not 2-port S-parameters on {REFERENCE_OHM:g} ohm in lines of 9 numbers")
    form = next((word for word in option if word in ("ri", "ma", "db")), "ma")
    data = np.array(numbers).reshape(-1, 9)
    a, b = data[:, 1::2], data[:, 2::2]
    s = a + 1j * b if form == "ri" else (10 ** (a / 20) if form == "db" else a) * np.exp(1j * np.radians(b))
    # Touchstone 1 orders a 2-port's columns S11 S21 S12 S22
    frequency = data[:, 0] * scale[next((word for word in option if word in scale), "ghz")]
    return frequency, s.reshape(-1, 2, 2).transpose(0, 2, 1)


def read_post_log(path):
    """psweep's steps as columns by name, and its P1dB figures."""
    header, steps, figures = None, [], {}
    for line in needed(path).read_text().splitlines():
        words = line[1:].split() if line.startswith("#") else []
        if words and words[0] == "step":
            header = words
        elif words and header and re.fullmatch(r"\d+", words[0]):
            steps.append([number(word, path) for word in words[:len(header) - 1]])
        elif match := re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line):
            figures[match[1]] = number(match[2], path)
    columns = {name: np.array([step[k] for step in steps]) for k, name in enumerate((header or [])[:-1])}
    missing = [name for name in ("pin_dBm", "gain_dB", "pae_%") if name not in columns]
    missing += [name for name in ("op1db_dbm", "ip1db_dbm") if name not in figures]
    if len(steps) < 3 or missing:
        raise DatasheetError(f"{path}: no step table of three steps or more, or no {', '.join(missing)}")
    return dict(columns, pout_dBm=columns["pin_dBm"] + columns["gain_dB"]), figures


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
    return dict(zip(names, np.array(lines).T))


# ---- plots -----------------------------------------------------------------------------------

def new_plot(panels=1):
    plt.style.use("default")
    return plt.subplots(1, panels, figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)


def save(figure, path, *axes_list, legend=7):
    """Write a plot as a palette PNG, which is a third of Agg's RGBA file for line plots."""
    for axes in axes_list:
        axes.grid(True, which="both", alpha=0.3)
        if legend:
            axes.legend(fontsize=legend)
    figure.tight_layout()
    figure.canvas.draw()
    pixels = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "thawstack-pa scripts/datasheet.py (make datasheet): generated, do not edit")
    Image.fromarray(pixels).quantize(colors=PLOT_COLOURS, method=Image.Quantize.MEDIANCUT,
                                     dither=Image.Dither.NONE).save(path, optimize=True, pnginfo=text)
    if path.stat().st_size > PLOT_MAX_BYTES:
        raise DatasheetError(f"{path.name} is {path.stat().st_size // 1000} kB, more than {PLOT_MAX_BYTES // 1000} kB")


def plot_sparam(run, out, curves):
    figure, axes = new_plot()
    colours = {"S11": "tab:blue", "S21": "tab:red", "S22": "tab:green"}
    for (folder, name), style in zip(curves, ("-", "--")):
        path = run / "spec" / "sparam" / folder / "thawstack_pa.s2p"
        say(f"reading {path}")
        frequency, s = read_touchstone(path)
        for parameter, (i, j) in (("S11", (0, 0)), ("S21", (1, 0)), ("S22", (1, 1))):
            axes.semilogx(frequency / 1e9, 20 * np.log10(np.maximum(np.abs(s[:, i, j]), 1e-12)), style,
                          color=colours[parameter], label=f"{parameter}, {name}")
    axes.set(xlabel="frequency (GHz)", ylabel="magnitude (dB)", xlim=(0.1, 10))
    save(figure, out / "datasheet_sparam.png", axes)


def plot_power(run, out, curves):
    """Pout, gain and PAE against Pin, a colour for each and a line style for each (bench, folder, name) of curves."""
    figure, axes = new_plot()
    efficiency = axes.twinx()
    quantities = ((axes, "pout_dBm", "tab:blue", "Pout"), (axes, "gain_dB", "tab:green", "gain"),
                  (efficiency, "pae_%", "tab:red", "PAE"))
    keys = [axes.plot([], [], "-", color=colour, label=what)[0] for _, _, colour, what in quantities]
    for (bench, folder, name), style in zip(curves, ("-", "--", ":")):
        path = run / "spec" / bench / folder / "post.log"
        say(f"reading {path}")
        steps, figures = read_post_log(path)
        for target, column, colour, _ in quantities:
            target.plot(steps["pin_dBm"], steps[column], style, marker=".", markersize=3, color=colour)
        axes.plot([figures["ip1db_dbm"]], [figures["op1db_dbm"]], "o", color="black", fillstyle="none")
        keys.append(axes.plot([], [], style, color="black", label=name)[0])
    axes.set(xlabel="available input power (dBm)", ylabel="output power (dBm), gain (dB)")
    efficiency.set_ylabel("PAE (%)")
    axes.legend(handles=keys, fontsize=6, loc="upper left", bbox_to_anchor=(0, 0.9))
    save(figure, out / "datasheet_power.png", axes, legend=0)


def plot_model_fit(folder, out):
    say(f"reading {folder / 'model_fit.csv'} and model_check.csv")
    fit = read_columns(folder / "model_fit.csv",
                       ["pin_dbm", "pout_dbm", "phase_deg", "model_pout_dbm", "model_phase_deg"])
    check = read_columns(folder / "model_check.csv", ["pin_dbm", "pout_dbm", "model_pout_dbm"])
    figure, (amam, ampm) = new_plot(2)
    amam.plot(fit["pin_dbm"], fit["pout_dbm"], "o", markersize=3, color="tab:blue", label="transistors, fit")
    amam.plot(check["pin_dbm"], check["pout_dbm"], "x", color="tab:orange", label="transistors, check")
    amam.plot(fit["pin_dbm"], fit["model_pout_dbm"], "-", color="black", label="model")
    ampm.plot(fit["pin_dbm"], fit["phase_deg"], "o", markersize=3, color="tab:blue", label="transistors")
    ampm.plot(fit["pin_dbm"], fit["model_phase_deg"], "-", color="black", label="model")
    for axes, title, unit in ((amam, "AM-AM", "output power (dBm)"), (ampm, "AM-PM", "phase from small signal (deg)")):
        axes.set(xlabel="available input power (dBm)", ylabel=unit)
        axes.set_title(title, fontsize=9)
    save(figure, out / "datasheet_model_fit.png", amam, ampm)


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
    axes.set(ylim=(bottom, None), xlim=(-TWOTONE_SPAN_HZ / 1e6, TWOTONE_SPAN_HZ / 1e6),
             xlabel="offset from the carrier (MHz)", ylabel="output power (dBm)")
    save(figure, out / "datasheet_twotone.png", axes)


def make_plots(run, out, folders, config, tables, transistors, root, out_final):
    """Draw the plots that the run has the values for; (title, image or None, caption) for each."""
    corners, plots = config["corners"], []
    where = {name: label(point, corners) for bench in folders.values() for name, point in bench.items()}

    def typical(bench):
        if name := typical_folder(folders, bench, corners):
            return name
        raise DatasheetError(f"the run has no full-power value of {bench} at {TYPICAL_CORNER}, "
                             f"{corners[TYPICAL_CORNER]['temp']:g} C, which the plots need")

    def curves(bench, figure):
        """The typical full-power folder, and the one where the row on FIGURE with most points is worst."""
        lines = [line for line in tables["full"] if line["count"] and line["row"]["figure"] == figure]
        if not lines:
            raise DatasheetError(f"the run has no full-power value of {figure}, which the plots need")
        worst = folder_of(max(lines, key=lambda line: line["count"])["point"])
        return [(name, where[name]) for name in dict.fromkeys([typical(bench), worst])]

    def names(chosen, worst):
        return " and ".join(name for _, name in chosen) + (f" (where {worst} is least)" if len(chosen) > 1 else "")

    # Plot the S-parameters and the power sweeps, the low-power sweep beside full power's
    if "sparam" in folders:
        chosen = curves("sparam", "sparam.s21_db")
        plot_sparam(run, out, chosen)
        plots.append(("S-parameters", "datasheet_sparam.png", f"S11, S21 and S22 at full power at {names(chosen, 'S21')}"
                      f"; from spec/sparam/POINT/thawstack_pa.s2p of this run; {transistors}."))
    if "psweep" in folders:
        chosen = [("psweep", folder, f"{name}, full power") for folder, name in curves("psweep", "psweep.op1db_dbm")]
        caption = f"Against the available input power at {names([c[1:] for c in chosen], 'OP1dB')}"
        # Take the low-power sweep from whichever copy of the deck ran it
        low = next(((bench, folder) for bench in same_source(config, "psweep")
                    if (folder := typical_folder(folders, bench, corners, "low"))), None)
        if low:
            chosen.append((*low, f"{where[low[1]]}, low power"))
            caption += f", and at {chosen[-1][2]}"
        plot_power(run, out, chosen)
        sources = " and ".join(f"spec/{bench}/POINT/post.log" for bench in dict.fromkeys(c[0] for c in chosen))
        plots.append(("Gain, output power and PAE", "datasheet_power.png", caption
                      + ("" if low else "; this run has no low-power power sweep") + "; circles mark P1dB. From "
                      f"{sources} of this run; {transistors}."))

    # Plot the model's fit and the two-tone spectra, at full power
    if MODEL_BENCH in folders:
        name = typical(MODEL_BENCH)
        folder = run / "spec" / MODEL_BENCH / name
        plot_model_fit(folder, out)
        plots.append(("AM-AM and AM-PM", "datasheet_model_fit.png",
                      f"At {where[name]}, full power: the transistors ({transistors}) in the sweep that the model "
                      "was fitted on and in a second sweep that it never saw, and the model's curves (model). "
                      f"From spec/{MODEL_BENCH}/{name}/model_fit.csv and model_check.csv of this run."))
        spectra = [("model", needed(folder / "model_twotone.csv"))]
        caption = (f"Two-tone output spectrum at {where[name]}, full power, within {TWOTONE_SPAN_HZ / 1e6:g} MHz "
                   f"of the carrier: the model's (model, spec/{MODEL_BENCH}/{name}/model_twotone.csv)")
        if other := typical_folder(folders, "twotone", corners):
            spectra.append(("transistors", needed(run / "spec" / "twotone" / other / "twotone_spectrum.csv")))
            caption += f" and the transistors' ({transistors}, spec/twotone/{other}/twotone_spectrum.csv)"
        plot_twotone(spectra, out)
        plots.append(("Two-tone spectrum", "datasheet_twotone.png",
                      caption + ("" if other else "; this run has no transistor two-tone") + ", of this run."))

    # Say what is not plotted, and link the drawn core
    plots += [(title, None, f"Not plotted: this run has no value from the {bench} bench (see Runs not made).")
              for title, bench in (("S-parameters", "sparam"), ("Gain, output power and PAE", "psweep"),
                                   ("AM-AM, AM-PM and two-tone spectrum", MODEL_BENCH)) if bench not in folders]
    plots.append(("The drawn core", os.path.relpath(needed(root / LAYOUT_PICTURE), out_final),
                  f"pa_cs_lv, pa_cg_hv and pa_bias as `make layout` draws them; the picture is "
                  f"{LAYOUT_PICTURE} in the tree, not part of this run."))
    return plots


# ---- runs not made ---------------------------------------------------------------------------

def not_made(root, config, report, folders, pending):
    """The runs that were not made, said from the configuration and the run."""
    rows, benches, corners = config["rows"], config["benches"], config["corners"]
    bench_of = {row["name"]: row["figure"].split(".", 1)[0] for row in rows}
    modes_of = {}
    for row in rows:
        modes_of.setdefault(bench_of[row["name"]], set()).update(row["modes"])
    modes_of.setdefault(MODEL_BENCH, set()).update(mode_of(p, corners) for p in folders.get(MODEL_BENCH, {}).values())
    # A bench runs in low power where it or a copy of its deck has a low-power row
    full_only = [bench for bench, modes in modes_of.items() if modes == {"full"}
                 and not any("low" in modes_of.get(other, ()) for other in same_source(config, bench))]
    counts = {bench: sum(p["sample"] is not None for p in points.values()) for bench, points in folders.items()}
    sampled = sorted({MODE_WORDS[mode_of(p, corners)] for points in folders.values() for p in points.values()
                      if p["sample"] is not None})
    lumped = [name for name in dict.fromkeys([*config["library"], *config["cells"]]) if name not in (CORE, *CORE_LEAVES)
              and not {"layout", "extracted"} & set(config["cells"].get(name, {}))]
    quality = re.search(rf"Q = ({NUMBER})", needed(root / COIL).read_text())
    if not quality:
        raise DatasheetError(f"{root / COIL} does not state its coil's Q ('Q = ...')")
    named = " ".join([*benches, *config["cells"], *bench_of]).lower()

    # Say what runs in one mode only, and what never runs; a statement that the configuration denies is left out
    items = [
        (f"No low-power model: the behavioural model ({MODEL_SOURCE}) is fitted at full power only, so the "
         "low-power rows judge the transistors alone, and IM3, OIP3 and the noise floor are not given in low power.",
         modes_of[MODEL_BENCH] == {"full"}),
        (f"No low-power run of {', '.join(full_only)}: no row of the configuration sets lp = 1 on them.", full_only),
        ("No RF figures when off: the configuration has no isolation or S-parameter row with EN low.",
         not any("off" in row["modes"] for row in rows if bench_of[row["name"]] == "sparam")),
        (f"No mismatch samples on {', '.join(bench for bench in folders if not counts[bench])}: only "
         + " and ".join(f"{bench} ({count} samples)" for bench, count in counts.items() if count)
         + f" ran them, in {' and '.join(sampled)} only.", sampled),
        ("No mismatch samples: no value of this run comes from a mismatch sample.", not sampled),
        (f"No extraction of the matches or the coils: {', '.join(lumped)} run from their netlists; every coil is a "
         f"lumped L with series R for Q = {quality[1]} ({COIL}).", lumped),
        ("No EM simulation of the package, the bond wires or the on-chip straps: the bonds are the lumped L_vdd "
         f"and L_gnd of {AMPLIFIER}, and the straps' inductance is the straight-bar formula of {STRAPS}, with no "
         "mutual inductance between them.", not re.search(r"\.s\d+p\b", needed(root / AMPLIFIER).read_text())),
        ("No load-pull: every large-signal bench drives the one fixed load through pa_match_out.",
         "load" not in named and "pull" not in named),
        ("No trimming: the design has no trim, so every figure is untrimmed.", "trim" not in named),
        ("No aging (hot-carrier or bias-temperature) run: the stress rows bound the peak voltages, not their "
         "effect over the lifetime.", not re.search(r"aging|ageing|hci|bti|lifetime", named)),
    ]
    items = [text for text, holds in items if holds]

    # Name the benches that the run lacks
    for bench in dict.fromkeys([*ARCHITECTURE_BENCHES, *modes_of, *benches]):
        if bench not in folders:
            why = ("in the configuration, but no value from it in this run" if bench in benches else
                   f"{pending[bench]}, says signoff/pending" if bench in pending else "not in the configuration")
            names = [name for name in bench_of if bench_of[name] == bench]
            items.append(f"Bench {bench}" + (f" (rows {', '.join(names)})" if names and bench not in pending else "")
                         + f": {why}.")
    return items + [f"signoff did not run: {check}." for check in report.get("not_run", [])]


# ---- the datasheet ---------------------------------------------------------------------------

def subcircuit_ports(root):
    """Name and parameters of the amplifier's .subckt line, its ports checked against the pin table."""
    path = needed(root / AMPLIFIER)
    for words in (line.split() for line in path.read_text().splitlines()):
        if words and words[0].lower() == ".subckt":
            ports = [word.upper() for word in words[2:] if "=" not in word]
            if ports != [pin for pin, _, _ in PINS]:
                raise DatasheetError(f"{path}: the ports are {' '.join(ports)}, the datasheet's pin table has "
                                     f"{' '.join(pin for pin, _, _ in PINS)}: update PINS in scripts/datasheet.py")
            return words[1], dict(word.split("=", 1) for word in words[2:] if "=" in word)
    raise DatasheetError(f"{path} has no .subckt line")


def reference_current(root, config):
    """The fixed current that the decks feed into IREF, the same in every deck that fixes one."""
    found = {}
    for deck in (bench["deck"] for bench in config["benches"].values() if "deck" in bench):
        for line in needed(root / deck).read_text().splitlines():
            if match := re.match(rf"\s*i\w*\s+\S+\s+iref\s+(?:dc\s+)?({NUMBER})([a-z]*)\s*$", line, re.IGNORECASE):
                scale = next((f for prefix, f in SPICE_SCALES if match[2].lower().startswith(prefix)), 1.0)
                found[deck] = float(match[1]) * scale
    if len(set(found.values())) != 1:
        raise DatasheetError("the decks feed no one current into IREF: "
                             + (", ".join(f"{deck} {value:g} A" for deck, value in found.items()) or "none"))
    return next(iter(found.values()))


def state_text(line):
    """met, missed or not run, with pending and stretch where they apply; a met row still pending is named."""
    if line["state"] == "met":
        words = ["met", "still pending"] if line["reason"] else ["met"]
    else:
        words = [line["state"]] + ([] if line["state"] == "not run" else ["pending" if line["reason"] else "not pending"])
    return ("stretch, " if line["stretch"] else "") + ", ".join(words)


def render_mode(title, pins, lines):
    text = [f"### {title} ({pins})", ""]
    if not lines:
        return text + ["No row of the configuration runs in this mode.", ""]
    text += ["| row | source | limit | worst | where | tag | state |", "|---|---|---|---|---|---|---|"]
    for line in lines:
        project = " (project)" if line["row"] and line["row"]["kind"] == "project" else ""
        worst = "-" if line["worst"] is None else formatted(line["worst"], line["row"].get("unit", ""))
        text.append(f"| `{line['name']}`{project} | {line['source']} | {line['limit']} | {worst} | {line['where']} | "
                    f"{line['tag']} | {state_text(line)} |")
    for heading, chosen in (("Pending, with the reasons in `signoff/pending`:",
                             [line for line in lines if line["state"] not in ("met", "not run") and line["reason"]]),
                            ("Not run:", [line for line in lines if line["state"] == "not run"])):
        if chosen:
            text += ["", heading, ""] + [f"- `{line['name']}`: {line['reason']}" for line in chosen]
    return text + [""]


def render(c):
    config, corners = c["config"], c["config"]["corners"]
    name, params = c["subcircuit"]
    text = ["# thawstack-pa datasheet", "",
            f"Generated by `scripts/datasheet.py` (`make datasheet`) from the sign-off run in `{c['run_name']}` "
            f"of {c['date']}, on the design of commit {c['commit']}; the run's inputs equal the working tree. "
            f"signoff's verdict on the run: **SIGNOFF {c['report']['verdict']}**. Every figure here comes "
            "from that run.", "", SUMMARY, "",
            "## Pins", "", f"You instantiate `{name}` from `{AMPLIFIER}`. Its ports, in order:", "",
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
             f"{temps[-1]:g} C, with {c['iref'] * 1e6:g} uA into IREF and {REFERENCE_OHM:g} ohm at both RF ports. "
             "signoff runs each row at these corners, at the temperatures the row names; the typical point is "
             f"{TYPICAL_CORNER} at {corners[TYPICAL_CORNER]['temp']:g} C.", "",
             "| corner | process | VDD | resistors, capacitors, HBTs |", "|---|---|---|---|"]
    for name, corner in corners.items():
        kinds = {key: corner[key] for key in ("res", "cap", "hbt") if key in corner}
        passives = (kinds["res"] if len(kinds) == 3 and len(set(kinds.values())) == 1 else
                    ", ".join(f"{key} {value}" for key, value in kinds.items()) or "typical")
        text.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} V | {passives} |")

    # Write one table for each mode
    tags = sorted({line["tag"] for lines in c["tables"].values() for line in lines} - {"-"})
    meaning = {"extracted": f"the whole drawn core ({CORE}: {', '.join(CORE_LEAVES)} and their straps) from "
                            "its extracted layout, the matches and coils from their netlists",
               "schematic": "every block from its netlist", "model": "the Python model fitted at that corner point"}
    text += ["", "## Figures", "",
             "One table for each mode. Each row holds over the corner points that its source names (bench: "
             "corners; temperatures; other settings); worst is the value nearest the limit, or past it, and where "
             "is its corner point. Rows marked project are the project's own; the rest are the specification's. "
             "Stretch rows are goals beyond the limits. The tag says what was simulated:", ""]
    text += [f"- *{tag}*: " + (meaning[tag] if tag in meaning else f"the model against the {c['transistors']} "
                               "transistors, at drive levels the fit never saw") + "." for tag in tags]
    text += [""]
    for mode, title, pins in MODES:
        text += render_mode(title, pins, c["tables"][mode])

    # Write the plots and the runs not made
    text += ["## Plots", ""]
    for title, image, caption in c["plots"]:
        text += [f"### {title}", ""] + ([f"![{title}]({image})", ""] if image else []) + [f"*{caption}*", ""]
    return "\n".join(text + ["## Runs not made", ""] + [f"- {item}" for item in c["not_made"]]) + "\n"


def generate(args):
    root = args.root.resolve()
    config_path = args.config or root / "signoff" / "thawstack.toml"
    run, out = args.run, args.out

    # Read the configuration and the pending list
    say(f"reading {config_path}")
    config = read_config(config_path, root)
    pending = read_pending(args.pending or root / "signoff" / "pending", config["name"])
    say(f"{len(config['rows'])} rows: " + ", ".join(f"{sum(mode in row['modes'] for row in config['rows'])} {mode}"
                                                    for mode, _, _ in MODES))

    # Check the run against the tree
    say(f"reading {run / 'report.json'}")
    report = read_report(run, config)
    say(f"checking the run's {len(report['inputs'])} inputs against {root}")
    check_inputs(report, root)
    # Tag the transistors by the netlist that the run read
    extracted = config["cells"].get(CORE, {}).get("extracted")
    if extracted and extracted not in report["inputs"]:
        raise DatasheetError(f"the configuration gives {CORE} the extracted netlist {extracted}, but report.json's "
                             "inputs do not list it, so the figures' tag is unknown")
    transistors = "extracted" if extracted else "schematic"
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)

    # Read the values and make the tables
    say(f"reading {run / 'spec' / 'values.csv'}; transistors are {transistors}")
    values = read_values(run, config)
    tables = summarise(config, values, report, pending, transistors)
    for mode, lines in tables.items():
        say(f"{mode}: {len(lines)} rows, {sum(line['state'] == 'not run' for line in lines)} not run")
    folders = {}
    for row in config["rows"]:
        for point, _ in values.get(row["name"], []):
            folders.setdefault(row["figure"].split(".", 1)[0], {})[folder_of(point)] = point
    run_name = shown(run, root)

    # Write the plots and the datasheet beside them, then replace the old ones
    context = {"config": config, "report": report, "run_name": run_name, "commit": design_commit(root, report),
               "date": stamp.strftime("%Y-%m-%d %H:%M UTC"), "subcircuit": subcircuit_ports(root),
               "iref": reference_current(root, config), "tables": tables, "transistors": transistors,
               "not_made": not_made(root, config, report, folders, pending)}
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet-") as scratch:
        scratch = Path(scratch)
        context["plots"] = make_plots(run, scratch, folders, config, tables, transistors, root, out.resolve())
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
    except (ConfigurationError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
