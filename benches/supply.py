#!/usr/bin/env python3
"""Frequency against supply at 27 C: one loop run from near lock with three 4 us plateaus."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega import loop  # noqa: E402
from omega.measure import supply_sensitivity  # noqa: E402

PLATEAU = 4e-6
STEP = 1e-6
LEVELS = (1.2, 1.08, 1.32)


def supply_steps():
    points, time = [], 0.0
    for index, level in enumerate(LEVELS):
        if index:
            time += STEP
        points += [(time, level), (time + PLATEAU, level)]
        time += PLATEAU
    return points


def main():
    folder, temp, _, _ = loop.corner()
    header = loop.corner_header()
    codes = loop.design_codes()
    nominal = (codes["coarse_nominal"], codes["fine_nominal"], codes["tc_nominal"])

    start = loop.start_near_lock(header, folder, "27c", temp, LEVELS[0], nominal)
    steps = supply_steps()
    table = loop.loop_run(header, folder, "loop_supply", temp, LEVELS[0], nominal, start,
                          steps[-1][0], supply=steps)
    sensitivity, freqs, drifts = supply_sensitivity(
        table["time"], table["fout"], table["vctrl"], table["vdd"], table["source"],
        levels=tuple(sorted(LEVELS)))
    for level in sorted(LEVELS):
        label = f"{round(level * 100):d}cv"
        print(f"f_{label}_mhz = {freqs[level] / 1e6:.6f}")
        print(f"drift_{label}_pct_per_us = {drifts[level] * 100:.5f}")
    print(f"sens_pct_per_v = {sensitivity:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(loop.run_command("supply", main))
