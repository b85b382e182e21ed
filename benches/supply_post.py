#!/usr/bin/env python3
"""Supply sensitivity from the stepped-supply loop transient of supply.sp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega.measure import (WAVE_COLUMNS, default_wave, read_table, report,  # noqa: E402
                           supply_sensitivity)


def measure(wave):
    table = read_table(wave, WAVE_COLUMNS)
    sensitivity, freqs = supply_sensitivity(
        table["time"], table["fout"], table["vctrl"], table["vdd"], table["source"])
    lines = [(f"f_{round(level * 100):d}cv_mhz", f"{freq / 1e6:.6f}")
             for level, freq in sorted(freqs.items())]
    return lines + [("sens_pct_per_v", f"{sensitivity:.5g}")]


def main():
    wave = sys.argv[1] if len(sys.argv) > 1 else default_wave()
    return report("supply_post", lambda: measure(wave))


if __name__ == "__main__":
    sys.exit(main())
