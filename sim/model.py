#!/usr/bin/env python3
"""Block measurements at one corner, the real-number model's parameters and its runs."""
import argparse
import fcntl
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run import prepare, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LINE_DECK = ROOT / "benches" / "model_line.sp"
TDC_DECK = ROOT / "benches" / "model_tdc.sp"
RATIO = 8
CODES = 128
BANDS = 8

# Reference period modulation (peak) for the transfer, and the frequencies it is taken at
SMALL_PS = 40.0
LARGE_PS = 60.0
MODULATION_MHZ = [0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 13.0, 17.0]
SETTLE_CYCLES = 48
MEASURE_CYCLES = 256
RAMP_US = 20.0

# Line bench jobs. Every expectation lies below the frequency that the corners gave, since one
# more than about 10 % above it cuts the span short. At code 64 band 0 is above 320 MHz and
# band 2 above 420 MHz, a band is 11 to 21 % faster than the one below it, and the fitted codes
# run at the fractions below of code 64. The far supply and temperature run slower only when
# the supply falls.
LINE_JOBS = 12
FIRST_MHZ = 300.0
SEARCH_FIRST_MHZ = 400.0
BAND_GROWTH = 1.08
BAND_FALL = 1.35
FIT_CODES = (0, 32, 96, 127)
FIT_EXPECT = {0: 0.72, 32: 0.87, 96: 1.02, 127: 1.06}
OTHER_SLOWEST = 0.72
# Band 3 at tt over its code 64, the shape with which the bands to fit are chosen from code 64 alone.
# With it the choice matched the band search at all five corners, where band 4's shape took band 3
# for 600 MHz at tt, whose band 2 has its lock code close to the flat-top bound.
TYPICAL_SHAPE = {0: 0.809, 32: 0.922, 64: 1.0, 96: 1.055, 127: 1.094}
NO_LOCK_US = 99

# The band search's counts and the gain rule of the logic (rtl/tutvane_pkg.sv)
COUNT_WINDOW = 64
SLOPE_WINDOW = 128
SLOPE_HALF_SPAN = 32
SLOPE_LOW_LIMIT = 63
FINE_NUMERATOR = 212
KI_FINE_HALF = 8
KI_FINE_WIDE_MIN = 13
SCALE_NUMERATORS = [58, 66, 75, 86, 98, 112, 127, 145]

BAND_LINE = re.compile(r"^band (\d+) code (\d+): f_mhz = (\S+)", re.M)
FIGURE_LINE = re.compile(r"^(\w+)(?: (\d+))? = (\S+)\s*$", re.M)


class ModelError(SystemExit):
    pass


@dataclass
class Blocks:
    """What the block benches at one corner give the model and the loop bench.

    Errors are eight ring periods minus one reference period, positive when the ring is slow.
    """
    corner: str
    ref_mhz: float
    band: int                      # band that holds 8 x ref_mhz, as the band search keeps it
    lock_code: float               # DAC code of zero eight-period error in that band (fractional)
    dac_step_ps: float             # eight-period error per DAC LSB at lock_code (positive number)
    start_error_ps: float          # eight-period error asked for at the start
    start_code: int                # DAC code whose error is nearest start_error_ps
    trim: int                      # TDC trim that the logic's search reaches
    tdc_step_ps: float             # mean tap of the flash TDC
    tdc_offset_ps: float           # centre flop threshold (stop minus start) at trim
    trim_step_ps: float            # centre threshold per trim LSB
    parameters: dict = field(default_factory=dict)   # everything written to the model's parameter file
    cpu_s: float = 0.0             # ngspice CPU time of the block benches


# Line table

def band_points(text, jobs=None):
    """{band: {code: MHz}} from a model_line log. Without a job list every band's code 64 must be there."""
    table = {}
    for band, code, mhz in BAND_LINE.findall(text):
        value = float(mhz)
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"model.py: bad frequency {mhz} for band {band} code {code}")
        table.setdefault(int(band), {})[int(code)] = value
    if jobs is None:
        if sorted(table) != list(range(BANDS)) or any(64 not in points for points in table.values()):
            raise ModelError("model.py: the line bench did not print code 64 of every band")
    else:
        missing = [(band, code) for band, code, _ in jobs if code not in table.get(band, {})]
        if missing:
            raise ModelError(f"model.py: the line bench did not print band and code {missing}")
    return table


def fill_bands(points):
    """Bands not measured at code 64 take it from the measured ones, log-linear between two of them
    and at either end at the nearest measured step. The rest of their curve follows line_table."""
    measured = sorted(band for band in points if 64 in points[band])
    if len(measured) < 2:
        raise ModelError("model.py: two bands at code 64 are needed to fill the others")
    filled = {band: dict(codes) for band, codes in points.items()}
    for band in range(BANDS):
        if band in measured:
            continue
        below = [other for other in measured if other < band]
        above = [other for other in measured if other > band]
        if below and above:
            low, high = below[-1], above[0]
        elif above:
            low, high = above[0], above[1]
        else:
            low, high = below[-2], below[-1]
        step = math.log(points[high][64] / points[low][64]) / (high - low)
        filled[band] = {64: points[low][64] * math.exp(step * (band - low))}
    return filled, [band for band in range(BANDS) if band not in measured]


def band_curve(points):
    """Frequency at every code from a band's measured points: a polynomial of degree up to three
    through them, since the ring's frequency bends over smoothly with the DAC current."""
    codes = np.array(sorted(points), dtype=float)
    freqs = np.array([points[code] for code in sorted(points)])
    degree = min(3, len(codes) - 1)
    if degree < 1:
        raise ModelError("model.py: a band needs two measured codes for its curve")
    return np.polyval(np.polyfit(codes, freqs, degree), np.arange(CODES, dtype=float))


def line_table(points):
    """8 x 128 frequencies. A band measured at code 64 alone takes the shape of the nearest band
    measured at more codes, scaled to its own code 64."""
    shaped = [band for band in range(BANDS) if len(points[band]) >= 3]
    if not shaped:
        raise ModelError("model.py: no band was measured at three codes or more")
    table = np.zeros((BANDS, CODES))
    for band in range(BANDS):
        if band in shaped:
            table[band] = band_curve(points[band])
        else:
            nearest = min(shaped, key=lambda other: (abs(other - band), other))
            shape = band_curve(points[nearest])
            table[band] = shape * points[band][64] / shape[64]
    if np.any(table <= 0) or np.any(np.diff(table, axis=1) <= 0):
        raise ModelError("model.py: a band's frequency does not rise with the DAC code")
    return table


def eight_period_error_ps(mhz, ref_mhz):
    """Eight ring periods minus the reference period, ps, positive when slow."""
    return RATIO * 1e6 / np.asarray(mhz) - 1e6 / ref_mhz


def search_counts(curve, ref_mhz, code, window=COUNT_WINDOW):
    """Divided edges in `window` reference cycles at a code, taken as exact rather than whole."""
    return window * float(curve[code]) / (RATIO * ref_mhz)


def on_top(low, high):
    """The band search's test for a lock code above 96 on the chord through its counts at 16 and 112."""
    return 6 * (COUNT_WINDOW - low) > 5 * (high - low)


def lock_band(table, ref_mhz):
    """Band that the band search keeps. A binary search at code 64 gives the fastest band that is not
    fast, and of it and its neighbour, counted at codes 16 and 112, a band that brackets the target
    is kept. One whose lock code lies on the flat top of its band loses to one that does not, and
    otherwise the more even bracket wins, the searched band on a tie."""
    searched = 0
    for bit in (4, 2, 1):
        if search_counts(table[searched | bit], ref_mhz, 64) <= COUNT_WINDOW:
            searched |= bit
    neighbour = 6 if searched == 7 else searched + 1
    candidates = []
    for band in (searched, neighbour):
        low, high = (search_counts(table[band], ref_mhz, code) for code in (16, 112))
        candidates.append({"band": band, "brackets": low <= COUNT_WINDOW <= high, "top": on_top(low, high),
                           "balance": abs(low + high - 2 * COUNT_WINDOW)})
    kept, other = candidates
    if not kept["brackets"] and not other["brackets"]:
        raise ModelError(f"model.py: no band brackets {RATIO * ref_mhz:.1f} MHz between codes 16 and 112")
    take_other = not kept["brackets"] or (other["brackets"] and (
        (kept["top"] and not other["top"]) or (kept["top"] == other["top"] and other["balance"] < kept["balance"])))
    return other["band"] if take_other else kept["band"]


def slope_gains(curve, ref_mhz, band, code):
    """ki_fine and the band's mantissa that the band search writes, from the kept band counted over
    128 cycles 32 codes either side of its lock code."""
    centre = int(min(max(round(code), 0), CODES - 1))
    start = 0 if centre <= SLOPE_HALF_SPAN else min(centre - SLOPE_HALF_SPAN, SLOPE_LOW_LIMIT)
    rise = (search_counts(curve, ref_mhz, start + 2 * SLOPE_HALF_SPAN, SLOPE_WINDOW)
            - search_counts(curve, ref_mhz, start, SLOPE_WINDOW))
    if rise <= 0:
        raise ModelError(f"model.py: band {band} does not rise between codes {start} and {start + 64}")
    return {"ki_fine": fine_gain(clamp_gain(FINE_NUMERATOR / rise)), "scale": clamp_gain(SCALE_NUMERATORS[band] / rise),
            "slope_counts": rise}


def fine_gain(gain):
    """ki_fine as the band search writes it: a gain from 9 to 12 is held to half a code."""
    return gain if gain >= KI_FINE_WIDE_MIN or gain <= KI_FINE_HALF else KI_FINE_HALF


def clamp_gain(value):
    return int(min(max(math.floor(value + 0.5), 1), 15))


def nearest_band(table, ref_mhz):
    """Band whose code 64 is nearest the target."""
    return int(np.argmin(np.abs(np.asarray(table)[:, 64] - RATIO * ref_mhz)))


def code_for_error(curve, ref_mhz, error_ps):
    """Fractional DAC code at which the band's eight-period error is error_ps."""
    errors = eight_period_error_ps(curve, ref_mhz)
    if not errors[-1] <= error_ps <= errors[0]:
        raise ModelError(f"model.py: {error_ps:.0f} ps is outside the band's reach "
                         f"({errors[-1]:.0f} to {errors[0]:.0f} ps)")
    return float(np.interp(-error_ps, -errors, np.arange(CODES, dtype=float)))


def dac_step_ps(curve, ref_mhz, code):
    """Eight-period error per DAC LSB at a code, as a positive number."""
    errors = eight_period_error_ps(curve, ref_mhz)
    return float(-np.interp(code, np.arange(CODES - 1) + 0.5, np.diff(errors)))


# TDC

def tdc_figures(text):
    """Thresholds, trim step, path offsets and calibration flip from a model_tdc log."""
    found = {}
    for name, index, value in FIGURE_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"model.py: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"model.py: {name} = {value}")
        found[(name, int(index)) if index else name] = number
    needed = ["tap_ps", "trim_step_ps", "tdc_zero_ps", "cal_skew_ps", "cal_flip_trim"]
    missing = [name for name in needed if name not in found]
    missing += [f"tdc_threshold_ps {flop}" for flop in range(8) if ("tdc_threshold_ps", flop) not in found]
    if missing:
        raise ModelError(f"model.py: the TDC bench did not print {', '.join(missing)}")
    thresholds = [found[("tdc_threshold_ps", flop)] for flop in range(8)]
    if any(later <= earlier for earlier, later in zip(thresholds, thresholds[1:])):
        raise ModelError(f"model.py: TDC thresholds out of order: {thresholds}")
    if found["trim_step_ps"] <= 0:
        raise ModelError(f"model.py: trim step {found['trim_step_ps']} ps is not positive")
    return dict(found, thresholds=thresholds)


def tdc_parameters(figures):
    """Model thresholds at trim 0. The crossings miss the flops' own decision point, so they are
    shifted until the centre threshold sits half a trim step below the code at which calibration
    turned q4 low on transistors, and the model's trim search then turns at the same code."""
    flip = int(round(figures["cal_flip_trim"]))
    turn = min(max(flip, 0), 16) - 0.5
    aperture = figures["thresholds"][4] + figures["trim_step_ps"] * turn - figures["cal_skew_ps"]
    return {
        "thresholds": [value - aperture for value in figures["thresholds"]],
        "trim_reference": 0.0,
        "trim_step_ps": figures["trim_step_ps"],
        "tdc_zero_ps": figures["tdc_zero_ps"],
        "cal_skew_ps": figures["cal_skew_ps"],
        "aperture_ps": aperture,
        "flip": flip,
    }


# Benches

def other_environment(corner_vdd, corner_temp):
    """Opposite supply and temperature extremes, which the ramp case moves to."""
    return (1.71 if corner_vdd > 1.8 else 1.89), (-40.0 if corner_temp >= 27 else 125.0)


def header_values(header):
    vdd = re.search(r"^\.param\s+vdd\s*=\s*\{?\s*([0-9.eE+-]+)", header, re.M)
    temp = re.search(r"^\.temp\s+([0-9.eE+-]+)", header, re.M)
    if not vdd or not temp:
        raise ModelError("model.py: the corner's header has no .param vdd or .temp line")
    return float(vdd[1]), float(temp[1])


def with_environment(header, vdd, temp):
    header = re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", header, flags=re.M)
    return re.sub(r"^\.temp\s+.*$", f".temp {temp}", header, flags=re.M)


def run_deck(deck, corner, folder, params=(), environment=None):
    """Run a bench in folder with .param defaults set; environment (vdd, temp) replaces the corner's."""
    path = prepare(deck, corner, folder)
    text = path.read_text()
    for name, value in params:
        text, count = re.subn(rf"^(\.param\b.*?\b{name}\s*=\s*)\S+", rf"\g<1>{value}", text, count=1, flags=re.M)
        if count != 1:
            raise ModelError(f"model.py: {deck.name} has no .param {name}")
    path.write_text(text)
    if environment:
        header = folder / "header.spice"
        header.write_text(with_environment(header.read_text(), *environment))
    log, cpu = simulate(path, folder, minutes=20)
    return log, cpu


def line_run(corner, folder, jobs, environment=None, growth=BAND_GROWTH):
    """One model_line run over jobs of (band, code, expected MHz or 0); returns (points, CPU seconds)."""
    if not 0 < len(jobs) <= LINE_JOBS:
        raise ModelError(f"model.py: {len(jobs)} line jobs, the bench takes 1 to {LINE_JOBS}")
    params = [("jobs", len(jobs)), ("survey_growth", f"{growth:.4f}")]
    for index, (band, code, expected) in enumerate(jobs):
        params += [(f"job{index}", band * 1000 + code), (f"expect{index}", f"{expected:.1f}")]
    log, cpu = run_deck(LINE_DECK, corner, folder, params, environment)
    return band_points(log, jobs), cpu


def merge_points(points, more):
    for band, codes in more.items():
        points.setdefault(band, {}).update(codes)


def band_bracket(f64, target_mhz):
    """Band and neighbour that the band search counts, from code 64 alone: a binary search for the
    fastest band that is not fast. A band missing from f64 is returned as None in its place."""
    searched = 0
    for bit in (4, 2, 1):
        band = searched | bit
        if band not in f64:
            return None, band
        if f64[band] <= target_mhz:
            searched = band
    return searched, 6 if searched == 7 else searched + 1


def survey_jobs(bands, f64, first_mhz):
    """Code 64 jobs for the bands not yet measured, and the growth from one job to the next. The
    first is expected from the nearest measured band, and the others from the job before."""
    bands = sorted(set(bands) - set(f64))
    if not bands:
        return [], BAND_GROWTH
    first = bands[0]
    below = [other for other in f64 if other < first]
    above = [other for other in f64 if other > first]
    if below:
        expected = f64[max(below)] * BAND_GROWTH ** (first - max(below))
    elif above:
        expected = f64[min(above)] / BAND_FALL ** (min(above) - first)
    else:
        expected = first_mhz
    gap = min((later - earlier for earlier, later in zip(bands, bands[1:])), default=1)
    return [(first, 64, expected)] + [(band, 64, 0.0) for band in bands[1:]], BAND_GROWTH ** gap


def fit_jobs(band, f64):
    return [(band, code, f64 * FIT_EXPECT[code]) for code in FIT_CODES]


def likely_kept(f64, targets):
    """Bands that the band search would keep for the targets, judged from code 64 alone with every
    band given the typical shape. A target that no band holds takes the band nearest it."""
    filled, _ = fill_bands({band: {64: value} for band, value in f64.items()})
    shape = band_curve(TYPICAL_SHAPE)
    table = np.array([shape * filled[band][64] for band in range(BANDS)])
    kept = set()
    for target in targets:
        try:
            kept.add(lock_band(table, target / RATIO))
        except ModelError:
            kept.add(min(f64, key=lambda band: abs(f64[band] - target)))
    return kept


def survey_line(corner, folder, targets):
    """Code 64 in every band, then more codes in the bands that the search is likely to keep and in
    any band it keeps besides them."""
    jobs = [(band, 64, FIRST_MHZ if band == 0 else 0.0) for band in range(BANDS)]
    points, cpu = line_run(corner, folder / "line", jobs)
    likely = likely_kept({band: codes[64] for band, codes in points.items()}, targets)
    more, more_cpu = line_run(corner, folder / "line_fit",
                              [job for band in sorted(likely) for job in fit_jobs(band, points[band][64])])
    merge_points(points, more)
    return fit_kept(corner, folder, points, targets, cpu + more_cpu)


def search_line(corner, folder, target):
    """The bands that the band search visits for one target at code 64, its two candidates, and more
    codes in the candidate it is likely to keep and in the one it keeps. Each step is a run of its
    own, since it depends on the last."""
    points, cpu = {}, 0.0
    f64 = {}
    for step in range(4):
        searched, neighbour = band_bracket(f64, target)
        needed = [neighbour] if searched is None else [searched, neighbour]
        if step == 0:
            needed = [2, 4, 6]
        jobs, growth = survey_jobs(needed, f64, SEARCH_FIRST_MHZ)
        if not jobs:
            break
        more, more_cpu = line_run(corner, folder / f"line_search{step}", jobs, growth=growth)
        merge_points(points, more)
        cpu += more_cpu
        f64 = {band: codes[64] for band, codes in points.items()}
    searched, neighbour = band_bracket(f64, target)
    if searched is None:
        raise ModelError("model.py: the band search's bands were not all measured")
    likely = likely_kept(f64, [target]).pop()
    if likely not in (searched, neighbour):
        likely = min((searched, neighbour), key=lambda band: abs(f64[band] - target))
    more, more_cpu = line_run(corner, folder / "line_fit", fit_jobs(likely, f64[likely]))
    merge_points(points, more)
    return fit_kept(corner, folder, points, [target], cpu + more_cpu)


def fit_kept(corner, folder, points, targets, cpu):
    """A kept band that was measured at code 64 alone would take another band's shape, so it is
    fitted as well. Returns the points with the missing bands filled, the CPU seconds and the
    estimated bands."""
    filled, estimated = fill_bands(points)
    table = line_table(filled)
    kept = set()
    for target in targets:
        try:
            kept.add(lock_band(table, target / RATIO))
        except ModelError:
            pass
    missing = sorted(band for band in kept if len(points.get(band, {})) < 3)
    if missing:
        more, more_cpu = line_run(corner, folder / "line_kept",
                                  [job for band in missing for job in fit_jobs(band, filled[band][64])])
        merge_points(points, more)
        cpu += more_cpu
        filled, estimated = fill_bands(points)
    return filled, cpu, estimated


def characterise(corner, folder, ref_mhz_list=(75.0, 100.0), whole=True):
    """Line and TDC benches at the corner: the model's parameters and a summary for each reference.

    whole measures every band and the line at the far supply and temperature, which the model's
    cold start, relock and ramp need. Otherwise only the bands that the band search for one
    reference visits are measured, the others are estimated, and line_ratio is left at 1."""
    folder = Path(folder)
    targets = [RATIO * ref for ref in ref_mhz_list]
    if whole:
        points, cpu, estimated = survey_line(corner, folder, targets)
    else:
        if len(targets) != 1:
            raise ModelError("model.py: a search survey takes one reference")
        points, cpu, estimated = search_line(corner, folder, targets[0])
    table = line_table(points)
    header = (folder / "line_fit" / "header.spice").read_text()
    vdd, temp = header_values(header)
    other = other_environment(vdd, temp)

    # The ramp's far end, at code 64 in the band of the highest target and its neighbours. The
    # ring there is slower when the supply falls.
    ratio = np.ones((BANDS, CODES))
    if whole:
        high_band = nearest_band(table, max(ref_mhz_list))
        factor = 1.0 if other[0] > vdd else OTHER_SLOWEST
        jobs = [(band, 64, factor * points[band][64])
                for band in range(max(0, high_band - 1), min(BANDS - 1, high_band + 1) + 1)]
        other_points, other_cpu = line_run(corner, folder / "line_other", jobs, other)
        for band in range(BANDS):
            nearest = min(other_points, key=lambda measured: (abs(measured - band), measured))
            ratio[band] = other_points[nearest][64] / points[nearest][64]
        cpu += other_cpu

    # A reference that no band holds is kept with its reason, so the bench still prints failing figures.
    summaries = {}
    for ref in ref_mhz_list:
        try:
            band = lock_band(table, ref)
            code = code_for_error(table[band], ref, 0.0)
            summaries[ref] = {"band": band, "lock_code": code,
                              "dac_step_ps": dac_step_ps(table[band], ref, code),
                              **slope_gains(table[band], ref, band, code)}
        except ModelError as problem:
            summaries[ref] = {"band": nearest_band(table, ref), "lock_code": 64.0, "dac_step_ps": math.nan,
                              "problem": str(problem)}

    tdc_code = round(summaries[max(ref_mhz_list)]["lock_code"])
    tdc_log, tdc_cpu = run_deck(TDC_DECK, corner, folder / "tdc", [("code", tdc_code)])
    cpu += tdc_cpu
    figures = tdc_figures(tdc_log)
    tdc = tdc_parameters(figures)
    return {"table": table, "ratio": ratio, "tdc": tdc, "figures": figures, "summaries": summaries,
            "cpu_s": cpu, "environment": (vdd, temp), "other": other if whole else None,
            "estimated": estimated}


def write_parameters(path, measured, source):
    """The model's parameter file."""
    tdc = measured["tdc"]
    lines = [f"# Tutvane model parameters, {source}, made by sim/model.py from the block benches"]
    if measured["estimated"]:
        bands = " ".join(map(str, measured["estimated"]))
        lines.append(f"# bands {bands} estimated from the measured ones at code 64")
    if measured["other"] is None:
        lines.append("# line_ratio not measured and left at 1, so the ramp case does not apply")
    lines += [f"line_mhz {band} {code} {measured['table'][band][code]:.4f}"
              for band in range(BANDS) for code in range(CODES)]
    lines += [f"line_ratio {band} {code} {measured['ratio'][band][code]:.6f}"
              for band in range(BANDS) for code in range(CODES)]
    lines += [f"tdc_threshold_ps {flop} {value:.3f}" for flop, value in enumerate(tdc["thresholds"])]
    lines += [f"trim_reference {tdc['trim_reference']:.1f}", f"trim_step_ps {tdc['trim_step_ps']:.3f}",
              f"tdc_zero_ps {tdc['tdc_zero_ps']:.3f}", f"cal_skew_ps {tdc['cal_skew_ps']:.3f}"]
    Path(path).write_text("\n".join(lines) + "\n")


# Model runs

def logic_sources():
    """The logic's file list, from LOGIC_SOURCES in mk/logic.mk."""
    text = (ROOT / "mk" / "logic.mk").read_text().replace("\\\n", " ")
    found = re.search(r"^LOGIC_SOURCES\s*:?=\s*(.+)$", text, re.M)
    if not found or not found[1].split():
        raise ModelError("model.py: no LOGIC_SOURCES in mk/logic.mk")
    return found[1].split()


def model_binary():
    """The Verilated model, brought up to date by make under a lock, since corners run in parallel."""
    lock = ROOT / "build" / "model.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        done = subprocess.run(["make", "-s", "model_build"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"model.py: make model_build failed:\n{done.stdout}{done.stderr}")
    binary = ROOT / "build" / "model" / "obj_dir" / "tutvane_model"
    if not binary.is_file():
        raise ModelError(f"model.py: {binary} was not built")
    return binary


def run_model(binary, parameters, case, ref_mhz, log=None, **options):
    """One case of the model; returns (printed text, CPU seconds)."""
    arguments = [f"+params={parameters}", f"+case={case}", f"+ref_mhz={ref_mhz}"]
    if log:
        arguments.append(f"+log={log}")
    arguments += [f"+{name}={value}" for name, value in options.items()]
    start = os.times()
    done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, timeout=600)
    after = os.times()
    cpu = after.children_user - start.children_user + after.children_system - start.children_system
    text = done.stdout + done.stderr
    if done.returncode != 0 or not re.search(r"^fails = \d+$", text, re.M):
        raise ModelError(f"model.py: model case {case} at {ref_mhz} MHz did not finish:\n{text[-2000:]}")
    return text, cpu


def model_fails(text):
    return int(re.search(r"^fails = (\d+)$", text, re.M)[1])


# Measurements

def read_cycles(path):
    """Rows of the model's per-cycle log: cycle, segment, stop_ps, period_ps, error_ps, dac, band,
    trim, locked, gate_en."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model.py: {path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 10:
            raise ModelError(f"model.py: {path}:{number}: {len(fields)} fields, not 10")
        try:
            row = [float(value) for value in fields]
        except ValueError:
            raise ModelError(f"model.py: {path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"model.py: {path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise ModelError(f"model.py: {path}: no cycles")
    return np.array(rows)


def transfer(stop_ps, period_ps, error_ps, frequency_mhz):
    """Complex gain at frequency_mhz from the reference period to the ring's eight periods.

    The ring's eight periods in a cycle are the time from the injected edge that starts it to the
    ring's own eighth edge, so they are the reference period plus the cycle's eight-period error.
    Both are fitted with a sine, a cosine and a constant at the modulation frequency."""
    stop = np.asarray(stop_ps, dtype=float)
    reference = np.asarray(period_ps, dtype=float)
    ring = reference + np.asarray(error_ps, dtype=float)
    if len(stop) < 8:
        raise ModelError("model.py: too few cycles for a transfer")
    phase = 2 * np.pi * frequency_mhz * 1e-6 * stop
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    fit_reference = np.linalg.lstsq(basis, reference, rcond=None)[0]
    fit_ring = np.linalg.lstsq(basis, ring, rcond=None)[0]
    drive = complex(fit_reference[0], -fit_reference[1])
    if abs(drive) < 1e-9:
        raise ModelError(f"model.py: no reference modulation at {frequency_mhz} MHz")
    return complex(fit_ring[0], -fit_ring[1]) / drive


def bandwidth_mhz(frequencies, gains_db):
    """-3 dB frequency: the first fall below -3 dB, interpolated on a log frequency axis.

    Returns (MHz, note). A gain already below -3 dB at the lowest frequency gives that frequency,
    and one that never falls gives the highest, each with a note that it is a bound."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if len(frequencies) != len(gains) or len(gains) < 2 or not np.all(np.isfinite(gains)):
        raise ModelError("model.py: a transfer needs two or more finite gains")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ModelError("model.py: modulation frequencies must be positive and rise")
    if gains[0] < -3:
        return float(frequencies[0]), f"below -3 dB already at {frequencies[0]:g} MHz"
    below = np.flatnonzero(gains < -3)
    if len(below) == 0:
        return float(frequencies[-1]), f"above -3 dB up to {frequencies[-1]:g} MHz"
    high = below[0]
    low = high - 1
    share = (gains[low] + 3) / (gains[low] - gains[high])
    return float(np.exp(np.log(frequencies[low]) + share * np.log(frequencies[high] / frequencies[low]))), ""


def peaking_db(gains_db):
    """Largest gain above 0 dB, or 0."""
    gains = np.asarray(gains_db, dtype=float)
    if len(gains) == 0 or not np.all(np.isfinite(gains)):
        raise ModelError("model.py: no finite gains for the peaking")
    return float(max(0.0, gains.max()))


def worst_peaking(values):
    if not values:
        raise ModelError("model.py: no peaking to judge")
    return max(values)


def segment_gains(cycles, frequencies):
    """Gain in dB of each modulation segment of a per-cycle log (segment k is frequencies[k-1])."""
    gains = []
    for index, frequency in enumerate(frequencies, start=1):
        rows = cycles[cycles[:, 1] == index]
        if len(rows) == 0:
            raise ModelError(f"model.py: no cycles logged at {frequency} MHz")
        gains.append(20 * math.log10(abs(transfer(rows[:, 2], rows[:, 3], rows[:, 4], frequency))))
    return gains


def lock_us(text):
    found = re.search(r"^lock_us = (\S+)$", text, re.M)
    if not found:
        return None
    value = float(found[1])
    if not math.isfinite(value) or value < 0:
        raise ModelError(f"model.py: lock_us = {found[1]}")
    return value


LOR_EVENT = re.compile(r"^lor_event (.*)$", re.M)


def lor_periods(text):
    """Longest time from the last reference edge to the output's last falling edge, in divided
    periods, over the lor_event lines (level, ref MHz, phase, last edge ps, park ps, period ps)."""
    worst = None
    for line in LOR_EVENT.findall(text):
        fields = line.split()
        if len(fields) != 6:
            raise ModelError(f"model.py: lor_event line {line!r} has {len(fields)} fields, not 6")
        try:
            last_edge, parked, period = (float(value) for value in fields[3:])
        except ValueError:
            raise ModelError(f"model.py: not a number in lor_event {line!r}") from None
        if not all(math.isfinite(value) for value in (last_edge, parked, period)) or period <= 0:
            raise ModelError(f"model.py: bad lor_event {line!r}")
        periods = (parked - last_edge) / period
        worst = periods if worst is None else max(worst, periods)
    if worst is None:
        raise ModelError("model.py: no loss-of-reference event was printed")
    return worst


# Interfaces for the loop bench

def _summary(measured, corner, ref_mhz, start_error_ps, trim):
    summary = measured["summaries"][ref_mhz]
    if "problem" in summary:
        raise ModelError(summary["problem"])
    band = summary["band"]
    curve = measured["table"][band]
    code = summary["lock_code"]
    tdc = measured["tdc"]
    return Blocks(
        corner=corner, ref_mhz=ref_mhz, band=band, lock_code=code,
        dac_step_ps=dac_step_ps(curve, ref_mhz, code), start_error_ps=start_error_ps,
        start_code=int(round(code_for_error(curve, ref_mhz, start_error_ps))), trim=trim,
        tdc_step_ps=measured["figures"]["tap_ps"],
        tdc_offset_ps=tdc["thresholds"][4] + tdc["trim_step_ps"] * (trim - tdc["trim_reference"]),
        trim_step_ps=tdc["trim_step_ps"], cpu_s=measured["cpu_s"],
        parameters={"measured": measured, "ki_fine": summary["ki_fine"], "scale": summary["scale"]})


def search_trim(tdc):
    """Trim code that the logic's search ends at: the last code at which calibration still reads
    q4 mostly high, one below the turn."""
    return int(min(max(tdc["flip"] - 1, 0), 15))


def measure_blocks(corner=None, folder=None, ref_mhz=100.0, start_error_ps=300.0):
    """Run the short block benches at the corner and return a Blocks.

    corner defaults to $SIGNOFF_CORNER (else tt); under sign-off the benches use $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST through sim/run.py's prepare. folder is the run folder (default
    build/runs/model/CORNER, or $SIGNOFF_DIR/model under sign-off). The line is measured in the bands
    that the band search for ref_mhz visits, and the TDC at the kept band's lock current. start_code is the DAC code that makes the
    ring start_error_ps slow over eight periods (a negative value asks for a fast ring).
    Raises SystemExit when a bench fails or a figure can't be read.
    """
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    if folder is None:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "model" if "SIGNOFF_DIR" in os.environ else \
            ROOT / "build" / "runs" / "model" / corner
    folder = Path(folder)
    measured = characterise(corner, folder, (ref_mhz,), whole=False)
    blocks = _summary(measured, corner, ref_mhz, start_error_ps, search_trim(measured["tdc"]))
    write_parameters(folder / "model_params.txt", measured, corner)
    blocks.parameters["file"] = str(folder / "model_params.txt")
    return blocks


def step_response(blocks, step_ps=300.0, cycles=24, folder=None):
    """The model's eight-period error (ps) in each reference cycle after a reference phase step.

    The model locks at blocks.band with blocks.trim and the logic's presets, waits in lock, and then
    delays every later reference edge by step_ps. Element 0 is the cycle that ends on the first
    delayed reference edge, so it reads about -step_ps (ring edge before the reference edge); the
    list holds `cycles` values. Each value is the ring's own eighth rising edge minus the reference
    edge at the multiplexer. Raises SystemExit when the model fails to lock or to run.
    """
    folder = Path(folder or Path(blocks.parameters.get("file", ROOT / "build" / "runs" / "model" / "x")).parent)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = blocks.parameters.get("file")
    if not parameters or not Path(parameters).is_file():
        raise ModelError("model.py: the Blocks carries no parameter file")
    log = folder / "step_cycles.txt"
    text, _ = run_model(model_binary(), parameters, "step", blocks.ref_mhz, log, band=blocks.band,
                        dac_preset=int(round(blocks.lock_code)), trim=blocks.trim, step_ps=step_ps)
    if model_fails(text):
        raise ModelError(f"model.py: the step case failed:\n{text[-2000:]}")
    return step_errors(read_cycles(log), cycles)


def step_errors(rows, cycles):
    """Errors of the first `cycles` cycles of segment 1 (after the step)."""
    after = rows[rows[:, 1] == 1]
    if len(after) < cycles:
        raise ModelError(f"model.py: {len(after)} cycles after the step, {cycles} asked for")
    return [float(value) for value in after[:cycles, 4]]


# The model bench

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ref-mhz", default="75 100", help="reference frequencies, MHz")
    parser.add_argument("--out", help="run folder (default build/runs/model/CORNER)")
    parser.add_argument("--params-only", metavar="FILE", help="write the parameter file and stop")
    parser.add_argument("--logic-bench", action="store_true",
                        help="the logic bench on the committed tt parameters and the logic's reset test")
    args = parser.parse_args()
    if args.logic_bench:
        logic_bench()
        return

    references = [float(value) for value in args.ref_mhz.replace(",", " ").split()]
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "model" / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    measured = characterise(args.corner, folder, sorted(set(references) | {75.0, 100.0}))
    parameters = folder / "model_params.txt"
    source = f"corner {args.corner}"
    if args.params_only:
        source += f" (make model_params writes {args.params_only})"
    write_parameters(parameters, measured, source)
    print(f"spice_cpu_s = {measured['cpu_s']:.1f}")
    for ref, summary in sorted(measured["summaries"].items()):
        if "problem" in summary:
            print(f"note: {summary['problem']}")
            continue
        print(f"band_{ref:.0f}mhz = {summary['band']}")
        print(f"lock_code_{ref:.0f}mhz = {summary['lock_code']:.1f}")
        print(f"dac_step_ps_{ref:.0f}mhz = {summary['dac_step_ps']:.2f}")
    print(f"tdc_step_ps = {measured['figures']['tap_ps']:.1f}")
    print(f"trim_step_ps = {measured['tdc']['trim_step_ps']:.2f}")
    print(f"cal_flip_trim = {measured['tdc']['flip']}")
    if args.params_only:
        Path(args.params_only).write_text(parameters.read_text())
        return

    started = time.process_time()
    trim = search_trim(measured["tdc"])
    runs = Runs(model_binary(), parameters, folder)
    presets = {}
    for ref in sorted(set(references) | {75.0, 100.0}):
        try:
            presets[ref] = _summary(measured, args.corner, ref, 300.0, trim)
        except ModelError as problem:
            print(f"note: no preset at {ref:.0f} MHz: {problem}")
            runs.fails += 1

    for ref in (75.0, 100.0):
        value = None
        if ref in presets:
            text = runs.case("preset", ref, band=presets[ref].band, dac_preset=presets[ref].start_code, trim=trim)
            value = lock_us(text)
        print(f"lock_us = {value:.3f}" if value is not None else f"lock_us = {NO_LOCK_US} (no lock at {ref:.0f} MHz)")
    for ref in (75.0, 100.0):
        text = runs.case("cold", ref, expect_trim=measured["tdc"]["flip"])
        runs.echo(text, ("cold_us", "cold_band", "cold_trim"), ref)
        if ref not in presets:
            continue
        for level in (0, 1):
            text = runs.case("lor", ref, level=level, band=presets[ref].band,
                             dac_preset=int(round(presets[ref].lock_code)), trim=trim)
            try:
                print(f"lor_periods_{ref:.0f}mhz_stop_{'high' if level else 'low'} = {lor_periods(text):.2f}")
            except ModelError as problem:
                print(f"note: {problem}")
    ramp_ref = max(references)
    text = runs.case("relock", ramp_ref, expect_trim=measured["tdc"]["flip"])
    runs.echo(text, ("relock_us",), ramp_ref)
    text = runs.case("ramp", ramp_ref, expect_trim=measured["tdc"]["flip"], ramp_us=RAMP_US)
    runs.echo(text, ("ramp_hops",), ramp_ref)

    # A transfer that can't be measured prints a bandwidth of 0 and a peaking of 99, which fail.
    peaks = []
    for ref in references:
        for amplitude in (SMALL_PS, LARGE_PS):
            try:
                if ref not in presets:
                    raise ModelError(f"model.py: no lock band at {ref:.0f} MHz")
                blocks = presets[ref]
                log = folder / f"modulation_{ref:.0f}_{amplitude:.0f}.txt"
                log.unlink(missing_ok=True)
                frequencies = [value for value in MODULATION_MHZ if value < ref / 2]
                options = {f"fm{index}": value for index, value in enumerate(frequencies, start=1)}
                runs.case("modulation", ref, log, band=blocks.band, dac_preset=int(round(blocks.lock_code)),
                          trim=trim, amplitude_ps=amplitude, settle=SETTLE_CYCLES, measure=MEASURE_CYCLES, **options)
                gains = segment_gains(read_cycles(log), frequencies)
            except ModelError as problem:
                print(f"note: no transfer at {ref:.0f} MHz and {amplitude:.0f} ps: {problem}")
                print("bw_mhz = 0")
                peaks.append(99.0)
                continue
            print(f"gains at {ref:.0f} MHz and {amplitude:.0f} ps, dB: " + " ".join(f"{gain:.2f}" for gain in gains))
            value, note = bandwidth_mhz(frequencies, gains)
            if note:
                print(f"note: bw at {ref:.0f} MHz and {amplitude:.0f} ps is a bound, {note}")
            print(f"bw_mhz = {value:.2f}")
            peaks.append(peaking_db(gains))
    print(f"peaking_db = {worst_peaking(peaks):.2f}")

    for ref, summary in sorted(measured["summaries"].items()):
        if "problem" not in summary:
            gain = acquisition_gain(summary["dac_step_ps"], measured["figures"]["tap_ps"], scale=summary["scale"])
            print(f"ki_fine_{ref:.0f}mhz = {summary['ki_fine']}")
            print(f"scale_{ref:.0f}mhz = {summary['scale']}")
            print(f"loop_gain_{ref:.0f}mhz = {gain:.3f}")
    print(f"fails = {runs.fails}")
    print(f"model_cpu_s = {runs.cpu + time.process_time() - started:.1f}")


def logic_bench():
    """make logic_reset, then every case of the logic bench in one run around the model."""
    reset = subprocess.run(["make", "-s", "logic_reset"], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^x_outputs = (\d+)$", reset.stdout, re.M)
    if reset.returncode != 0 and not found:
        raise ModelError(f"model.py: make logic_reset failed:\n{reset.stdout[-2000:]}{reset.stderr[-2000:]}")
    if not found:
        raise ModelError("model.py: make logic_reset printed no x_outputs")
    text, cpu = run_model(model_binary(), ROOT / "model" / "tutvane_tt.params", "logic", 100.0)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"note: {line}")
    print(f"fails = {model_fails(text)}")
    print(f"x_outputs = {found[1]}")

    # With no loss-of-reference run to measure, 0 is printed, which fails the row.
    try:
        print(f"lor_periods = {lor_periods(text):.2f}")
    except ModelError as problem:
        print(f"note: {problem}")
        print("lor_periods = 0")
    print(f"model_cpu_s = {cpu:.1f}")


class Runs:
    """Model cases of one bench run, with their failures and CPU time added up."""

    def __init__(self, binary, parameters, folder):
        self.binary, self.parameters, self.folder = binary, parameters, folder
        self.fails = 0
        self.cpu = 0.0

    def case(self, name, ref, log=None, **options):
        text, cpu = run_model(self.binary, self.parameters, name, ref, log, **options)
        self.cpu += cpu
        self.fails += model_fails(text)
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"note: {name} at {ref:.0f} MHz: {line}")
        return text

    @staticmethod
    def echo(text, names, ref, suffix=""):
        for name in names:
            found = re.search(rf"^{name} = (\S+)$", text, re.M)
            if found:
                print(f"{name}_{ref:.0f}mhz{suffix} = {found[1]}")


# Gains

KI_ACQ = 10      # the logic's acquisition gain preset, 1/16 LSB per unit of error at unity scale
SCALE_UNITY = 8


def acquisition_gain(dac_step, tap, ki=KI_ACQ, scale=SCALE_UNITY):
    """Loop gain per reference cycle in the acquisition gear. One unit of the odd error 2*count - 9
    is half a tap, and it moves the code by ki * scale / 128 LSB."""
    return ki * scale / 128.0 * dac_step / (tap / 2.0)


if __name__ == "__main__":
    main()
