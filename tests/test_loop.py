"""Known-answer tests of the starts near lock, the run lengths and the continuation rule."""

import numpy as np
import pytest

from omega import loop
from omega.loop import tuning_point
from omega.measure import NotLocked
from omega.spice import SimulationError

GRID = np.linspace(0.1, 1.1, 6)


def test_linear_curve():
    freqs = 20e6 + 50e6 * (GRID - 0.1)
    assert tuning_point(GRID, freqs, 40e6) == pytest.approx(0.5, abs=1e-9)


def test_flat_floor_below_the_knee():
    # floor of 20 MHz up to 0.3 V, then 100 MHz/V
    freqs = 20e6 + 100e6 * np.maximum(GRID - 0.3, 0.0)
    freqs[1] -= 0.1e6
    assert tuning_point(GRID, freqs, 40e6) == pytest.approx(0.5, abs=1e-9)


def test_falling_curve_fails():
    freqs = 70e6 - 50e6 * (GRID - 0.1)
    with pytest.raises(SimulationError, match="does not rise"):
        tuning_point(GRID, freqs, 40e6)


@pytest.mark.parametrize("target", [10e6, 90e6])
def test_target_out_of_reach_fails(target):
    freqs = 20e6 + 50e6 * (GRID - 0.1)
    with pytest.raises(SimulationError, match="spans"):
        tuning_point(GRID, freqs, target)


# two-point start

def test_local_point_between_the_points():
    assert loop.local_point([0.5, 0.6], [38e6, 42e6], 41e6) == pytest.approx(0.575, abs=1e-9)


def test_local_point_extrapolates_one_spacing():
    assert loop.local_point([0.5, 0.6], [38e6, 42e6], 36e6) == pytest.approx(0.45, abs=1e-9)
    assert loop.local_point([0.5, 0.6], [38e6, 42e6], 45e6) == pytest.approx(0.675, abs=1e-9)


@pytest.mark.parametrize("target", [33.9e6, 46.1e6])
def test_local_point_beyond_one_spacing_falls_back(target):
    assert loop.local_point([0.5, 0.6], [38e6, 42e6], target) is None


def test_local_point_on_a_flat_or_falling_pair_falls_back():
    assert loop.local_point([0.3, 0.4], [21e6, 21e6], 21e6) is None
    assert loop.local_point([0.3, 0.4], [42e6, 38e6], 40e6) is None


def test_local_point_needs_ordered_points():
    with pytest.raises(SimulationError, match="not in order"):
        loop.local_point([0.6, 0.5], [38e6, 42e6], 40e6)


def test_curve_point_clamps_to_the_curve():
    freqs = 20e6 + 50e6 * (GRID - 0.1)
    assert loop.curve_point(GRID, freqs, 45e6) == pytest.approx(0.6, abs=1e-9)
    assert loop.curve_point(GRID, freqs, 5e6) == pytest.approx(0.1, abs=1e-9)
    assert loop.curve_point(GRID, freqs, 90e6) == pytest.approx(1.1, abs=1e-9)


# run length from the loop gain and the start error

@pytest.mark.parametrize("gain, error, frames", [
    (0.25, 0.0085, 24),      # 23.45 frames
    (0.25, 0.001, 17),       # 16.01
    (0.2, 0.0085, 31),       # 30.23
    (0.1, 0.0085, 65),       # 64.02
    (0.2, 1e-5, 0),
    (0.2, 5e-6, 0),
])
def test_run_length(gain, error, frames):
    length = loop.run_length(gain, error, 1.5e-6)
    assert length == pytest.approx((frames + loop.START_FRAMES) * 100e-9 + 1.5e-6, abs=1e-12)


def test_run_length_leaves_the_settled_error():
    for gain, error in [(0.07, 0.0085), (0.2, 0.003), (0.35, 0.001)]:
        frames = round((loop.run_length(gain, error, 1e-6) - 1e-6) / loop.FRAME)
        settle = frames - loop.START_FRAMES
        left = (1 - gain) ** settle * error
        assert left <= loop.SETTLED_ERROR < left / (1 - gain)


@pytest.mark.parametrize("gain, error, window", [(0.0, 0.01, 1e-6), (1.0, 0.01, 1e-6),
                                                 (-0.2, 0.01, 1e-6), (0.2, 0.0, 1e-6),
                                                 (0.2, 0.01, 0.0), (float("nan"), 0.01, 1e-6)])
def test_run_length_refuses_bad_input(gain, error, window):
    with pytest.raises(ValueError):
        loop.run_length(gain, error, window)


def test_loop_gain_falls_as_the_code_runs_faster():
    gain = loop.LOOP_GAIN["ss"]
    assert loop.loop_gain("ss") == gain
    assert loop.loop_gain("ss", 1.25) == pytest.approx(gain / 1.5625, rel=1e-9)
    assert loop.loop_gain("ss", 0.8) == pytest.approx(gain * 1.5625, rel=1e-9)


def test_loop_gain_of_an_unknown_lot_is_the_smallest():
    assert loop.loop_gain("sf") == min(loop.LOOP_GAIN.values())


@pytest.mark.parametrize("text, scale", [(None, 1.0), ("", 1.0), ("2", 2.0), (" 1.5 ", 1.5)])
def test_run_scale(monkeypatch, text, scale):
    monkeypatch.delenv(loop.SCALE_VARIABLE, raising=False)
    if text is not None:
        monkeypatch.setenv(loop.SCALE_VARIABLE, text)
    assert loop.run_scale() == scale


@pytest.mark.parametrize("text", ["two", "0.5", "-2", "nan", "100"])
def test_run_scale_refuses_bad_values(monkeypatch, text):
    monkeypatch.setenv(loop.SCALE_VARIABLE, text)
    with pytest.raises(SimulationError, match=loop.SCALE_VARIABLE):
        loop.run_scale()


# one continuation, never two

def fake_runs(monkeypatch, drifts):
    """Replace the transient with runs whose windows drift as listed; returns the calls."""
    calls = []

    def window_run(header, folder, name, temp, vdd, codes, vctrl_start, length, window):
        drift = drifts[len(calls)]
        calls.append((name, vctrl_start, length))
        return loop.Settled(10e6, drift, vctrl_start + 0.01, -0.0025, 0.001, length, None)

    monkeypatch.setattr(loop, "window_run", window_run)
    monkeypatch.delenv(loop.SCALE_VARIABLE, raising=False)
    return calls


def locked(stretch=False):
    return loop.locked_run("", "", "loop_a", 27, 1.2, (22, 16, 8), 0.5, 0.2, 0.0085, 1.5e-6,
                           stretch)


def test_settled_run_needs_no_continuation(monkeypatch):
    calls = fake_runs(monkeypatch, [-1.5e-5])
    assert locked().drift == -1.5e-5
    assert calls == [("loop_a", 0.5, loop.run_length(0.2, 0.0085, 1.5e-6))]


def test_drifting_run_continues_once_from_its_final_vctrl(monkeypatch):
    # the first run ends at 0.51 V after a kick of -2.5 mV at EN
    calls = fake_runs(monkeypatch, [3e-5, 1e-5])
    result = locked()
    assert result.drift == 1e-5
    assert [call[0] for call in calls] == ["loop_a", "loop_a_continued"]
    assert calls[1][1] == pytest.approx(0.5125, abs=1e-9)
    assert calls[1][2] == pytest.approx(
        loop.run_length(0.2, loop.RESUME_START, loop.CONTINUED_WINDOW))


def test_large_drift_sets_the_continuation_length(monkeypatch):
    # 1 %/us at g = 0.2 leaves 0.5%, more than RESUME_START
    calls = fake_runs(monkeypatch, [-1e-2, 1e-5])
    locked()
    assert calls[1][2] == pytest.approx(loop.run_length(0.2, 5e-3, loop.CONTINUED_WINDOW))


def test_second_drifting_run_is_refused(monkeypatch):
    calls = fake_runs(monkeypatch, [3e-5, -2.5e-5, 0.0])
    with pytest.raises(NotLocked, match=r"loop_a_continued: FOUT drifts -0\.00250"):
        locked()
    assert len(calls) == 2


def test_stretch_scales_the_length_only_when_asked(monkeypatch):
    calls = fake_runs(monkeypatch, [0.0, 0.0])
    monkeypatch.setenv(loop.SCALE_VARIABLE, "2")
    locked(stretch=False)
    locked(stretch=True)
    assert calls[1][2] == pytest.approx(2 * calls[0][2])


# runs side by side report every refusal together

def test_settled_results_pass_settled_runs():
    results = {"m40c": loop.Settled(10e6, 0.0, 0.5, 0.0, 0.0, 3e-6, None)}
    assert loop.settled_results(results) is results


def test_settled_results_raise_every_refusal():
    results = {"m40c": NotLocked("loop_m40c: drifts"),
               "60c": loop.Settled(10e6, 0.0, 0.5, 0.0, 0.0, 3e-6, None),
               "105c": NotLocked("loop_105c: drifts")}
    with pytest.raises(NotLocked, match=r"loop_m40c: drifts; loop_105c: drifts"):
        loop.settled_results(results)


def test_loop_gain_falls_with_temperature():
    gain = loop.LOOP_GAIN["tt"]
    assert loop.loop_gain("tt", temp=27.0) == gain
    assert loop.loop_gain("tt", temp=105.0) == pytest.approx(gain * (1 - 0.003 * 78), rel=1e-9)
    assert loop.loop_gain("tt", temp=-40.0) > gain
