#!/usr/bin/env python3
"""Trim search on the transistors: the f0 code at 27 C and 1.2 V, then the error over temperature.

The search runs on frequencies predicted from one locked loop run and the VC node's capacitance at
each code, coarse with fine at zero and then fine. A second locked run at the chosen code gives
search_f0_err_pct, and four more at the corner's supply give temp_err_pct; those four run at once,
each as its own single-threaded ngspice. Every loop run lasts 12 us and starts with VCTRL where
the VCO alone gives the target frequency.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from omega import spice  # noqa: E402
from omega.measure import (F_TARGET, MeasurementError, NotLocked, check_locked,  # noqa: E402
                           read_table, rising_edges)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TEMPS = (-40.0, -10.0, 60.0, 105.0)
RUN_LENGTH = 12e-6
COARSE_BITS = 6
FINE_BITS = 5


def nominal_codes():
    codes = {}
    with open(os.path.join(ROOT, "design", "nominal_codes.spice")) as handle:
        for line in handle:
            parts = line.replace("=", " ").split()
            if len(parts) == 3 and parts[0] == ".param":
                codes[parts[1]] = int(parts[2])
    for name in ("tc_nominal", "coarse_nominal", "fine_nominal"):
        if name not in codes:
            raise spice.SimulationError(f"design/nominal_codes.spice lacks {name}")
    return codes


def corner_header():
    """The corner's model lines, without its temperature and supply, which we set per run."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        lines = [line for line in handle
                 if not line.lower().startswith((".temp", ".param vdd"))]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "".join(lines) + f".include {netlist}\n"


def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ng_nomodcheck\nset num_threads=1\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(osdi, model)}\n")


def conditions(temp, vdd):
    return f".temp {temp}\n.param vdd={vdd}\n"


def code_sources(coarse, fine, tc):
    lines = []
    for bit in range(FINE_BITS):
        lines.append(f"vf{bit} f{bit} 0 {{vdd * {(fine >> bit) & 1}}}")
    for bit in range(COARSE_BITS):
        lines.append(f"vf{bit + FINE_BITS} f{bit + FINE_BITS} 0 {{vdd * {(coarse >> bit) & 1}}}")
    for bit in range(4):
        lines.append(f"vtc{bit} tc{bit} 0 {{vdd * {(tc >> bit) & 1}}}")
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
            "xdac vc 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 cap_dac",
            "xdiv vdd 0 vr tc0 tc1 tc2 tc3 tc_divider",
            "xota vdd 0 inp inn out ibias ota",
            "xint vdd 0 vc vr int int_b en inp inn out vctrl integrator",
            "cw_vc vc 0 10f",
            "rhold vc vmid 1g",
            "vmid vmid 0 {vdd / 2}",
            "iprobe 0 vc dc 0 ac 1",
            code_sources(0, 0, tc),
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


# VCO alone, for the VCTRL that starts each loop run near lock
def vctrl_for(header, folder, name, temp, vdd, target):
    grid = np.linspace(0.1, vdd - 0.1, 9)
    deck = [f"VCO tuning for the loop's start\n{header}{conditions(temp, vdd)}",
            "vsupply vdd 0 {vdd}",
            "ven_drive en_drive 0 pwl(0 0 5n 0 6n {vdd})",
            "xen en en_drive vdd 0 sg13g2_buf_1",
            "vctrl vctrl 0 0.6",
            "xvco vdd 0 vctrl en ck vco",
            "xphase vdd 0 ck en rst_b dchg int int_b fout phase_gen",
            "cfout fout 0 100f",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames"]
    for index, value in enumerate(grid):
        deck += [f"alter vctrl dc = {value:.4f}",
                 "tran 0.1n 700n 0 0.2n",
                 "let ck = v(ck)",
                 f"wrdata {name}_{index}.txt ck",
                 "destroy all"]
    deck.append(".endc\n.end\n")
    spice.run("\n".join(deck), folder, name)

    freqs = []
    for index in range(len(grid)):
        table = read_table(os.path.join(folder, f"{name}_{index}.txt"), ["time", "ck"])
        edges = rising_edges(table["time"], table["ck"], 0.5 * vdd)
        edges = edges[edges > 100e-9]
        if len(edges) < 3:
            raise spice.SimulationError(f"{name}: the VCO does not run at VCTRL = {grid[index]:.3f} V")
        freqs.append((len(edges) - 1) / (edges[-1] - edges[0]))
    freqs = np.array(freqs)
    order = np.argsort(freqs)
    if not freqs.min() <= target <= freqs.max():
        raise spice.SimulationError(
            f"{name}: the VCO spans {freqs.min() / 1e6:.1f} to {freqs.max() / 1e6:.1f} MHz, "
            f"not {target / 1e6:.1f} MHz")
    return float(np.interp(target, freqs[order], grid[order]))


# one locked loop run
def loop_run(header, folder, name, temp, vdd, coarse, fine, tc, vctrl_start):
    """Run the loop from VCTRL = vctrl_start and return its final frequency and VCTRL.

    The operating point is taken with EN low, as in the lock bench, so the DAC's floating
    nodes start from the same state. EN rises 0.1 ns in, before the clamp can pull VCTRL
    away from its initial value.
    """
    deck = f"""Loop run {name}
{header}{conditions(temp, vdd)}
.include {ROOT}/design/omega_timebase.spice
vsupply supply 0 {{vdd}}
rsupply supply vdd 10
cdecouple vdd 0 100p
xdut vdd 0 ibias en tc0 tc1 tc2 tc3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 fout omega_timebase
cfout fout 0 100f
ben en_drive 0 v = v(vdd) * min(max((time - 0.1n) / 0.1n, 0), 1)
ren en_drive en 1k
bbias 0 ibias i = 1u
rbias ibias 0 100meg
{code_sources(coarse, fine, tc)}
.ic v(xdut.vctrl)={vctrl_start:.4f}
.control
set num_threads=1
save v(fout) v(xdut.vctrl) v(vdd)
tran 0.5n {RUN_LENGTH} 0 0.2n
set wr_singlescale
set wr_vecnames
let fout = v(fout)
let vctrl = v(xdut.vctrl)
let vdd = v(vdd)
wrdata {name}.txt fout vctrl vdd
.endc
.end
"""
    spice.run(deck, folder, name)
    table = read_table(os.path.join(folder, f"{name}.txt"), ["time", "fout", "vctrl", "vdd"])
    time, fout, vctrl, supply = table["time"], table["fout"], table["vctrl"], table["vdd"]
    edges = rising_edges(time, fout, 0.5 * vdd)
    # a 12 us run can only show lock over a shorter tail than the lock bench's 5 us
    window = 3e-6
    final = check_locked(time, edges, vctrl, supply, time[-1] - window, time[-1])
    return final, float(vctrl[-1])


def binary_search(predict, bits):
    """Largest code whose predicted frequency is still at or above the target, MSB first."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if predict(trial) >= F_TARGET:
            code = trial
    return code


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd_corner = float(os.environ["SIGNOFF_VDD"])
    codes = nominal_codes()
    tc = codes["tc_nominal"]
    header = corner_header()
    spiceinit(folder)

    # first locked run: nominal coarse code, fine at zero
    coarse_start = codes["coarse_nominal"]
    start = vctrl_for(header, folder, "vco_27", TRIM_TEMP, TRIM_VDD, 4 * F_TARGET)
    f_first, vctrl_first = loop_run(header, folder, "loop_search", TRIM_TEMP, TRIM_VDD,
                                    coarse_start, 0, tc, start)

    # search on predicted frequencies, coarse with fine at zero, then fine
    coarse_caps = capacitances(header, folder, "capacitance_coarse", TRIM_TEMP, TRIM_VDD, tc,
                               [(code, 0) for code in range(2 ** COARSE_BITS)])
    c_first = coarse_caps[coarse_start]
    coarse = binary_search(lambda code: f_first * c_first / coarse_caps[code], COARSE_BITS)
    fine_caps = capacitances(header, folder, "capacitance_fine", TRIM_TEMP, TRIM_VDD, tc,
                             [(coarse, code) for code in range(2 ** FINE_BITS)])

    def predict(fine):
        return f_first * c_first / fine_caps[fine]

    fine = binary_search(predict, FINE_BITS)
    if fine + 1 < 2 ** FINE_BITS and abs(predict(fine + 1) - F_TARGET) < abs(predict(fine) - F_TARGET):
        fine += 1
    print(f"trim_coarse_code = {coarse}")
    print(f"trim_fine_code = {fine}")
    print(f"predicted_f0_err_pct = {(predict(fine) / F_TARGET - 1) * 100:.5f}")

    # locked run at the chosen code, 27 C and 1.2 V; VCTRL moves only millivolts from the first run
    f0, _ = loop_run(header, folder, "loop_f0", TRIM_TEMP, TRIM_VDD, coarse, fine, tc, vctrl_first)
    print(f"search_f0_err_pct = {(f0 / F_TARGET - 1) * 100:.5f}")

    # temperature at the corner's supply with the code fixed, the four runs side by side
    def at_temperature(temp):
        label = f"{'m' if temp < 0 else ''}{abs(int(temp))}"
        start = vctrl_for(header, folder, f"vco_{label}", temp, vdd_corner, 4 * F_TARGET)
        f_temp, _ = loop_run(header, folder, f"loop_{label}", temp, vdd_corner, coarse, fine,
                             tc, start)
        return label, f_temp

    with ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
        results = list(pool.map(at_temperature, TEMPS))
    for label, f_temp in results:
        print(f"f_{label}c_mhz = {f_temp / 1e6:.6f}")
        print(f"temp_err_pct = {(f_temp / F_TARGET - 1) * 100:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NotLocked as error:
        # a verdict: the temperature figures are printed all together or not at all
        print(f"trim: no further figure, the loop is not locked: {error}")
        sys.exit(0)
    except (spice.SimulationError, MeasurementError, KeyError, OSError) as error:
        print(f"trim: no figure: {error}", file=sys.stderr)
        sys.exit(1)
