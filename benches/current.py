#!/usr/bin/env python3
"""Supply current of the locked loop at the nominal codes, from a settled run near lock.

idd_ua is the mean over the run's last 25 FOUT periods, which are also the window that the
settled gate reads. The run starts at the VCO's tuning point for the lock period, and its
length follows the corner's loop gain.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega import loop  # noqa: E402
from omega.measure import CURRENT_PERIODS, mean_current  # noqa: E402

WINDOW = CURRENT_PERIODS * loop.FRAME


def main():
    folder, temp, vdd, process = loop.corner()
    header = loop.corner_header()
    codes = loop.design_codes()
    nominal = (codes["coarse_nominal"], codes["fine_nominal"], codes["tc_nominal"])

    start, _, _ = loop.start_near_lock(header, folder, "corner", temp, vdd, nominal)
    run = loop.locked_run(header, folder, "loop_current", temp, vdd, nominal, start,
                          loop.loop_gain(process, temp=temp), loop.CURVE_START, WINDOW, stretch=True)
    table = run.table
    idd = mean_current(table["time"], table["isupply"], table["fout"], table["vdd"])
    print(f"drift_current_pct_per_us = {run.drift * 100:.5f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(loop.run_command("current", main))
