#!/usr/bin/env python3
"""Run one ngspice bench at one corner in a run folder of its own.

The deck includes "header.spice" (models, temperature, vdd) and "design.spice"
(the six leaf blocks, tutvane_core and the kit's standard cells), both written
here. Under the sign-off command they come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST instead, so the figures are those of the circuit it judges.
Outside it, the drawn TDC is taken from its extraction (make tdc_extract).
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["refbuf", "line", "dac", "tdc", "div8", "cgate"]
DRAWN = {"tdc": "build/extracted/tdc.spice"}
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def block_netlist(name, stand_ins=()):
    """Where a block's netlist comes from outside sign-off. The drawn blocks are simulated as extracted."""
    if name in stand_ins:
        return ROOT / "model" / "standins" / f"{name}.spice"
    if name in DRAWN:
        extracted = ROOT / DRAWN[name]
        if not extracted.is_file():
            raise SystemExit(f"run.py: {DRAWN[name]} is missing, run make {name}_extract first")
        return extracted
    return ROOT / "blocks" / f"{name}.spice"


def prepare(deck, corner, folder, seed=None, params=(), stand_ins=()):
    """Fill the run folder; returns the deck's path there. stand_ins names blocks taken from model/standins/."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    signoff = "SIGNOFF_NETLIST" in os.environ

    if signoff:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        leaves = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        header = corners.header(corner, seed)
        leaves = "\n".join(block_netlist(name, stand_ins).read_text() for name in BLOCKS)
    header += "".join(f".param {name}={value}\n" for name, value in params)

    design = [leaves, (ROOT / "blocks" / "tutvane_core.spice").read_text(), f".include {pdk / STDCELLS}"]
    (folder / "header.spice").write_text(header)
    (folder / "design.spice").write_text("\n".join(design) + "\n")
    shutil.copy(ROOT / "sim" / "spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    target = folder / Path(deck).name
    shutil.copy(ROOT / deck if not Path(deck).is_absolute() else deck, target)
    return target


def simulate(deck, folder, minutes=60):
    """ngspice in batch mode; returns (log text, CPU seconds). Any error line, exit code or time-out fails.

    The CPU time is that of this ngspice process alone (from wait4), so runs started side by side from
    threads of one bench each count their own."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    expired = threading.Event()
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=out,
                                   stderr=err, stdin=subprocess.DEVNULL)

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read() + err.read()
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "ngspice.log").write_text(log)
    if expired.is_set():
        raise SystemExit(f"run.py: ngspice in {folder} had not finished after {minutes} minutes")
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line
           or "simulation(s) aborted" in line or "no such command" in line]
    if process.returncode != 0 or bad:
        raise SystemExit(f"run.py: ngspice failed in {folder} (exit {process.returncode}): {(bad or [''])[0]}")
    return log, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder (default build/runs/DECK_CORNER)")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, added to the header")
    parser.add_argument("--stand-in", default="", help="comma-separated blocks taken from model/standins/ (never under sign-off)")
    args = parser.parse_args()

    name = Path(args.deck).stem
    folder = Path(os.environ["SIGNOFF_DIR"]) / name if "SIGNOFF_DIR" in os.environ else \
        Path(args.out or ROOT / "build" / "runs" / f"{name}_{args.corner}")
    params = [tuple(item.split("=", 1)) for item in args.param]
    stand_ins = [name for name in args.stand_in.split(",") if name]
    if stand_ins and "SIGNOFF_NETLIST" in os.environ:
        raise SystemExit("run.py: behavioural stand-ins never run under sign-off")
    deck = prepare(args.deck, args.corner, folder, args.seed, params, stand_ins)
    log, cpu = simulate(deck, folder)
    sys.stdout.write(log)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
