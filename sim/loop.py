#!/usr/bin/env python3
"""Closed-loop run of benches/loop.sp at one corner, with its lock, jitter and power figures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from run import prepare, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
BANDS = ROOT / "benches" / "line_bands.sp"
CPU_MINUTES = 60

# The run starts with the eight ring periods this much longer than the reference period
PRESET_ERROR = 300e-12
# A short run up to just past lock entry measures the free-running error at the preset
FREE_RUN_CYCLES = 28
BAND_LINE = re.compile(r"^band (\d+) code (\d+): f_mhz = (\S+)", re.M)
FET = re.compile(r"(^|__)[np]fet")


def logical_lines(path, follow=True, seen=None):
    """SPICE lines of a file (and its includes if follow), continuations joined, comments dropped."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen or not path.is_file():
        return
    seen.add(path)
    line = ""
    for raw in path.read_text(errors="replace").splitlines() + [""]:
        text = raw.split("$ ")[0].rstrip()
        if text.startswith("+"):
            line += " " + text[1:]
            continue
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            if follow:
                included = Path(words[1].strip("\"'"))
                yield from logical_lines(included if included.is_absolute() else path.parent / included, follow, seen)
        elif words:
            yield line
        line = "" if text.lstrip().startswith("*") else text.strip()


def instance_target(words):
    """Subcircuit or model name of an X line: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def count_mosfets(deck, design):
    """MOSFET instances under the deck's top level, each X line of a kit fet counted once."""
    bodies, top, current = {}, [], None
    for path, follow in ((design, True), (deck, False)):
        for line in logical_lines(path, follow):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = bodies.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                (top if current is None else current).append(instance_target(words))

    memo = {}

    def inside(name, trail=()):
        if name in memo:
            return memo[name]
        if name in trail:
            raise SystemExit(f"loop.py: subcircuit {name} instantiates itself")
        memo[name] = sum(weight(target, trail + (name,)) for target in bodies.get(name, []))
        return memo[name]

    def weight(target, trail=()):
        if FET.search(target):
            return 1
        return inside(target, trail) if target in bodies else 0

    return sum(weight(target) for target in top)


def band_table(text):
    """{band: [(code, MHz), ...]} from the band bench's log."""
    table = {}
    for band, code, mhz in BAND_LINE.findall(text):
        table.setdefault(int(band), []).append((int(code), float(mhz)))
    if not table:
        raise SystemExit("loop.py: the band bench printed no 'band B code C: f_mhz = F' line")
    return {band: sorted(points) for band, points in table.items()}


def code_for(points, mhz):
    """DAC code giving mhz, or None outside the band's reach. Three or more points take a quadratic
    through them, because the ring's frequency bends over with the DAC current; two take a line."""
    codes = np.array([code for code, _ in points], dtype=float)
    freqs = np.array([f for _, f in points], dtype=float)
    if not freqs.min() <= mhz <= freqs.max() or len(points) < 2:
        return None
    fit = np.polyfit(codes, freqs, 2 if len(points) >= 3 else 1)
    fit[-1] -= mhz
    roots = [root.real for root in np.atleast_1d(np.roots(fit))
             if abs(root.imag) < 1e-9 and codes.min() - 1e-9 <= root.real <= codes.max() + 1e-9]
    return min(roots) if roots else None


def choose_preset(table, reference_period, ratio=8):
    """(band, preset code, estimated lock code): the band whose mid code lies nearest the target, among
    those that reach both the target and the frequency with PRESET_ERROR of eight-period error."""
    target = ratio / reference_period / 1e6
    start = ratio / (reference_period + PRESET_ERROR) / 1e6
    fits = [(abs(dict(points).get(64, points[len(points) // 2][1]) - target), band)
            for band, points in table.items()
            if code_for(points, target) is not None and code_for(points, start) is not None]
    if not fits:
        raise SystemExit(f"loop.py: no band reaches both {start:.1f} and {target:.1f} MHz")
    band = min(fits)[1]
    return band, round(code_for(table[band], start)), code_for(table[band], target)


def corrected_preset(preset, error, points, ratio=8):
    """Preset moved so that the free-running eight-period error becomes PRESET_ERROR, from the error
    measured at the preset (s, positive when slow) and the slope of the band's curve there."""
    codes = np.array([code for code, _ in points], dtype=float)
    fit = np.polyfit(codes, [f for _, f in points], 2 if len(points) >= 3 else 1)
    per_code = ratio / np.polyval(fit, preset) / 1e6 - ratio / np.polyval(fit, preset + 1) / 1e6
    if per_code <= 0:
        raise SystemExit(f"loop.py: the band's frequency does not rise with code near {preset}")
    return int(min(127, max(0, round(preset + (error - PRESET_ERROR) / per_code))))


def run_deck(folder, corner, params, stand_ins):
    """Run the loop deck in folder; returns (deck path, ngspice CPU seconds, vdd)."""
    deck = prepare(DECK, corner, folder, params=params, stand_ins=stand_ins)
    set_params(deck, params)
    (folder / "loop.dat").unlink(missing_ok=True)
    _, cpu = simulate(deck, folder, minutes=CPU_MINUTES)
    return deck, cpu, supply_of(folder / "header.spice")


def set_params(deck, params):
    """Give the deck's own .param defaults the run's values, since its cards follow the header."""
    text = deck.read_text()
    for name, value in params:
        text = re.sub(rf"^(\.param\b.*?\b{re.escape(name)}\s*=\s*)\S+", rf"\g<1>{value}", text, flags=re.M | re.I)
    deck.write_text(text)


def supply_of(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*\{?\s*([0-9.eE+-]+)", header.read_text(), re.M)
    if not found:
        raise SystemExit(f"loop.py: no .param vdd in {header}")
    return float(found[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stand-in", default="", help="comma-separated blocks taken from model/standins/")
    parser.add_argument("--cycles", type=int, help="reference cycles simulated (deck default 96)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE for the deck")
    parser.add_argument("--out", help="run folder (default build/runs/loop/CORNER[_stand-ins])")
    args = parser.parse_args()

    stand_ins = [name for name in args.stand_in.split(",") if name]
    if stand_ins and "SIGNOFF_NETLIST" in os.environ:
        raise SystemExit("loop.py: behavioural stand-ins never run under sign-off")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    else:
        name = args.corner + "".join(f"_{block}" for block in stand_ins)
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "loop" / name
    params = [tuple(item.split("=", 1)) for item in args.param]
    if args.cycles:
        params.append(("cycles", str(args.cycles)))

    if not any(name in ("band", "dac_preset") for name, _ in params):
        bands = prepare(BANDS, args.corner, folder / "bands", stand_ins=stand_ins)
        log, cpu_bands = simulate(bands, folder / "bands", minutes=CPU_MINUTES)
        table = band_table(log)
        band, preset, lock_code = choose_preset(table, reference_period=10e-9)
        print(f"preset_band = {band}")
        print(f"lock_code_estimate = {lock_code:.1f}")
        print(f"bands_cpu_s = {cpu_bands:.1f}")

        # The band bench and the loop differ by a few codes, so the preset is set from a short run
        short = [*params, ("band", str(band)), ("dac_preset", str(preset)), ("cycles", str(FREE_RUN_CYCLES))]
        _, cpu_free, vdd = run_deck(folder / "free", args.corner, short, stand_ins)
        try:
            found = measure.read_table(folder / "free" / "loop.dat", optional=measure.OPTIONAL)
            error = measure.start_error(found, vdd)
        except measure.MeasureError as problem:
            raise SystemExit(f"loop.py: no start error from the short run: {problem}") from None
        if error is None:
            raise SystemExit("loop.py: the loop deck writes no ring or injection column")
        print(f"free_run_error_ps = {error * 1e12:.1f} at code {preset}")
        print(f"free_run_cpu_s = {cpu_free:.1f}")
        preset = corrected_preset(preset, error, table[band])
        print(f"preset_code = {preset}")
        params += [("band", str(band)), ("dac_preset", str(preset))]

    deck, cpu, vdd = run_deck(folder, args.corner, params, stand_ins)
    mosfets = count_mosfets(deck, folder / "design.spice")

    measured = subprocess.run([sys.executable, str(ROOT / "sim" / "measure.py"), str(folder / "loop.dat"),
                               "--vdd", str(vdd)], capture_output=True, text=True)
    sys.stdout.write(measured.stdout)
    sys.stderr.write(measured.stderr)
    print(f"mosfets = {mosfets}")
    print(f"cpu_s = {cpu:.1f}")
    if measured.returncode != 0:
        raise SystemExit(f"loop.py: measure.py failed on {folder / 'loop.dat'}")


if __name__ == "__main__":
    main()
