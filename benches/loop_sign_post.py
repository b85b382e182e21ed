#!/usr/bin/env python3
"""How far VCTRL and FOUT rose in the short run of loop_sign.sp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega.measure import (WAVE_COLUMNS, default_wave, first_rise, read_table, report,  # noqa: E402
                           rise_figures)


def measure(wave):
    table = read_table(wave, WAVE_COLUMNS)
    time, vdd = table["time"], table["vdd"]
    enable = first_rise(time, table["en"], 0.5 * vdd[-1])
    figures = rise_figures(time, table["fout"], table["vctrl"], vdd, enable)
    return [(name, f"{value:.5g}") for name, value in figures.items()]


def main():
    wave = sys.argv[1] if len(sys.argv) > 1 else default_wave()
    return report("loop_sign_post", lambda: measure(wave))


if __name__ == "__main__":
    sys.exit(main())
