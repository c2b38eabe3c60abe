"""thawstack-pa bench runner

Runs benches through `signoff sim` for make typ, stress, model, twotone and core. Every bench runs
whatever its rows give; the runner then lists the rows that missed, each with its reason from
signoff/pending. It exits 0 when every bench ran and every missed row is pending or a stretch row,
and 1 when a bench could not run, a row went unjudged, or a row missed that is not pending, naming
which.

    python3 scripts/run_benches.py --out build/typ --corner tt --at temp=27 --show s21_db,k_min sparam psweep
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from configuration import ConfigurationError, read_configuration, read_pending, run_folder  # noqa: E402

PROJECT = Path(__file__).resolve().parents[1]
ROW_LINE = re.compile(r"row (\w+), (met|missed|not measured)\b[^:]*:\s*(.*)")
FIGURE = re.compile(r"(\w+)=(\S+)")
CLOSING_LINE = "Not a sign-off."


def say(text):
    print(f"run_benches: {text}", flush=True)


def run_signoff(command):
    """Run signoff sim, echoing its lines as they come; its exit code and lines."""
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=PROJECT) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    return process.returncode, lines


def read_lines(lines, benches):
    """Bench lines ({bench: {point: figures or an error}}), row lines ({row: (state, text)}) and the
    lines that neither form reads."""
    points, rows, unread = {bench: {} for bench in benches}, {}, []
    for line in lines:
        if match := ROW_LINE.fullmatch(line):
            rows[match[1]] = (match[2], match[3])
            continue
        bench = line.split(" ", 1)[0]
        if bench in benches and ": " in line:
            where, text = line[len(bench) + 1:].split(": ", 1)
            pairs = FIGURE.findall(text)
            # A point either prints its figures or says why it gave none
            if pairs and all(re.fullmatch(r"[-+0-9.eE]+", value.rstrip(",")) for _, value in pairs):
                points[bench][where] = {name: value.rstrip(",") for name, value in pairs}
            else:
                points[bench][where] = text
            continue
        if line.strip() and not line.startswith(CLOSING_LINE):
            unread.append(line)
    return points, rows, unread


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run thawstack-pa benches and list the rows they missed.")
    parser.add_argument("benches", nargs="+", metavar="BENCH")
    parser.add_argument("--out", type=Path, required=True, help="the run folder, emptied first")
    parser.add_argument("--config", type=Path, default=Path("signoff/thawstack.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--corner", help="these corners in place of each row's (signoff sim --corner)")
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUES, as signoff sim takes it")
    parser.add_argument("--samples", help="mismatch samples for the rows that have any; 0 leaves those rows out")
    parser.add_argument("--show", default="", help="figures to print again at the end, with commas between them")
    args = parser.parse_args(argv)

    # Read the rows of the benches and the pending list
    try:
        config = read_configuration(PROJECT / args.config, PROJECT)
        pending = read_pending(PROJECT / args.pending, config["name"])
    except ConfigurationError as error:
        say(f"error: {error}")
        return 2
    if unknown := [bench for bench in args.benches if bench not in config["benches"]]:
        say(f"error: {args.config} has no bench {', '.join(unknown)}")
        return 2
    rows = {row["name"]: row for row in config["rows"] if row["figure"].split(".", 1)[0] in args.benches
            and not (args.samples == "0" and row.get("samples"))}
    where = f" at {args.corner}" if args.corner else " at every corner"
    where += "".join(f", {setting}" for setting in args.at) + (f", {args.samples} samples" if args.samples else "")
    say(f"{', '.join(args.benches)}{where}: {len(rows)} rows; runs in {args.out}")

    # Run the benches
    command = ["signoff", "sim", str(args.config), *args.benches, "--out", str(args.out)]
    command += ["--corner", args.corner] if args.corner else []
    command += ["--samples", args.samples] if args.samples is not None else []
    command += [word for setting in args.at for word in ("--at", setting)]
    try:
        code, lines = run_signoff(command)
    except OSError as error:
        say(f"error: cannot run signoff: {error}")
        return 1
    points, judged, unread = read_lines(lines, args.benches)

    # Sort what went wrong from what is pending
    problems = [f"signoff sim exited {code}"] if code not in (0, 1) else []
    problems += [f"signoff printed a line that this runner cannot read: {line}" for line in unread]
    for bench in args.benches:
        if not points[bench]:
            problems.append(f"bench {bench} printed no point")
        problems += [f"bench {bench} could not run at {point}: {text}"
                     for point, text in points[bench].items() if isinstance(text, str)]
    problems += [f"row {name} was not judged: signoff printed no line for it" for name in rows if name not in judged]
    if unmeasured := [name for name, (state, _) in judged.items() if state == "not measured"]:
        problems.append(f"rows not measured: {', '.join(unmeasured)}")
    missed = [(name, text) for name, (state, text) in judged.items() if state == "missed"]
    print()
    say(f"{sum(state == 'met' for state, _ in judged.values())} rows met, {len(missed)} missed")
    for name, text in missed:
        stretch = rows.get(name, {}).get("stretch")
        if name in pending:
            say(f"missed {name}{' (stretch)' if stretch else ''}: {text}\n    pending: {pending[name]}")
        elif stretch:
            say(f"missed {name} (stretch, gates nothing): {text}")
        else:
            say(f"missed {name}: {text}")
            problems.append(f"row {name} missed and is not on {args.pending}")

    # Print the chosen figures and the files a user takes away
    shown = [name for name in args.show.split(",") if name]
    for bench in args.benches:
        for point, figures in points[bench].items():
            if isinstance(figures, dict) and (chosen := [f"{n} {figures[n]}" for n in shown if n in figures]):
                say(f"{bench} {point}: {', '.join(chosen)}")
    for bench in args.benches:
        for point, figures in points[bench].items():
            folder = PROJECT / args.out / "spec" / bench / run_folder(point)
            for path in sorted(folder.glob("*.s2p")) if isinstance(figures, dict) else []:
                say(f"Touchstone file: {path.relative_to(PROJECT) if path.is_relative_to(PROJECT) else path}")

    # Give the verdict
    for problem in problems:
        say(f"FAIL: {problem}")
    if problems:
        return 1
    say("every bench ran, and every missed row is pending or a stretch row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
