import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sim" / "gate_pulse.py"

specification = importlib.util.spec_from_file_location("gate_pulse", SCRIPT)
gate_pulse = importlib.util.module_from_spec(specification)
specification.loader.exec_module(gate_pulse)


# Two bursts on a 1 ns clock; the last pulse of the first burst is 400 ps high
def test_known_answer():
    result = gate_pulse.measure(CASES / "gate_pulse_known.txt")
    assert result["period_ps"] == pytest.approx(1000, abs=0.01)
    assert result["min_pulse_pct"] == pytest.approx(40.0, abs=0.01)
    assert result["min_high_pct"] == pytest.approx(40.0, abs=0.01)
    assert result["min_low_pct"] == pytest.approx(50.0, abs=0.01)
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert result["bursts"] == 2
    assert result["pulses"] == 8
    assert result["latency_min_cycles"] == pytest.approx(1.3, abs=0.001)
    assert result["latency_max_cycles"] == pytest.approx(1.8, abs=0.001)


# The narrowest pulse is picked whether it comes first or last, high or low
@pytest.mark.parametrize("case, high, low", [
    ("gate_pulse_narrow_first.txt", 35.0, 42.0),
    ("gate_pulse_narrow_last.txt", 42.0, 35.0),
])
def test_narrowest_in_either_order(case, high, low):
    result = gate_pulse.measure(CASES / case)
    assert result["min_pulse_pct"] == pytest.approx(35.0, abs=0.01)
    assert result["min_high_pct"] == pytest.approx(high, abs=0.01)
    assert result["min_low_pct"] == pytest.approx(low, abs=0.01)


def test_missing_file_fails():
    assert not (CASES / "gate_pulse_missing.txt").exists()
    with pytest.raises(SystemExit, match="no such file"):
        gate_pulse.measure(CASES / "gate_pulse_missing.txt")


@pytest.mark.parametrize("case", [
    "gate_pulse_empty.txt",
    "gate_pulse_bad_header.txt",
    "gate_pulse_bad_value.txt",
    "gate_pulse_short_row.txt",
    "gate_pulse_nan.txt",
    "gate_pulse_flat.txt",
])
def test_bad_input_fails(case):
    with pytest.raises(SystemExit) as error:
        gate_pulse.measure(CASES / case)
    assert str(error.value).startswith("gate_pulse:")


def test_command_prints_figures_and_fails_on_missing_file():
    good = subprocess.run([sys.executable, SCRIPT, CASES / "gate_pulse_known.txt"], capture_output=True, text=True)
    assert good.returncode == 0
    assert "min_pulse_pct = 40" in good.stdout
    bad = subprocess.run([sys.executable, SCRIPT, CASES / "gate_pulse_missing.txt"], capture_output=True, text=True)
    assert bad.returncode != 0


@pytest.mark.parametrize("inner", ["", "gate"])
def test_finds_wave_in_signoff_folder(tmp_path, inner, monkeypatch, capsys):
    (tmp_path / inner).mkdir(exist_ok=True)
    (tmp_path / inner / "gate_wave.txt").write_text((CASES / "gate_pulse_known.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    gate_pulse.main([])
    assert "min_pulse_pct = 40" in capsys.readouterr().out


def test_empty_signoff_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no such file"):
        gate_pulse.main([])
