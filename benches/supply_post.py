#!/usr/bin/env python3
"""Supply sensitivity from the stepped-supply loop transient of supply.sp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega.measure import MeasurementError, NotLocked, read_table, supply_sensitivity  # noqa: E402

COLUMNS = ["time", "fout", "vctrl", "en", "vdd", "source", "isupply"]


def main():
    wave = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        os.environ.get("SIGNOFF_DIR", "."), "loop_wave.txt")
    try:
        table = read_table(wave, COLUMNS)
        sensitivity, freqs = supply_sensitivity(
            table["time"], table["fout"], table["vctrl"], table["vdd"], table["source"])
    except NotLocked as error:
        # a verdict, not a failure to measure: the rows fail for want of a figure
        print(f"supply_post: no figure, the loop is not locked: {error}")
        return 0
    except MeasurementError as error:
        print(f"supply_post: no figure: {error}", file=sys.stderr)
        return 1

    for level, freq in sorted(freqs.items()):
        print(f"f_{round(level * 100):d}cv_mhz = {freq / 1e6:.6f}")
    print(f"sens_pct_per_v = {sensitivity:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
