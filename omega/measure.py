"""Frequency, lock and supply figures from loop transients written by ngspice."""

import math
import os
import sys

import numpy as np

F_TARGET = 10e6
LOCK_BAND = 0.005          # lock band, fraction of the final frequency
FINAL_WINDOW = 5e-6        # final frequency and band check taken over this tail
MIN_RUN = 11.5e-6          # after EN: twice the slowest lock (3.2 us) and the 5 us band
FOUT_RANGE = 0.30          # final FOUT must lie within this fraction of F_TARGET
RAIL_MARGIN = 0.1          # VCTRL must end this far from both rails (V)
CURRENT_PERIODS = 25
SETTLED_DRIFT = 2e-5       # largest drift of a near-lock run's window, fraction per us (0.002 %/us)
WAVE_COLUMNS = ["time", "fout", "vctrl", "en", "vdd", "source", "isupply"]


class MeasurementError(Exception):
    """The waveform can't give a trustworthy figure."""


class NotLocked(MeasurementError):
    """The run is readable, but the loop did not lock, so no lock figure may be given."""


def read_table(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into named columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks columns {missing}")

    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path} has an unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    table = {name: data[:, header.index(name)] for name in names}
    time = table[names[0]]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return table


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated."""
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def cycle_frequencies(edges):
    """Frequency of each cycle, stamped at the edge that ends it."""
    periods = np.diff(edges)
    return edges[1:], 1.0 / periods


def mean_frequency(edges, start, stop):
    """Average frequency of the whole cycles between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise NotLocked(
            f"fewer than 3 edges between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def first_rise(time, signal, threshold):
    edges = rising_edges(time, signal, threshold)
    if len(edges) == 0:
        raise MeasurementError("the enable never rises")
    return edges[0]


def check_locked(time, fout_edges, vctrl, vdd, window_start, window_stop):
    """Raise unless FOUT is near 10 MHz, VCTRL off the rails and the band held."""
    final = mean_frequency(fout_edges, window_start, window_stop)
    if abs(final / F_TARGET - 1.0) > FOUT_RANGE:
        raise NotLocked(
            f"final FOUT {final / 1e6:.3f} MHz is more than {FOUT_RANGE:.0%} from 10 MHz")

    end = np.searchsorted(time, window_stop, side="right") - 1
    if vctrl[end] < RAIL_MARGIN or vctrl[end] > vdd[end] - RAIL_MARGIN:
        raise NotLocked(
            f"VCTRL ends at {vctrl[end]:.3f} V, within {RAIL_MARGIN} V of a rail")

    stamps, freqs = cycle_frequencies(fout_edges)
    tail = (stamps > window_start) & (stamps <= window_stop)
    worst = np.max(np.abs(freqs[tail] / final - 1.0))
    if worst > LOCK_BAND:
        raise NotLocked(
            f"FOUT strays {worst:.3%} from its final value over the last window")
    return final


def drift(stamps, freqs, final, window_start, window_stop):
    """Least-squares slope of the cycle frequencies over the window, as a fraction per us."""
    inside = (stamps > window_start) & (stamps <= window_stop)
    if np.count_nonzero(inside) < 3:
        raise NotLocked("fewer than 3 cycles to fit a drift to")
    slope = np.polyfit(stamps[inside] * 1e6, freqs[inside], 1)[0]
    return slope / final


def start_error(edges, final, skip=1, count=2):
    """FOUT's error against final over the first whole cycles of a run, after skip cycles.

    The first cycle after EN is left out because the phase generator starts it from reset.
    """
    if len(edges) < skip + count + 1:
        raise NotLocked(f"fewer than {skip + count + 1} FOUT edges for the start error")
    first = edges[skip:skip + count + 1]
    return (count / (first[-1] - first[0])) / final - 1.0


def check_settled(drifts, limit=SETTLED_DRIFT):
    """The worst of named window drifts (fraction per us), as (name, drift).

    Raises NotLocked unless every drift lies within limit in magnitude, because a mean
    taken while FOUT still moves depends on the run's length and not only on the circuit.
    """
    if not drifts:
        raise MeasurementError("no window drift to check")
    values = {}
    for name, value in drifts.items():
        try:
            values[name] = float(value)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{name}: drift {value!r} is not a number") from error
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name}: drift {value!r} is not finite")

    worst = max(values, key=lambda name: abs(values[name]))
    if abs(values[worst]) > limit:
        raise NotLocked(
            f"{worst}: FOUT drifts {values[worst] * 100:+.5f} %/us over its window, "
            f"beyond {limit * 100:.4f} %/us")
    return worst, values[worst]


def lock_figures(time, fout, vctrl, vdd, t_start):
    """Lock figures of a transient whose loop starts at t_start (EN's rising edge).

    t_lock_us counts from t_start, overshoot_pct from the first cycle that reaches the
    final frequency, fout_peak_pct is the fastest single cycle after t_start over the
    final frequency, and drift_pct_per_us is FOUT's slope over the final window.
    """
    if time[-1] - t_start < MIN_RUN:
        raise NotLocked(
            f"the run lasted {(time[-1] - t_start) * 1e6:.2f} us after EN, "
            f"under {MIN_RUN * 1e6:.1f} us")

    edges = rising_edges(time, fout, 0.5 * vdd[-1])
    edges = edges[edges > t_start]
    stop = time[-1]
    final = check_locked(time, edges, vctrl, vdd, stop - FINAL_WINDOW, stop)

    stamps, freqs = cycle_frequencies(edges)
    error = freqs / final - 1.0
    outside = np.nonzero(np.abs(error) > LOCK_BAND)[0]
    t_lock = t_start if len(outside) == 0 else stamps[outside[-1] + 1]

    # overshoot counts from the first cycle that reaches the final frequency
    start_sign = math.copysign(1.0, error[0])
    reached = np.nonzero(error * start_sign <= 0.0)[0]
    if len(reached) == 0:
        raise NotLocked("FOUT never reaches its final frequency")
    overshoot = np.max(np.abs(error[reached[0]:]))

    return {
        "t_lock_us": (t_lock - t_start) * 1e6,
        "f_err_pct": (final / F_TARGET - 1.0) * 100.0,
        "overshoot_pct": overshoot * 100.0,
        "fout_peak_pct": np.max(error) * 100.0,
        "drift_pct_per_us": drift(stamps, freqs, final, stop - FINAL_WINDOW, stop) * 100.0,
    }


def rise_figures(time, fout, vctrl, vdd, t_start, window=1e-6):
    """vctrl_rise_mv and fout_rise_pct from the first to the last window after t_start.

    VCTRL is compared at t_start and at the end; FOUT's mean frequency over the last
    window is compared with that over the first window after t_start.
    """
    if time[-1] - t_start < 2 * window:
        raise MeasurementError(
            f"the run lasted {(time[-1] - t_start) * 1e6:.2f} us after EN, too short for a rise")
    edges = rising_edges(time, fout, 0.5 * vdd[-1])
    first = mean_frequency(edges, t_start, t_start + window)
    last = mean_frequency(edges, time[-1] - window, time[-1])
    begin = np.searchsorted(time, t_start)
    return {
        "vctrl_rise_mv": (vctrl[-1] - vctrl[begin]) * 1e3,
        "fout_rise_pct": (last / first - 1.0) * 100.0,
    }


def mean_current(time, current, fout, vdd, periods=CURRENT_PERIODS):
    """Mean of current over the last whole FOUT periods of the run."""
    edges = rising_edges(time, fout, 0.5 * vdd[-1])
    if len(edges) < periods + 1:
        raise NotLocked(f"fewer than {periods} FOUT periods")
    start, stop = edges[-periods - 1], edges[-1]
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return np.trapezoid(values, grid) / (stop - start)


def supply_sensitivity(freqs):
    """Largest |df/f| per volt between neighbouring supply levels, in %/V.

    freqs maps each supply level (V) to the locked frequency there; the frequency at the
    middle level is the reference.
    """
    if len(freqs) < 2:
        raise MeasurementError("the supply sensitivity needs locked frequencies at two supplies")
    ordered = sorted(freqs)
    middle = ordered[len(ordered) // 2]
    slopes = [abs(freqs[high] - freqs[low]) / freqs[middle] / (high - low)
              for low, high in zip(ordered, ordered[1:])]
    return max(slopes) * 100.0


def default_wave():
    """The loop waveform that the decks write into the sign-off run folder."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop_wave.txt")


def report(script, measure):
    """Print the 'name = value' lines that measure() returns, and give the exit status.

    A loop that did not lock is a verdict, so the script prints why and exits 0 with no
    figure, and the rows fail for want of one. An input that can't be measured exits 1.
    """
    try:
        lines = measure()
    except NotLocked as error:
        print(f"{script}: no figure, the loop is not locked: {error}")
        return 0
    except MeasurementError as error:
        print(f"{script}: no figure: {error}", file=sys.stderr)
        return 1
    for name, text in lines:
        print(f"{name} = {text}")
    return 0
