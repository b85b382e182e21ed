#!/usr/bin/env python3
"""Frequency against supply at 27 C: one settled loop run from near lock at each supply level.

Each run is its own single-threaded ngspice with the nominal codes. The 1.2 V run goes first,
from the VCO's tuning point at its lock period. The 1.08 and 1.32 V runs then go side by side,
each from two VCO points around the expected VCTRL at its supply plus the loop's offset at
1.2 V, which is taken against two such points at 1.2 V. A supply stepped within one run would
push the VCO by some 6% per 0.24 V, and that step would not settle in a plateau of a few
microseconds (doc/supply_shares.rst).
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega import loop  # noqa: E402
from omega.measure import NotLocked, supply_sensitivity  # noqa: E402

WINDOW = 1.2e-6
LEVELS = (1.08, 1.2, 1.32)
MIDDLE = 1.2


def label(level):
    return f"{round(level * 100):d}cv"


def main():
    folder, temp, _, process = loop.corner()
    header = loop.corner_header()
    codes = loop.design_codes()
    nominal = (codes["coarse_nominal"], codes["fine_nominal"], codes["tc_nominal"])
    gain = loop.loop_gain(process, temp=temp)

    # middle supply from the whole VCO curve
    start, period_middle, (grid, freqs) = loop.start_near_lock(header, folder, label(MIDDLE),
                                                               temp, MIDDLE, nominal)
    results = {MIDDLE: loop.locked_run(header, folder, f"loop_{label(MIDDLE)}", temp, MIDDLE,
                                       nominal, start, gain, loop.CURVE_START, WINDOW,
                                       stretch=True)}
    target = 4 * results[MIDDLE].frequency
    vco_middle, _ = loop.local_vctrl(header, folder, f"{label(MIDDLE)}_local", temp, MIDDLE,
                                     target, loop.curve_point(grid, freqs, target))
    offset = results[MIDDLE].vctrl - vco_middle

    # outer supplies side by side, each aimed at its own lock period
    def at_supply(level):
        period = loop.lock_period(header, folder, f"period_{label(level)}", temp, level, *nominal)
        return level, loop.aimed_run(header, folder, label(level), temp, level, nominal,
                                     target * period_middle / period, (grid, freqs), offset,
                                     gain, WINDOW, stretch=True)

    outer = [level for level in LEVELS if level != MIDDLE]
    with ThreadPoolExecutor(max_workers=len(outer)) as pool:
        results.update(pool.map(at_supply, outer))
    for level in LEVELS:
        if not isinstance(results[level], NotLocked):
            print(f"drift_{label(level)}_pct_per_us = {results[level].drift * 100:.5f}")
    loop.settled_results(results)

    for level in LEVELS:
        print(f"f_{label(level)}_mhz = {results[level].frequency / 1e6:.6f}")
    sensitivity = supply_sensitivity({level: results[level].frequency for level in LEVELS})
    print(f"sens_pct_per_v = {sensitivity:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(loop.run_command("supply", main))
