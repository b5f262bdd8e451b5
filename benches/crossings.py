#!/usr/bin/env python3
# ==============================================================================
# crossings.py                   configuration for the corner crossings
# ==============================================================================
"""Write the configuration that runs the block benches at the crossings.

    python3 benches/crossings.py [--config signoff/olovar.toml]
                                 [--out build/crossings/olovar_crossings.toml]
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

NO_LIBERTY = ("the IP is an analog macro run here at crossings outside CI; "
              "its blocks have no timing views")

#            name          process  vdd   temp  res     cap
CROSSINGS = [
    ("ss_cold",    "ss", 1.71, -40, "high", "high"),
    ("ff_hot_low", "ff", 1.71, 125, "low",  "low"),
    ("ss_low_rc",  "ss", 1.8,   27, "low",  "low"),
    ("ff_high_rc", "ff", 1.8,   27, "high", "high"),
]

KEPT_ARRAYS = ("cell", "bench")
DROPPED = ("include", "spec", "fault", "kind", "kit", "models", "corner")


# ------------------------------------------------------------------------------
# TOML output
# ------------------------------------------------------------------------------

def quote(text):
    escaped = text.replace("\\", "\\\\").replace('"', '\\"')
    for char, code in (("\n", "\\n"), ("\t", "\\t"), ("\r", "\\r")):
        escaped = escaped.replace(char, code)
    return f'"{escaped}"'


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, int):
        return str(item)
    if isinstance(item, float):
        if not math.isfinite(item):
            raise ValueError(f"crossings.py: {item} has no TOML form here")
        return repr(item)
    if isinstance(item, str):
        return quote(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key(name)} = {value(entry)}"
                               for name, entry in item.items()) + "}"
    raise ValueError(f"crossings.py: {type(item).__name__} has no TOML form here")


def key(name):
    bare = name and all(char.isalnum() or char in "-_" for char in name)
    return name if bare else quote(name)


def table(header, entries):
    lines = [header]
    lines += [f"{key(name)} = {value(entry)}" for name, entry in entries.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise SystemExit(f"crossings.py: {path} does not exist")
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"crossings.py: {path} is not valid TOML ({error})")
    for name in ("library", "cell", "bench"):
        if name not in config:
            raise SystemExit(f"crossings.py: {path} has no [{name}] entries")
    if not isinstance(config["library"], dict):
        raise SystemExit(f"crossings.py: [library] of {path} is not a table")
    for name in KEPT_ARRAYS:
        entries = config[name]
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise SystemExit(f"crossings.py: [[{name}]] of {path} is not an array of tables")
    return config


def crossings_text(config, source):
    parts = [
        "# " + "=" * 78 + "\n"
        + f"# {'olovar_crossings.toml':<30} block benches at the corner crossings\n"
        + "# " + "=" * 78 + "\n",
        f"# Written by benches/crossings.py from {source}.\n",
        'kind = "models"\nkit = "sky130"\n',
    ]
    kept = {name: entry for name, entry in config.items() if name not in DROPPED}
    tables = {name: entry for name, entry in kept.items() if isinstance(entry, dict)}
    arrays = {name: entry for name, entry in kept.items()
              if isinstance(entry, list) and entry and all(isinstance(item, dict) for item in entry)}
    scalars = {name: entry for name, entry in kept.items()
               if name not in tables and name not in arrays}
    if scalars:
        parts.append("".join(f"{key(name)} = {value(entry)}\n" for name, entry in scalars.items()))

    parts.append(table("[models]", {"no_liberty": NO_LIBERTY}))
    for name, entry in tables.items():
        parts.append(table(f"[{key(name)}]", entry))

    for name, process, vdd, temp, res, cap in CROSSINGS:
        parts.append(table("[[corner]]", {"name": name, "process": process, "vdd": vdd,
                                          "temp": temp, "res": res, "cap": cap}))

    for name, entries in arrays.items():
        for entry in entries:
            parts.append(table(f"[[{key(name)}]]", entry))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="configuration for the corner crossings")
    parser.add_argument("--config", default="signoff/olovar.toml")
    parser.add_argument("--out", default="build/crossings/olovar_crossings.toml")
    args = parser.parse_args(argv)

    config = read_config(args.config)
    text = crossings_text(config, args.config)
    tomllib.loads(text)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"crossings.py: wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
