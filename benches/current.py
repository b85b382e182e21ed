#!/usr/bin/env python3
"""Supply current of the locked loop at the nominal codes, from a 4 us run near lock."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega import loop  # noqa: E402
from omega.measure import (CURRENT_PERIODS, NotLocked, check_locked, mean_current,  # noqa: E402
                           rising_edges)

RUN_LENGTH = 4e-6


def main():
    folder, temp, vdd, _ = loop.corner()
    header = loop.corner_header()
    codes = loop.design_codes()
    nominal = (codes["coarse_nominal"], codes["fine_nominal"], codes["tc_nominal"])

    start = loop.start_near_lock(header, folder, "corner", temp, vdd, nominal)
    table = loop.loop_run(header, folder, "loop_current", temp, vdd, nominal, start, RUN_LENGTH)
    time, fout, supply = table["time"], table["fout"], table["vdd"]
    edges = rising_edges(time, fout, 0.5 * vdd)
    if len(edges) < CURRENT_PERIODS + 1:
        raise NotLocked(f"fewer than {CURRENT_PERIODS} FOUT periods")
    check_locked(time, edges, table["vctrl"], supply, edges[-CURRENT_PERIODS - 1], time[-1])
    idd = mean_current(time, table["isupply"], fout, supply)
    print(f"idd_ua = {idd * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(loop.run_command("current", main))
