"""Kit devices in the block netlists carry mult= equal to m=, so the kit's mismatch follows the device count."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PARAMETER = re.compile(r"\b(m|mult)\s*=\s*(\S+)", re.I)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line.split("$")[0] for line in lines if line.strip() and not line.lstrip().startswith("*")]


def mismatched_multipliers(text):
    """Kit-device instance names whose m= is not matched by an equal mult=."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x") or "sky130_fd_pr__" not in line:
            continue
        values = {name.lower(): value for name, value in PARAMETER.findall(line)}
        if "m" in values and values.get("mult") != values["m"]:
            found.append(words[0])
    return found


def test_known_case():
    assert mismatched_multipliers((CASES / "netlist_m_without_mult.spice").read_text()) == ["XM1", "XM2"]


@pytest.mark.parametrize("path", sorted((ROOT / "blocks").glob("*.spice")), ids=lambda path: path.name)
def test_blocks_carry_mult(path):
    assert mismatched_multipliers(path.read_text()) == []


def test_every_block_is_scanned():
    names = {path.stem for path in (ROOT / "blocks").glob("*.spice")}
    assert {"refbuf", "line", "dac", "tdc", "div8", "cgate"} <= names
