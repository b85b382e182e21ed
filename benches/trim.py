#!/usr/bin/env python3
"""Trim search on the transistors: the f0 code at 27 C and 1.2 V, then the error over temperature.

The search predicts the frequency at each code from a reference frequency and the VC node's
capacitance at each code, coarse with fine at zero and then fine. The first reference is the
RC network's own lock period at the nominal coarse code, and one locked run at the code it
picks measures the loop's frequency there. That run is the reference for a second search,
whose code is the trimmed one. Four runs at the corner's supply with that code give
temp_err_pct, side by side, each as its own single-threaded ngspice. The TC code is the one
fixed for the corner's process lot.

The RC network's prediction leaves out the OTA's systematic charge and the edge skew, which
put the first code 0.5 to 0.7% low, and the capacitance ratio then carries the measured
frequency to the trimmed code. search_f0_err_pct is printed only where the trimmed code is
the measured one, and the trimmed code's predicted error otherwise. The model's code and its
own 27 C run will stand in for both.

Every loop run starts near lock and lasts as long as its start error needs at the corner's
loop gain (omega/loop.py), and gives no figure unless its window has settled. The 27 C run
starts from the VCO's tuning point at its predicted frequency. A temperature run starts from
two VCO points around the expected VCTRL at that temperature plus the loop's offset at 27 C,
which is taken against two such points at 27 C, so the curve's interpolation error does not
enter twice.
"""


import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega import loop, spice  # noqa: E402
from omega.measure import F_TARGET, NotLocked  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TEMPS = (-40.0, -10.0, 60.0, 105.0)
LOCK_WINDOW = 1.2e-6
COARSE_BITS = loop.COARSE_BITS
FINE_BITS = loop.FINE_BITS
conditions = loop.conditions


def direct_code_sources(tc):
    """Stiff code sources that the capacitance deck can alter between points."""
    lines = [f"vf{bit} f{bit} 0 0" for bit in range(FINE_BITS + COARSE_BITS)]
    lines += [f"vtc{bit} tc{bit} 0 {{vdd * {(tc >> bit) & 1}}}" for bit in range(loop.TC_BITS)]
    return "\n".join(lines) + "\n"


# VC node capacitance at each code, small-signal at 10 MHz, where the off switches no longer conduct
def capacitances(header, folder, name, temp, vdd, tc, points):
    """points: (coarse, fine) pairs; returns the VC node capacitance of each."""
    deck = [f"VC node capacitance against code\n{header}{conditions(temp, vdd)}",
            "vsupply vdd 0 {vdd}",
            "vrst rst_b 0 {vdd}",
            "vdchg dchg 0 0",
            "vint int 0 0",
            "vint_b int_b 0 {vdd}",
            "ven en 0 {vdd}",
            "ibias 0 ibias 1u",
            "xrc vdd 0 vc rst_b dchg rc_network",
            "xdac vc 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 rst_b cap_dac",
            "xdiv vdd 0 vr tc0 tc1 tc2 tc3 tc_divider",
            "xota vdd 0 inp inn out ibias ota",
            "xint vdd 0 vc vr int int_b en inp inn out vctrl integrator",
            "cw_vc vc 0 10f",
            "rhold vc vmid 1g",
            "vmid vmid 0 {vdd / 2}",
            "iprobe 0 vc dc 0 ac 1",
            direct_code_sources(tc),
            ".control",
            "set num_threads=1"]
    for index, (coarse, fine) in enumerate(points):
        for bit in range(FINE_BITS):
            deck.append(f"alter vf{bit} dc = {((fine >> bit) & 1) * vdd}")
        for bit in range(COARSE_BITS):
            deck.append(f"alter vf{bit + FINE_BITS} dc = {((coarse >> bit) & 1) * vdd}")
        deck += ["ac lin 1 10meg 10meg",
                 "let cap = imag(1 / v(vc)) / (2 * pi * 1e7)",
                 f'echo "cap{index} = $&cap"',
                 "destroy all"]
    deck.append(".endc\n.end\n")
    found, _ = spice.run("\n".join(deck), folder, name)
    values = np.array(spice.need(found, [f"cap{index}" for index in range(len(points))], name))
    if np.any(values <= 0):
        raise spice.SimulationError(f"{name}: a VC node capacitance is not positive")
    return values


def binary_search(predict, bits):
    """Largest code whose predicted frequency is still at or above the target, MSB first."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if predict(trial) >= F_TARGET:
            code = trial
    return code


def coarse_capacitances(header, folder, tc):
    return capacitances(header, folder, "capacitance_coarse", TRIM_TEMP, TRIM_VDD, tc,
                        [(code, 0) for code in range(2 ** COARSE_BITS)])


def search(reference, reference_caps, coarse_caps, header, folder, label, tc):
    """Coarse code with fine at zero, then the fine code nearest F_TARGET.

    reference is a frequency at the code whose VC capacitance is reference_caps; frequencies
    elsewhere are predicted as reference * C_reference / C.
    """
    coarse = binary_search(lambda code: reference * reference_caps / coarse_caps[code], COARSE_BITS)
    fine_caps = capacitances(header, folder, f"capacitance_fine_{label}", TRIM_TEMP, TRIM_VDD, tc,
                             [(coarse, code) for code in range(2 ** FINE_BITS)])

    def predict(fine):
        return reference * reference_caps / fine_caps[fine]

    fine = binary_search(predict, FINE_BITS)
    if fine + 1 < 2 ** FINE_BITS and abs(predict(fine + 1) - F_TARGET) < abs(predict(fine) - F_TARGET):
        fine += 1
    return coarse, fine, predict(fine), fine_caps[fine]


def label_for(temp):
    return f"{'m' if temp < 0 else ''}{abs(int(temp))}c"


def main():
    folder, _, vdd_corner, process = loop.corner()
    header = loop.corner_header()
    codes = loop.design_codes()
    tc = loop.lot_tc_code(codes, process)
    print(f"trim_tc_code = {tc}")

    # g scales from the nominal code's lock point to each run's as T_VCO squared
    period_nominal = loop.lock_period(header, folder, "period_nominal", TRIM_TEMP, TRIM_VDD,
                                      codes["coarse_nominal"], codes["fine_nominal"], tc)

    def gain(frequency, temp=TRIM_TEMP):
        return loop.loop_gain(process, 4 * frequency * period_nominal, temp)

    def run(name, temp, vdd, code, start, frequency, error, stretch=False):
        result = loop.locked_run(header, folder, name, temp, vdd, code, start,
                                 gain(frequency, temp), error, LOCK_WINDOW, stretch)
        print(f"drift_{name[len('loop_'):]}_pct_per_us = {result.drift * 100:.5f}")
        return result

    # RC network's lock period at the nominal coarse code, fine at zero, as the first reference
    first = (codes["coarse_nominal"], 0, tc)
    period = loop.lock_period(header, folder, "period_first", TRIM_TEMP, TRIM_VDD, *first)
    grid, freqs = loop.vco_curve(header, folder, "vco_first", TRIM_TEMP, TRIM_VDD)

    c_first = capacitances(header, folder, "capacitance_first", TRIM_TEMP, TRIM_VDD, tc,
                           [first[:2]])[0]
    coarse_caps = coarse_capacitances(header, folder, tc)
    coarse, fine, predicted, c_code = search(0.25 / period, c_first, coarse_caps, header, folder,
                                             "first", tc)
    print(f"predicted_f0_err_pct = {(predicted / F_TARGET - 1) * 100:.5f}")

    # locked run at that code
    result = run("loop_code", TRIM_TEMP, TRIM_VDD, (coarse, fine, tc),
                 loop.tuning_point(grid, freqs, 4 * predicted, "vco_first"), predicted,
                 loop.CURVE_START, stretch=True)
    f_code, vctrl_code = result.frequency, result.vctrl
    print(f"first_code_f0_err_pct = {(f_code / F_TARGET - 1) * 100:.5f}")

    # corrected code from that run and the capacitance ratio, as the temperature runs' code
    coarse_run, fine_run = coarse, fine
    coarse, fine, f_trimmed, _ = search(f_code, c_code, coarse_caps, header, folder, "corrected",
                                        tc)
    print(f"trim_coarse_code = {coarse}")
    print(f"trim_fine_code = {fine}")
    if (coarse, fine) == (coarse_run, fine_run):
        print(f"search_f0_err_pct = {(f_code / F_TARGET - 1) * 100:.5f}")
    else:
        print(f"corrected_predicted_f0_err_pct = {(f_trimmed / F_TARGET - 1) * 100:.5f}")

    # loop offset at 27 C against two VCO points, as the temperature runs will take it
    trimmed = (coarse, fine, tc)
    vco_27, _ = loop.local_vctrl(header, folder, "code", TRIM_TEMP, TRIM_VDD, 4 * f_code,
                                 loop.curve_point(grid, freqs, 4 * f_code))
    offset = vctrl_code - vco_27
    period_27 = loop.lock_period(header, folder, "period_trimmed", TRIM_TEMP, TRIM_VDD, *trimmed)

    # temperature at the corner's supply with the code fixed, the four runs side by side;
    # each aims at the trimmed code's frequency moved by the RC network's own drift
    def at_temperature(temp):
        label = label_for(temp)
        period_temp = loop.lock_period(header, folder, f"period_{label}", temp, vdd_corner,
                                       *trimmed)
        target = 4 * f_trimmed * period_27 / period_temp
        return label, loop.aimed_run(header, folder, label, temp, vdd_corner, trimmed, target,
                                     (grid, freqs), offset, gain(target / 4, temp), LOCK_WINDOW,
                                     stretch=temp == TEMPS[0])

    with ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
        results = dict(pool.map(at_temperature, TEMPS))
    for label, result in results.items():
        if not isinstance(result, NotLocked):
            print(f"drift_{label}_pct_per_us = {result.drift * 100:.5f}")
    for label, result in loop.settled_results(results).items():
        print(f"f_{label}_mhz = {result.frequency / 1e6:.6f}")
        print(f"temp_err_pct = {(result.frequency / F_TARGET - 1) * 100:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(loop.run_command("trim", main))
