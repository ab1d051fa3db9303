"""Eight-period excess after a DAC code step: known steps, the worst group in both orders, and logs that must fail."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sim"))
import settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def log(changes, step_ns=20.0, spacing=1.5):
    lines = ["step at 2e-08 s, 13 periods before it and 60 in all", f"step_ns = {step_ns:g}"]
    lines += [f"settle_period {index} middle_ns {0.75 + spacing * index:.6g} change_ps {change:.6g}"
              for index, change in enumerate(changes)]
    return "\n".join(lines) + "\n"


def stepped(extra_first, extra_second, drift=0.2, size=2.5, count=60):
    """13 periods before the step at 20 ns, then a step of size a period, with extra ps spread over the
    first and second groups of eight."""
    changes = [drift] * 13 + [drift + size] * (count - 13)
    for index in range(8):
        changes[13 + index] += extra_first / 8
        changes[21 + index] += extra_second / 8
    return changes


def test_known_excess():
    settled, groups, worst = settle.excess(*settle.parse(log(stepped(30.0, 0.0))))
    assert settled == pytest.approx(20.0, abs=1e-6)
    assert groups[0] == pytest.approx(50.0, abs=1e-6)
    assert groups[1] == pytest.approx(20.0, abs=1e-6)
    assert worst == pytest.approx(30.0, abs=1e-6)


def test_downward_step_and_overshoot_against_it():
    settled, groups, worst = settle.excess(*settle.parse(log(stepped(12.0, 0.0, size=-2.5))))
    assert settled == pytest.approx(-20.0, abs=1e-6)
    assert groups[0] == pytest.approx(-8.0, abs=1e-6)
    assert worst == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("first, second, expected", [(30.0, -10.0, 30.0), (-10.0, 30.0, 30.0), (5.0, -18.0, 18.0)])
def test_worst_group_in_either_order(first, second, expected):
    _, _, worst = settle.excess(*settle.parse(log(stepped(first, second))))
    assert worst == pytest.approx(expected, abs=1e-6)


def test_groups_only_before_the_settled_level():
    _, groups, _ = settle.excess(*settle.parse(log(stepped(30.0, 0.0, count=13 + 8 + 16))))
    assert len(groups) == 1
    with pytest.raises(settle.SettleError, match="after the step"):
        settle.excess(*settle.parse(log(stepped(0.0, 0.0, count=13 + 8 + 15))))


def test_too_few_periods_before_the_step():
    with pytest.raises(settle.SettleError, match="before the step"):
        settle.excess(*settle.parse(log(stepped(0.0, 0.0), step_ns=10.0)))


@pytest.mark.parametrize("name, message", [
    ("settle_garbled.log", "garbled period line"),
    ("settle_nan.log", "change_ps is nan"),
    ("settle_no_step.log", "0 step_ns lines"),
    ("settle_gap.log", "where 2 was next"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(settle.SettleError, match=message):
        settle.parse((CASES / name).read_text())


def test_missing_log_fails(tmp_path, capsys):
    assert settle.main([str(tmp_path / "none.log")]) == 1
    assert "settle.py" in capsys.readouterr().err


def test_main_prints_the_excess(tmp_path, capsys):
    path = tmp_path / "settle.log"
    path.write_text(log(stepped(30.0, 0.0)))
    assert settle.main([str(path)]) == 0
    assert "excess_ps = 30.00" in capsys.readouterr().out
