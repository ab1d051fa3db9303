#!/usr/bin/env python3
"""Block measurements at one corner, the real-number model's parameters and its runs."""
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

ROOT = Path(__file__).resolve().parent.parent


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


def measure_blocks(corner=None, folder=None, ref_mhz=100.0, start_error_ps=300.0):
    """Run the short block benches at the corner and return a Blocks.

    corner defaults to $SIGNOFF_CORNER (else tt); under sign-off the benches use $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST through sim/run.py's prepare. folder is the run folder (default
    build/runs/model/CORNER). The line is measured at the band that holds 8 x ref_mhz and its
    neighbours only, the TDC at that band's lock current. start_code is the DAC code that makes the
    ring start_error_ps slow over eight periods (a negative value asks for a fast ring).
    Raises SystemExit when a bench fails or a figure can't be read.
    """
    raise NotImplementedError


def step_response(blocks, step_ps=300.0, cycles=24, folder=None):
    """The model's eight-period error (ps) in each reference cycle after a reference phase step.

    The model locks at blocks.band with blocks.trim and the logic's presets, waits in lock, and then
    delays every later reference edge by step_ps. Element 0 is the cycle that ends on the first
    delayed reference edge, so it reads about -step_ps (ring edge before the reference edge); the
    list holds `cycles` values. Each value is the ring's own eighth rising edge minus the reference
    edge at the multiplexer. Raises SystemExit when the model fails to lock or to run.
    """
    raise NotImplementedError
