#!/usr/bin/env python3
"""Model header for the project's own bench runs at one corner of signoff/tutvane.limits.toml."""
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tutvane.limits.toml"

# Crossings of the specification's ranges beyond its five corners, run outside sign-off
CROSSINGS = {
    "ff_hot_lowv": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ss_cold_lowrc": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    "ss_hot_lowrc": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_cold_highrc": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_highrc": {"process": "ff", "vdd": 1.89, "temp": 125, "res": "high", "cap": "high"},
}


def corners():
    with open(LIMITS, "rb") as file:
        table = tomllib.load(file)
    found = {entry["name"]: entry for entry in table["corner"]}
    found.update({name: dict(entry, name=name) for name, entry in CROSSINGS.items()})
    return found


def section(path, name):
    """Cards of one section of the kit's combined library, with called sections written out."""
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SystemExit(f"corner.py: no section {name} in {path}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(name, seed=None):
    table = corners()
    if name not in table:
        raise SystemExit(f"corner.py: unknown corner {name}; known: {', '.join(table)}")
    corner = table[name]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise SystemExit(f"corner.py: {library} is missing")
    lines = list(section(library, corner["process"] + ("_mm" if seed else "")))

    # The kit pairs passive corners with tt only, so swap them in by hand
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        lines = [line.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
                 .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}") for line in lines]

    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: corner.py CORNER [SEED]")
    sys.stdout.write(header(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else None))
