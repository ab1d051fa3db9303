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


# A resistor divider solved again and again: a run of known, adjustable length that needs no kit
SWEEP_DECK = """* a divider solved {points} times
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
let k = 0
while k < {points}
  op
  let v_b = v(b)
  destroy all
  let k = k + 1
end
op
echo "b_v = $&v(b)"
quit
.endc
.end
"""


def sweep(folder, points):
    folder.mkdir()
    deck = folder / "sweep.sp"
    deck.write_text(SWEEP_DECK.format(points=points))
    return deck


def test_simulate_reads_the_log_and_counts_its_own_cpu(tmp_path):
    log, cpu = run.simulate(sweep(tmp_path / "one", 20), tmp_path / "one")
    assert "b_v = 0.5" in log
    assert 0 <= cpu < 5
    assert (tmp_path / "one" / "ngspice.log").read_text() == log


def test_simulate_side_by_side_counts_each_run_alone(tmp_path):
    # Two equal runs at once from two threads: each counts its own CPU time, so the one that ends
    # last does not also count the other's (which would read about twice the first)
    from concurrent.futures import ThreadPoolExecutor
    decks = [sweep(tmp_path / name, 20000) for name in ("first", "second")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run.simulate, deck, deck.parent) for deck in decks]
        cpus = sorted(job.result()[1] for job in jobs)
    assert cpus[0] > 0.2
    assert cpus[1] < 1.5 * cpus[0]
    # a short run beside a long one, in both orders of submission
    short = sweep(tmp_path / "short", 20)
    for order in ((decks[0], short), (short, decks[0])):
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {deck: pool.submit(run.simulate, deck, deck.parent) for deck in order}
            assert jobs[short].result()[1] < jobs[decks[0]].result()[1] / 4


def test_simulate_error_line_fails(tmp_path):
    folder = tmp_path / "bad"
    folder.mkdir()
    deck = folder / "bad.sp"
    deck.write_text("* an unknown model\nm1 d g 0 0 nokit_nfet\nv1 d 0 1\nv2 g 0 1\n.op\n.end\n")
    with pytest.raises(SystemExit, match="ngspice failed"):
        run.simulate(deck, folder)


def test_simulate_time_out_fails(tmp_path):
    deck = sweep(tmp_path / "slow", 10 ** 7)
    with pytest.raises(SystemExit, match="had not finished after"):
        run.simulate(deck, tmp_path / "slow", minutes=0.02)
