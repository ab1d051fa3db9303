#!/usr/bin/env python3
"""TDC offset over mismatch and TDC linearity, from the conversions that their decks print."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from typing import Optional
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402

OFFSET_DECK = "benches/tdc_offset.sp"
OFFSET_FRONTS = {True: "benches/tdc_offset_core.spice", False: "benches/tdc_offset_alone.spice"}
LINEARITY_DECK = "benches/tdc_linearity.sp"

# DAC code at lock for a 100 MHz reference (from sim/model.py at each corner), which the offset deck
# sets on the core's path, and the tap current of the DAC's replica there (make tdc_lock_current),
# which biases the TDC alone.
LOCK_CODES = {"tt": 83, "ss_hot": 25, "ss_cold": 28, "ff_cold": 66, "ff_hot": 52}
LOCK_CURRENTS_UA = {"tt": 40.5, "ss_hot": 21.8, "ss_cold": 24.0, "ff_cold": 50.2, "ff_hot": 41.3}

FLOPS = 8
TRIM_BITS = 4
MID_CODE = 8

# Readings this close on the wrong side of a threshold are taken as the flop's own
# metastability, not a fold in the transfer curve.
TOLERANCE_PS = 3.0
# The linearity deck halves every bracket to 3.2 ps, and the buffers move each skew by a few
# hundredths of a ps from the one asked for.
LINEARITY_BRACKET_PS = 3.5
ZERO_SKEW_PS = 0.5


class TdcError(Exception):
    pass


@dataclass
class Conversion:
    index: int
    search: int
    trim: int
    skew_ps: float
    bits: str
    tap_ps: Optional[float] = None


def parse(text):
    """Every 'conversion' line of a log, in order. A garbled line or an empty log fails."""
    found = []
    for line in text.splitlines():
        if not line.startswith("conversion"):
            continue
        words = line.split()
        try:
            if words[2:9:2] != ["search", "trim", "skew_ps", "bits"] or len(words) not in (10, 12) \
                    or words[10:11] not in ([], ["tap_ps"]):
                raise ValueError
            conversion = Conversion(int(words[1]), int(words[3]), int(words[5]), float(words[7]), words[9],
                                    float(words[11]) if len(words) == 12 else None)
        except ValueError:
            raise TdcError(f"garbled conversion line: {line!r}") from None
        if not math.isfinite(conversion.skew_ps) or len(conversion.bits) != FLOPS + 1 \
                or set(conversion.bits) - {"0", "1"} \
                or (conversion.tap_ps is not None and not math.isfinite(conversion.tap_ps)):
            raise TdcError(f"garbled conversion line: {line!r}")
        found.append(conversion)
    if not found:
        raise TdcError("no conversions in the log")
    if [conversion.index for conversion in found] != list(range(len(found))):
        raise TdcError("conversions missing or out of order")
    return found


def bracket(conversions, flop, trim=None):
    """Largest skew (ps) at which the flop reads zero and smallest at which it reads one."""
    chosen = [conversion for conversion in conversions if trim is None or conversion.trim == trim]
    zeros = [conversion.skew_ps for conversion in chosen if conversion.bits[flop] == "0"]
    ones = [conversion.skew_ps for conversion in chosen if conversion.bits[flop] == "1"]
    where = f"q{flop}" + ("" if trim is None else f" at trim {trim}")
    if not zeros or not ones:
        raise TdcError(f"{where} never turns within the skews tried")
    below, above = max(zeros), min(ones)
    if below > above + TOLERANCE_PS:
        raise TdcError(f"{where} reads one at {above:.1f} ps and zero at {below:.1f} ps")
    return below, above


def threshold(conversions, flop, trim=None):
    """Start-to-stop time (ps) at which the flop turns to one, between its last zero and first one."""
    below, above = bracket(conversions, flop, trim)
    return (below + above) / 2


def trim_search(conversions):
    """Code of the logic's 4-bit search, checked trial by trial against the deck's own."""
    trials = [conversion for conversion in conversions if conversion.search == 1]
    if len(trials) != TRIM_BITS:
        raise TdcError(f"the trim search made {len(trials)} conversions, not {TRIM_BITS}")
    code = 0
    for bit, conversion in enumerate(trials):
        trial = code + (MID_CODE >> bit)
        if conversion.trim != trial:
            raise TdcError(f"trim trial {bit} ran code {conversion.trim}, the search wants {trial}")
        reading = conversion.bits[4] == "1"
        # A trial away from zero skew stands for one at zero only if its reading would hold there.
        if (conversion.skew_ps > ZERO_SKEW_PS and reading) or (conversion.skew_ps < -ZERO_SKEW_PS and not reading):
            raise TdcError(f"trim trial {bit} read {conversion.bits[4]} at {conversion.skew_ps:.1f} ps, "
                           "which says nothing about zero skew")
        if reading:
            code = trial
    return code


def offset_figures(conversions):
    """Offsets before and after the trim search. A search that ends on code 0 or 15 is a failed
    calibration (the logic's cal_fail), so such a sample has trim_rail 1 and no trimmed offset."""
    code = trim_search(conversions)
    raw = threshold(conversions, 4, MID_CODE)
    below, above = bracket(conversions, 4, code)
    trimmed = (below + above) / 2
    taps = [conversion.tap_ps for conversion in conversions if conversion.trim == code and conversion.tap_ps is not None]
    if not taps:
        raise TdcError(f"no tap delay at trim {code}")
    tap = sum(taps) / len(taps)
    rail = int(code in (0, 2 ** TRIM_BITS - 1))
    figures = {"offset_raw_ps": abs(raw), "offset_trim_ps": abs(trimmed), "trim_code": code, "trim_rail": rail,
               "tap_ps": tap, "threshold_raw_ps": raw, "threshold_trim_ps": trimmed, "trim_bracket_ps": above - below}
    if rail:
        del figures["offset_trim_ps"]
    return figures


def linearity_figures(conversions, widest_ps=None):
    """Mean step, DNL and INL (end-point line) from the eight flop thresholds, each bracketed to widest_ps."""
    brackets = [bracket(conversions, flop) for flop in range(FLOPS)]
    if widest_ps is not None:
        for flop, (below, above) in enumerate(brackets):
            if above - below > widest_ps:
                raise TdcError(f"q{flop} lies between {below:.1f} and {above:.1f} ps, wider than {widest_ps:g} ps")
    edges = [(below + above) / 2 for below, above in brackets]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise TdcError(f"thresholds out of order: {', '.join(f'{edge:.1f}' for edge in edges)}")
    step = (edges[-1] - edges[0]) / (FLOPS - 1)
    dnl = [(later - earlier) / step - 1 for earlier, later in zip(edges, edges[1:])]
    inl = [(edge - edges[0]) / step - index for index, edge in enumerate(edges)]
    figures = {"step_ps": step, "dnl_lsb": max(abs(value) for value in dnl),
               "inl_lsb": max(abs(value) for value in inl),
               "bracket_ps": max(above - below for below, above in brackets)}
    figures.update({f"threshold_q{flop}_ps": edge for flop, edge in enumerate(edges)})
    figures.update({f"dnl_code{code + 1}_lsb": value for code, value in enumerate(dnl)})
    return figures


def bias(corner, core=True):
    """Parameters of a deck at the corner: the DAC's lock code on the core's path, else the tap current."""
    if corner not in LOCK_CODES:
        raise TdcError(f"no lock code for corner {corner}")
    if core:
        return [("core", 1), ("code", LOCK_CODES[corner])]
    return [("core", 0), ("it", f"{LOCK_CURRENTS_UA[corner]}u")]


# The offset deck names the flops' inner nodes as the extraction does (xtdc.xflop4_b).
FLAT_FLOP_NODE = re.compile(r"\bxtdc\.xflop(\d)_(\w+)")


def flop_nodes_for(deck_text, netlist_text):
    """The deck with its flop node names as the netlist has them: the extraction's xflop4_b, or
    xflop4.b inside the schematic's tdc_tspc."""
    netlist = netlist_text.lower()
    wanted = sorted(set(FLAT_FLOP_NODE.findall(deck_text)))
    missing = [f"xflop{flop}_{node}" for flop, node in wanted if not re.search(rf"\bxflop{flop}_{node}\b", netlist)]
    if not missing:
        return deck_text
    body = re.search(r"^\.subckt\s+tdc_tspc\b(.*?)^\.ends", netlist, re.S | re.M)
    if body and all(re.search(rf"^xflop{flop}\s.*\btdc_tspc\s*$", netlist, re.M) for flop, _ in wanted) \
            and all(re.search(rf"\s{node}\s", body[1]) for _, node in wanted):
        return FLAT_FLOP_NODE.sub(r"xtdc.xflop\1.\2", deck_text)
    raise TdcError(f"the TDC netlist lacks flop nodes that the offset deck restores: {', '.join(missing)}")


def simulate(deck, corner, folder, seed, core):
    prepared = run.prepare(deck, corner, folder, seed, bias(corner, core))
    (folder / "front.spice").write_text((run.ROOT / OFFSET_FRONTS[core]).read_text())
    prepared.write_text(flop_nodes_for(prepared.read_text(), (folder / "design.spice").read_text()))
    return run.simulate(prepared, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["offset", "linearity"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, help="mismatch seed outside sign-off")
    parser.add_argument("--alone", action="store_true",
                        help="the offset of the TDC alone, its ports driven by buffers and its taps by a current")
    parser.add_argument("--log", help="measure an existing ngspice log instead of simulating")
    parser.add_argument("--out", help="run folder (default build/runs/tdc/BENCH_CORNER)")
    args = parser.parse_args()

    deck = OFFSET_DECK if args.bench == "offset" else LINEARITY_DECK
    try:
        if args.log:
            text, cpu = Path(args.log).read_text(), math.nan
        else:
            folder = Path(os.environ["SIGNOFF_DIR"]) / args.bench if "SIGNOFF_DIR" in os.environ else \
                Path(args.out or run.ROOT / "build" / "runs" / "tdc" / f"{args.bench}_{args.corner}")
            text, cpu = simulate(deck, args.corner, folder, args.seed, args.bench == "offset" and not args.alone)
        conversions = parse(text)
        figures = offset_figures(conversions) if args.bench == "offset" \
            else linearity_figures(conversions, LINEARITY_BRACKET_PS)
    except (TdcError, OSError) as error:
        raise SystemExit(f"tdc.py: {error}")

    print(f"conversions = {len(conversions)}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
