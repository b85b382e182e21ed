#!/usr/bin/env python3
"""Lock figures from the loop transient that lock.sp, powerup.sp or current.sp wrote."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega.measure import (FINAL_WINDOW, WAVE_COLUMNS, check_locked, default_wave,  # noqa: E402
                           first_rise, lock_figures, mean_current, read_table, report,
                           rising_edges)


def measure(args):
    table = read_table(args.wave or default_wave(), WAVE_COLUMNS)
    time, fout, vctrl, vdd = table["time"], table["fout"], table["vctrl"], table["vdd"]
    if args.current:
        edges = rising_edges(time, fout, 0.5 * vdd[-1])
        check_locked(time, edges, vctrl, vdd, time[-1] - FINAL_WINDOW, time[-1])
        idd = mean_current(time, table["isupply"], fout, vdd)
        return [("idd_ua", f"{idd * 1e6:.4f}")]

    start = time[0] if args.powerup else first_rise(time, table["en"], 0.5 * vdd[-1])
    figures = lock_figures(time, fout, vctrl, vdd, start)
    return [(name, f"{value:.5g}") for name, value in figures.items()]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--powerup", action="store_true",
                        help="count lock time from the start of the supply ramp")
    parser.add_argument("--current", action="store_true",
                        help="print the mean supply current of the locked loop")
    parser.add_argument("--wave", default=None)
    args = parser.parse_args()
    return report("lock_post", lambda: measure(args))


if __name__ == "__main__":
    sys.exit(main())
