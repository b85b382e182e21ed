#!/usr/bin/env python3
"""Frequency against supply at 27 C: one 4 us loop run from near lock at each supply level.

The three runs go side by side, each as its own single-threaded ngspice, with the nominal
codes. Each starts at the VCTRL where the VCO runs at that supply's lock frequency, so that
it starts within a fraction of a percent of lock. A supply stepped within one run would
push the VCO by some 6% per 0.24 V, and at a loop time constant of about 0.8 us that step
would not settle in a plateau of a few microseconds (doc/supply_shares.rst).
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega import loop  # noqa: E402
from omega.measure import supply_sensitivity  # noqa: E402

RUN_LENGTH = 4e-6
WINDOW = 2e-6
LEVELS = (1.08, 1.2, 1.32)


def main():
    folder, temp, _, _ = loop.corner()
    header = loop.corner_header()
    codes = loop.design_codes()
    nominal = (codes["coarse_nominal"], codes["fine_nominal"], codes["tc_nominal"])

    def label(level):
        return f"{round(level * 100):d}cv"

    def at_supply(level):
        start = loop.start_near_lock(header, folder, label(level), temp, level, nominal)
        final, slope, _ = loop.locked_run(header, folder, f"loop_{label(level)}", temp, level,
                                          nominal, start, RUN_LENGTH, WINDOW)
        return level, (final, slope)

    with ThreadPoolExecutor(max_workers=len(LEVELS)) as pool:
        results = dict(pool.map(at_supply, LEVELS))
    for level in LEVELS:
        print(f"f_{label(level)}_mhz = {results[level][0] / 1e6:.6f}")
        print(f"drift_{label(level)}_pct_per_us = {results[level][1] * 100:.5f}")
    sensitivity = supply_sensitivity({level: results[level][0] for level in LEVELS})
    print(f"sens_pct_per_v = {sensitivity:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(loop.run_command("supply", main))
