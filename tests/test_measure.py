"""Known-answer tests of the lock, supply and current measurements."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from omega import measure
from omega.measure import MeasurementError, NotLocked

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STEP = 1e-9
VDD = 1.2


def waveform(freq, duration=32e-6, vctrl_end=0.6, en_at=1e-6, vdd=VDD):
    """FOUT as a sine around VDD/2 whose frequency follows freq(t) from the enable on."""
    time = np.arange(0.0, duration, STEP)
    f = np.where(time >= en_at, freq(np.maximum(time - en_at, 0.0)), 0.0)
    phase = np.cumsum(f) * STEP
    fout = 0.5 * vdd * (1.0 + np.sin(2.0 * math.pi * phase))
    en = np.where(time >= en_at, vdd, 0.0)
    vctrl = np.full_like(time, vctrl_end)
    supply = np.full_like(time, vdd)
    return time, fout, vctrl, en, supply


def settling(final, start_error, tau):
    return lambda t: final * (1.0 - start_error * np.exp(-t / tau))


def lock(freq, **kwargs):
    time, fout, vctrl, en, vdd = waveform(freq, **kwargs)
    start = measure.first_rise(time, en, 0.5 * VDD)
    return measure.lock_figures(time, fout, vctrl, vdd, start)


# lock time and sign

def test_lock_time_of_exponential_settling():
    tau = 3e-6
    figures = lock(settling(10e6, 0.2, tau))
    expected = tau * math.log(0.2 / measure.LOCK_BAND) * 1e6
    assert figures["t_lock_us"] == pytest.approx(expected, abs=0.15)
    assert figures["f_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["overshoot_pct"] < 0.05


def test_lock_time_counts_from_the_enable_edge():
    tau = 2e-6
    early = lock(settling(10e6, 0.2, tau), en_at=1e-6)
    late = lock(settling(10e6, 0.2, tau), en_at=3e-6, duration=34e-6)
    assert late["t_lock_us"] == pytest.approx(early["t_lock_us"], abs=0.15)
    assert early["t_lock_us"] == pytest.approx(tau * math.log(40) * 1e6, abs=0.15)


def test_frequency_error_sign():
    assert lock(settling(10.1e6, 0.1, 1e-6))["f_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert lock(settling(9.9e6, 0.1, 1e-6))["f_err_pct"] == pytest.approx(-1.0, abs=0.01)


def test_approach_from_above_locks_as_from_below():
    tau = 2e-6
    below = lock(settling(10e6, 0.1, tau))
    above = lock(settling(10e6, -0.1, tau))
    assert above["t_lock_us"] == pytest.approx(below["t_lock_us"], abs=0.15)


def test_overshoot_after_first_reaching_final():
    # first order approach, then a 0.4 % bump that decays well before the end
    def freq(t):
        base = 10e6 * (1.0 - 0.2 * np.exp(-t / 1e-6))
        bump = 0.004 * 10e6 * np.exp(-((t - 10e-6) / 1e-6) ** 2)
        return base + bump
    figures = lock(freq)
    assert figures["overshoot_pct"] == pytest.approx(0.4, abs=0.03)


# start-up peak and drift

def test_rise_from_below_has_no_peak():
    figures = lock(settling(10e6, 0.5, 1e-6))
    assert figures["fout_peak_pct"] == pytest.approx(0.0, abs=0.01)


def test_start_above_final_shows_as_peak():
    # starts at twice the final frequency for 2 us, as a VCO at its fastest point would
    figures = lock(lambda t: np.where(t < 2e-6, 20e6, 10e6))
    assert figures["fout_peak_pct"] == pytest.approx(100.0, rel=0.02)


@pytest.mark.parametrize("slope", [2e-5, -2e-5])
def test_drift_sign_and_size(slope):
    # 0.002 %/us over the whole run, well inside the lock band
    figures = lock(lambda t: 10e6 * (1.0 + slope * t / 1e-6))
    assert figures["drift_pct_per_us"] == pytest.approx(slope * 100, rel=0.05)


def test_settled_run_has_no_drift():
    figures = lock(settling(10e6, 0.2, 1e-6))
    assert abs(figures["drift_pct_per_us"]) < 1e-5


# loop sign

def test_rise_figures_of_a_rising_loop():
    time, fout, vctrl, en, vdd = waveform(lambda t: 5e6 + 1e6 * t / 1e-6, duration=3e-6,
                                          en_at=0.1e-6, vctrl_end=0.0)
    vctrl = np.clip((time - 0.1e-6) / 2.9e-6, 0.0, 1.0) * 0.4
    figures = measure.rise_figures(time, fout, vctrl, vdd, 0.1e-6)
    assert figures["vctrl_rise_mv"] == pytest.approx(400.0, rel=0.01)
    # 5.5 MHz over the first us and 7.4 MHz over the last
    assert figures["fout_rise_pct"] == pytest.approx((7.4 / 5.5 - 1) * 100, rel=0.05)


def test_rise_figures_of_a_falling_loop_are_negative():
    time, fout, vctrl, en, vdd = waveform(lambda t: 8e6 - 1e6 * t / 1e-6, duration=3e-6,
                                          en_at=0.1e-6)
    vctrl = 0.6 - np.clip((time - 0.1e-6) / 2.9e-6, 0.0, 1.0) * 0.2
    figures = measure.rise_figures(time, fout, vctrl, vdd, 0.1e-6)
    assert figures["vctrl_rise_mv"] == pytest.approx(-200.0, rel=0.01)
    assert figures["fout_rise_pct"] < -20


def test_rise_figures_need_two_windows():
    time, fout, vctrl, en, vdd = waveform(lambda t: np.full_like(t, 5e6), duration=1.5e-6,
                                          en_at=0.1e-6)
    with pytest.raises(MeasurementError, match="too short"):
        measure.rise_figures(time, fout, vctrl, vdd, 0.1e-6)


# runs that must give no figure

def test_stuck_at_25_mhz_fails():
    with pytest.raises(NotLocked, match="from 10 MHz"):
        lock(lambda t: np.full_like(t, 25e6))


def test_still_ramping_at_the_end_fails():
    with pytest.raises(NotLocked, match="strays"):
        lock(lambda t: 8e6 + 0.1e6 * t / 1e-6)


def test_short_run_fails():
    with pytest.raises(NotLocked, match="under 11.5 us"):
        lock(settling(10e6, 0.2, 1e-6), duration=12e-6)


def test_run_length_counts_from_the_enable_edge():
    # 20 us in all but only 11 us after EN
    with pytest.raises(NotLocked, match="after EN"):
        lock(settling(10e6, 0.2, 1e-6), duration=20e-6, en_at=9e-6)
    assert lock(settling(10e6, 0.2, 1e-6), duration=20e-6, en_at=3e-6)["t_lock_us"] > 0


@pytest.mark.parametrize("vctrl_end", [0.02, VDD - 0.05])
def test_vctrl_at_a_rail_fails(vctrl_end):
    with pytest.raises(NotLocked, match="rail"):
        lock(settling(10e6, 0.2, 1e-6), vctrl_end=vctrl_end)


@pytest.mark.parametrize("name", ["garbled_wave.txt", "missing_column_wave.txt",
                                  "empty_wave.txt", "no_such_file.txt"])
def test_bad_wave_file_fails(name):
    with pytest.raises(MeasurementError) as caught:
        measure.read_table(os.path.join(CASES, name),
                           ["time", "fout", "vctrl", "en", "vdd", "source", "isupply"])
    assert not isinstance(caught.value, NotLocked)


# supply sensitivity

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_supply_sensitivity_takes_the_larger_slope(order):
    levels = [1.08, 1.2, 1.32]
    freqs = [10e6 * 1.001, 10e6, 10e6 * 0.997]
    sensitivity = measure.supply_sensitivity({levels[i]: freqs[i] for i in order})
    assert sensitivity == pytest.approx(0.3 / 0.12, rel=1e-6)


def test_supply_sensitivity_low_side_larger():
    sensitivity = measure.supply_sensitivity({1.2: 10e6, 1.08: 10e6 * 0.996, 1.32: 10e6 * 1.001})
    assert sensitivity == pytest.approx(0.4 / 0.12, rel=1e-6)


def test_supply_sensitivity_needs_two_supplies():
    with pytest.raises(MeasurementError, match="two supplies"):
        measure.supply_sensitivity({1.2: 10e6})


# supply current

def test_mean_current_of_pulsed_supply():
    time, fout, vctrl, en, vdd = waveform(lambda t: np.full_like(t, 10e6))
    # 30 uA steady plus a 0.1 pC spike every 100 ns gives 31 uA
    current = np.full_like(time, 30e-6)
    current[(np.round(time / STEP).astype(int) % 100) == 50] += 0.1e-12 / STEP
    assert measure.mean_current(time, current, fout, vdd) == pytest.approx(31e-6, rel=0.01)


# the post script end to end

def write_wave(path, columns):
    names = ["time", "fout", "vctrl", "en", "vdd", "source", "isupply"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_lock_post_prints_figures_only_when_locked(tmp_path):
    time, fout, vctrl, en, vdd = waveform(settling(10e6, 0.2, 2e-6))
    good = tmp_path / "good.txt"
    write_wave(good, (time[::2], fout[::2], vctrl[::2], en[::2], vdd[::2], vdd[::2],
                      np.full_like(time[::2], 3e-5)))
    script = os.path.join(ROOT, "benches", "lock_post.py")
    run = subprocess.run([sys.executable, script, "--wave", str(good)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "t_lock_us = " in run.stdout and "overshoot_pct = " in run.stdout

    time, fout, vctrl, en, vdd = waveform(lambda t: np.full_like(t, 25e6))
    stuck = tmp_path / "stuck.txt"
    write_wave(stuck, (time[::2], fout[::2], vctrl[::2], en[::2], vdd[::2], vdd[::2],
                       np.full_like(time[::2], 3e-5)))
    run = subprocess.run([sys.executable, script, "--wave", str(stuck)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "not locked" in run.stdout and "=" not in run.stdout

    run = subprocess.run([sys.executable, script, "--wave", os.path.join(CASES, "garbled_wave.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


# settled gate of near-lock runs

def tail_drift(start_error, tau, length, window=1.5e-6):
    """Window drift of a first-order approach to 10 MHz, as a near-lock run would show it."""
    time, fout, _, _, _ = waveform(settling(10e6, start_error, tau), duration=length, en_at=0.0)
    edges = measure.rising_edges(time, fout, 0.5 * VDD)
    stop = time[-1]
    final = measure.mean_frequency(edges, stop - window, stop)
    stamps, freqs = measure.cycle_frequencies(edges)
    return measure.drift(stamps, freqs, final, stop - window, stop)


def expected_tail_drift(start_error, tau, length, window=1.5e-6):
    """Mean slope of the error over the window, fraction per us."""
    rise = math.exp(-(length - window) / tau) - math.exp(-length / tau)
    return start_error * rise / (window * 1e6)


# with tau = 1 us and a 1% start, the window's drift is 0.003 %/us at 6.7 us and
# 0.0013 %/us at 7.5 us, 1.5 and 0.64 times the gate
@pytest.mark.parametrize("start_error", [0.01, -0.01])
def test_tail_still_moving_is_refused(start_error):
    slope = tail_drift(start_error, 1e-6, 6.7e-6)
    expected = expected_tail_drift(start_error, 1e-6, 6.7e-6)
    assert abs(expected) == pytest.approx(3.0e-5, rel=0.05)
    assert slope == pytest.approx(expected, rel=0.1)
    sign = "+" if start_error > 0 else "-"
    with pytest.raises(NotLocked, match=rf"tail: FOUT drifts \{sign}0\.00[23]"):
        measure.check_settled({"tail": slope})


@pytest.mark.parametrize("start_error", [0.01, -0.01])
def test_settled_tail_is_accepted(start_error):
    slope = tail_drift(start_error, 1e-6, 7.5e-6)
    expected = expected_tail_drift(start_error, 1e-6, 7.5e-6)
    assert abs(expected) == pytest.approx(1.28e-5, rel=0.05)
    assert slope == pytest.approx(expected, rel=0.1)
    assert measure.check_settled({"tail": slope}) == ("tail", slope)


def test_gate_is_at_0_002_pct_per_us():
    assert measure.check_settled({"run": 1.9e-5})[1] == 1.9e-5
    assert measure.check_settled({"run": -1.9e-5})[1] == -1.9e-5
    for value in (2.1e-5, -2.1e-5):
        with pytest.raises(NotLocked):
            measure.check_settled({"run": value})


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_gate_picks_the_larger_drift(order):
    drifts = {"low": 0.5e-5, "high": -1.5e-5}
    assert measure.check_settled({name: drifts[name] for name in order}) == ("high", -1.5e-5)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_gate_refuses_on_the_larger_drift(order):
    drifts = {"low": 0.5e-5, "high": -3e-5}
    with pytest.raises(NotLocked, match=r"high: FOUT drifts -0\.00300 %/us"):
        measure.check_settled({name: drifts[name] for name in order})


@pytest.mark.parametrize("drifts", [{}, {"run": float("nan")}, {"run": None}, {"run": "fast"},
                                    {"settled": 1e-6, "run": float("inf")}])
def test_gate_fails_on_missing_or_garbled_drift(drifts):
    with pytest.raises(MeasurementError) as caught:
        measure.check_settled(drifts)
    assert not isinstance(caught.value, NotLocked)


def test_gate_window_with_no_fout_gives_no_drift():
    # FOUT stops 2 us before the end, so the window holds no cycle
    time, fout, _, _, _ = waveform(lambda t: np.full_like(t, 10e6), duration=8e-6, en_at=0.0)
    fout[time > 6e-6] = 0.0
    edges = measure.rising_edges(time, fout, 0.5 * VDD)
    stamps, freqs = measure.cycle_frequencies(edges)
    with pytest.raises(NotLocked, match="fewer than 3"):
        measure.drift(stamps, freqs, 10e6, 6.5e-6, 8e-6)


def test_truncated_loop_wave_fails():
    with pytest.raises(MeasurementError) as caught:
        measure.read_table(os.path.join(CASES, "truncated_loop_wave.txt"),
                           ["time", "fout", "vctrl", "vdd", "source", "isupply"])
    assert not isinstance(caught.value, NotLocked)


# start error of a near-lock run

@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_start_error_sign_and_size(offset):
    # 0.4% off for the first 0.5 us, then at 10 MHz
    time, fout, _, _, _ = waveform(lambda t: np.where(t < 0.5e-6, 10e6 * (1 + offset), 10e6),
                                   duration=3e-6, en_at=0.0)
    edges = measure.rising_edges(time, fout, 0.5 * VDD)
    assert measure.start_error(edges, 10e6) == pytest.approx(offset, rel=0.05)


def test_start_error_needs_edges():
    with pytest.raises(NotLocked, match="start error"):
        measure.start_error(np.array([1e-7, 2e-7, 3e-7]), 10e6)
