"""thawstack-pa configuration reader

Reads a signoff configuration with its includes, and the pending list, for the scripts that report
on a run (scripts/datasheet.py, scripts/run_benches.py). signoff itself validates the files; this
reader only gathers what they say.
"""

import tomllib
from pathlib import Path


class ConfigurationError(Exception):
    """A configuration or pending list that cannot be read."""


def needed(path):
    if not Path(path).is_file():
        raise ConfigurationError(f"{path} is missing")
    return Path(path)


def shown(path, base):
    """A path relative to base where it lies inside it, else as it is."""
    try:
        return str(Path(path).resolve().relative_to(Path(base).resolve()))
    except ValueError:
        return str(path)


def read_toml(path):
    try:
        return tomllib.loads(needed(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"{path}: {error}") from None


def read_configuration(path, root):
    """Corners, rows, benches and cells of the configuration and its includes. Each row carries its
    kind (spec for an included file's, project for the configuration's own) and the file it is in."""
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    corners, rows, benches = {}, [], {}

    # Gather the layers, the includes first
    for source, layer in [(root / name, read_toml(root / name)) for name in includes] + [(path, config)]:
        corners.update((corner["name"], corner) for corner in layer.get("corner", []))
        benches.update((bench["name"], bench) for bench in layer.get("bench", []))
        rows += [dict(spec, kind="spec" if source != path else "project", source=str(source))
                 for spec in layer.get("spec", [])]
    return {"name": config.get("name", Path(path).stem), "shown": shown(path, root), "corners": corners,
            "rows": rows, "benches": benches, "cells": {cell["name"]: cell for cell in config.get("cell", [])},
            "library": config.get("library", {}).get("cells", [])}


def read_pending(path, config_name):
    """{row or bench: reason} from the pending list: keys CONFIG:spec:ROW of this configuration, and
    the project's own bare names."""
    pending = {}
    for line_number, line in enumerate(needed(path).read_text().splitlines(), 1):
        if not line.strip() or line.strip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ConfigurationError(f"{path}:{line_number}: no reason after '{parts[0]}'")
        fields = parts[0].split(":")
        if len(fields) == 1 or (len(fields) == 3 and fields[:2] == [config_name, "spec"]):
            pending[fields[-1]] = parts[1].strip()
    return pending


def run_folder(where):
    """The folder that signoff gives a corner point's run: 'tt lp=1 temp=27.0' runs in tt_lp_1_temp_27.0."""
    return where.replace(" ", "_").replace("=", "_")


def same_source(config, bench):
    """The benches that run the same deck or command as BENCH, itself first (a mode's copies)."""
    benches = config["benches"]
    if bench not in benches:
        return [bench]
    key = benches[bench].get("deck") or benches[bench].get("command")
    return [bench] + [name for name, entry in benches.items()
                      if name != bench and (entry.get("deck") or entry.get("command")) == key]
