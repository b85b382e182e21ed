#!/usr/bin/env python3
"""Lock figures from the power-up transient that lock.sp wrote."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega.measure import (WAVE_COLUMNS, default_wave, first_rise, lock_figures,  # noqa: E402
                           read_table, report)


def measure(wave):
    table = read_table(wave, WAVE_COLUMNS)
    time, fout, vctrl, vdd = table["time"], table["fout"], table["vctrl"], table["vdd"]
    enable = first_rise(time, table["en"], 0.5 * vdd[-1])
    figures = lock_figures(time, fout, vctrl, vdd, enable)
    # the supply's ramp starts the run, so start-up time is lock time plus EN's delay
    figures["t_start_us"] = figures["t_lock_us"] + (enable - time[0]) * 1e6
    return [(name, f"{value:.5g}") for name, value in figures.items()]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", default=None)
    args = parser.parse_args()
    return report("lock_post", lambda: measure(args.wave or default_wave()))


if __name__ == "__main__":
    sys.exit(main())
