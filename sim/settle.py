#!/usr/bin/env python3
"""Excess of the eight-period change after a DAC code step, from the period lines of benches/dac_settle.sp."""
import argparse
import math
import re
import sys

RATIO = 8
# periods averaged for the level before the step and the settled level at the end of the run
LEVEL_PERIODS = 16
STEP_LINE = re.compile(r"^step_ns = (\S+)\s*$", re.M)


class SettleError(Exception):
    pass


def parse(text):
    """(step time in ns, [(middle in ns, change in ps)]) from a dac_settle log; anything garbled fails."""
    found = STEP_LINE.findall(text)
    if len(found) != 1:
        raise SettleError(f"{len(found)} step_ns lines, one expected")
    step = number(found[0], "step_ns")
    periods = []
    for line in text.splitlines():
        if not line.startswith("settle_period"):
            continue
        words = line.split()
        if len(words) != 6 or words[2] != "middle_ns" or words[4] != "change_ps":
            raise SettleError(f"garbled period line: {line!r}")
        if words[1] != str(len(periods)):
            raise SettleError(f"period line {words[1]} where {len(periods)} was next")
        periods.append((number(words[3], "middle_ns"), number(words[5], "change_ps")))
    if any(later[0] <= earlier[0] for earlier, later in zip(periods, periods[1:])):
        raise SettleError("the period middles do not increase")
    return step, periods


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise SettleError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SettleError(f"{name} is {text}")
    return value


def excess(step, periods, ratio=RATIO, level=LEVEL_PERIODS):
    """The settled eight-period step (ps), each group of eight periods after the step less the level
    before it (ps), and the largest departure of a group from the settled step (ps). Only groups that end
    before the last level periods count, and at least one must."""
    changes = [change for _, change in periods]
    first = sum(1 for middle, _ in periods if middle < step)
    if first < ratio:
        raise SettleError(f"{first} periods before the step, at least {ratio} needed")
    fitting = (len(periods) - level - first) // ratio
    if fitting < 1:
        raise SettleError(f"{len(periods) - first} periods after the step, at least {ratio + level} needed")
    before = changes[max(0, first - level):first]
    initial = sum(before) / len(before)
    final = sum(changes[-level:]) / level
    settled = ratio * (final - initial)
    groups = [sum(changes[first + ratio * group:first + ratio * (group + 1)]) - ratio * initial
              for group in range(fitting)]
    return settled, groups, max(abs(group - settled) for group in groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="output of benches/dac_settle.sp")
    args = parser.parse_args(argv)
    try:
        with open(args.log, errors="replace") as source:
            settled, groups, worst = excess(*parse(source.read()))
    except (OSError, SettleError) as problem:
        print(f"settle.py: {problem}", file=sys.stderr)
        return 1
    print(f"settled_eight_period_step_ps = {settled:.2f}")
    for index, group in enumerate(groups, start=1):
        print(f"group {index} eight_period_change_ps = {group:.2f}")
    print(f"excess_ps = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
