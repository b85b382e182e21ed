#!/usr/bin/env python3
"""Lock figures from the loop transient that lock.sp, powerup.sp or current.sp wrote."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega.measure import (MeasurementError, NotLocked, check_locked, first_rise, lock_figures,  # noqa: E402
                           mean_current, read_table, rising_edges, FINAL_WINDOW)

COLUMNS = ["time", "fout", "vctrl", "en", "vdd", "source", "isupply"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--powerup", action="store_true",
                        help="count lock time from the start of the supply ramp")
    parser.add_argument("--current", action="store_true",
                        help="print the mean supply current of the locked loop")
    parser.add_argument("--wave", default=None)
    args = parser.parse_args()

    wave = args.wave or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop_wave.txt")
    try:
        table = read_table(wave, COLUMNS)
        time, fout, vctrl, vdd = table["time"], table["fout"], table["vctrl"], table["vdd"]
        if args.current:
            edges = rising_edges(time, fout, 0.5 * vdd[-1])
            check_locked(time, edges, vctrl, vdd, time[-1] - FINAL_WINDOW, time[-1])
            idd = mean_current(time, table["isupply"], fout, vdd)
            print(f"idd_ua = {idd * 1e6:.4f}")
            return 0
        start = time[0] if args.powerup else first_rise(time, table["en"], 0.5 * vdd[-1])
        figures = lock_figures(time, fout, vctrl, vdd, start)
    except NotLocked as error:
        # a verdict, not a failure to measure: the rows fail for want of a figure
        print(f"lock_post: no figure, the loop is not locked: {error}")
        return 0
    except MeasurementError as error:
        print(f"lock_post: no figure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
