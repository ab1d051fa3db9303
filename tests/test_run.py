"""Where sim/run.py takes each block's netlist outside sign-off."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sim"))
import run  # noqa: E402


def test_drawn_block_is_extracted(monkeypatch, tmp_path):
    extracted = tmp_path / "tdc.spice"
    extracted.write_text(".subckt tdc\n.ends tdc\n")
    monkeypatch.setattr(run, "DRAWN", {"tdc": str(extracted)})
    assert run.block_netlist("tdc") == extracted
    assert run.block_netlist("line") == run.ROOT / "blocks" / "line.spice"


def test_missing_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "DRAWN", {"tdc": str(tmp_path / "nothing.spice")})
    with pytest.raises(SystemExit, match="make tdc_extract"):
        run.block_netlist("tdc")


def test_stand_in_wins(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "DRAWN", {"tdc": str(tmp_path / "nothing.spice")})
    assert run.block_netlist("tdc", ["tdc"]) == run.ROOT / "model" / "standins" / "tdc.spice"
