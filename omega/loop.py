"""Loop runs for the command benches: decks at a corner, a start near lock, and the run itself.

A near-lock run lasts the frames that bring its start error below SETTLED_ERROR at the loop
gain per frame of LOOP_GAIN, plus the window over which its figure is taken. It gives a
figure only if FOUT's drift over that window is within measure.SETTLED_DRIFT. A run that is
refused there gets one continuation from its final VCTRL (less the kick that EN gave it),
and if that drifts too the figure is refused.

OMEGA_RUN_SCALE (unset or 1 in CI) multiplies the length of the runs that a bench marks as
stretchable, with the window unchanged. Running a bench once with OMEGA_RUN_SCALE=2 and
comparing its figures with a CI run shows whether they move by less than 0.01%. For example:

    OMEGA_RUN_SCALE=2 signoff sim signoff/omega_timebase.toml trim --corner slow_cold \
        --out build/helpers/NAME/trim_slow_cold_long
"""

import math
import os
import sys
import threading
from collections import namedtuple

import numpy as np

from omega import spice
from omega.measure import (MeasurementError, NotLocked, check_locked, check_settled,
                           cycle_frequencies, drift, read_table, rising_edges, start_error)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COARSE_BITS = 6
FINE_BITS = 5
TC_BITS = 4
PROCESS_TC = {"tt": "tc_tt", "ss": "tc_ss", "ff": "tc_ff"}

# Loop gain per frame at each process lot's nominal-code lock point at 27 C, 0.85 of the decay
# per frame read from near-lock runs at 10 MHz and scaled as T_VCO squared (0.30, 0.33 and
# 0.24 at tt, ss and ff). It falls by about 0.3% per degree: at 10 MHz tt read 0.36, 0.30 and
# 0.26 at -40, 27 and 60 C, and ss at 1.08 V read 0.27, 0.24, 0.19 and 0.17 at -40, -10, 60
# and 105 C.
LOOP_GAIN = {"tt": 0.255, "ss": 0.275, "ff": 0.2}
GAIN_TEMPCO = -0.003
FRAME = 100e-9
START_FRAMES = 2           # the first frame starts from reset and pushes VCTRL up by a few mV
SETTLED_ERROR = 1e-5       # error left when the window opens

# With the default trtol the switching edges leave each frame's charge on C_INT an
# attocoulomb or so off, and VCTRL wanders by about 10 uV, 0.002% of FOUT per cycle, as much
# as the settled gate allows over a short window. trtol = 1 cuts that two to twenty times for
# about 1.5 times the run time, and trapezoidal integration takes back a fifth of that time
# with the same wander (doc/simulator_settings.rst).
LOOP_OPTIONS = ".option klu rshunt=1e12 trtol=1 method=trap"

# Start error of a near-lock run by where its VCTRL came from, first measured at tt on FOUT's
# 2nd and 3rd cycles. With today's loop those cycles read 0.4 to 0.7% from the five-point
# curve and 0 to 1.8% from two points and an offset, most of it the first frame's push on
# VCTRL (2 to 9 mV), which is gone within a few frames, so the figures below still size the
# runs.
CURVE_START = 0.012        # a five-point VCO curve's tuning point (1.13 to 1.16%)
LOCAL_START = 0.007        # two VCO points plus an earlier run's offset (-0.09 to +0.59%)
RESUME_START = 0.004       # an earlier run's final VCTRL less its kick (0.23 to 0.33%)
# Some runs keep a numerical wander of up to 0.001% rms even with trtol = 1, whose slope over
# a short window can reach the settled gate, so a continuation reads a longer window
CONTINUED_WINDOW = 2e-6
KICK_TIME = 30e-9          # VCTRL has taken EN's kick by then, and the first frame is yet to come

VCO_POINT = 300e-9
VCO_SETTLE = 100e-9
LOCAL_SPAN = 0.05          # VCO points this far either side of the expected VCTRL (V)
SCALE_VARIABLE = "OMEGA_RUN_SCALE"

Settled = namedtuple("Settled", "frequency drift vctrl kick start_error length table")

# simulated time of this bench's loop runs and VCO points, in seconds, for its log
spent = {"loop": 0.0, "vco": 0.0}
_spent_lock = threading.Lock()


def _spend(kind, seconds):
    with _spent_lock:
        spent[kind] += seconds


def loop_gain(process, frequency_ratio=1.0, temp=27.0):
    """g for a lock frequency frequency_ratio times the nominal code's at this lot, at temp.

    g scales as T_VCO squared. Its change with K_VCO along the curve is left out.
    """
    gain = LOOP_GAIN.get(process, min(LOOP_GAIN.values()))
    factor = min(max(1.0 + GAIN_TEMPCO * (temp - 27.0), 0.5), 1.5)
    return gain * factor / frequency_ratio ** 2


def run_length(gain, error, window):
    """Length of a near-lock run: the frames n with (1 - g)^n error below SETTLED_ERROR,
    the first frame after EN, and the window."""
    if not 0.0 < gain < 1.0:
        raise ValueError(f"loop gain {gain} per frame lies outside (0, 1)")
    if not error > 0.0 or not window > 0.0:
        raise ValueError(f"start error {error} and window {window} must be positive")
    frames = math.ceil(math.log(SETTLED_ERROR / error) / math.log(1.0 - gain))
    return (max(frames, 0) + START_FRAMES) * FRAME + window


def run_scale():
    """Length factor for stretchable runs, from OMEGA_RUN_SCALE."""
    text = os.environ.get(SCALE_VARIABLE, "").strip()
    if not text:
        return 1.0
    try:
        scale = float(text)
    except ValueError as error:
        raise spice.SimulationError(f"{SCALE_VARIABLE}={text!r} is not a number") from error
    if not 1.0 <= scale <= 10.0:
        raise spice.SimulationError(f"{SCALE_VARIABLE}={text!r} lies outside 1 to 10")
    return scale


def design_codes():
    """The .param lines of design/nominal_codes.spice, as integers."""
    codes = {}
    path = os.path.join(ROOT, "design", "nominal_codes.spice")
    with open(path) as handle:
        for line in handle:
            parts = line.replace("=", " ").split()
            if len(parts) == 3 and parts[0] == ".param":
                codes[parts[1]] = int(parts[2])
    for name in ("tc_nominal", "coarse_nominal", "fine_nominal"):
        if name not in codes:
            raise spice.SimulationError(f"design/nominal_codes.spice lacks {name}")
    return codes


def lot_tc_code(codes, process):
    """The TC code fixed for a process lot; sf and fs lots take the typical one."""
    name = PROCESS_TC.get(process, "tc_tt")
    if name not in codes:
        raise spice.SimulationError(f"design/nominal_codes.spice lacks {name}")
    return codes[name]


def corner_header():
    """The corner's model lines and netlist, without its temperature and supply."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        lines = [line for line in handle
                 if not line.lower().startswith((".temp", ".param vdd"))]
    return "".join(lines) + f".include {os.environ['SIGNOFF_NETLIST']}\n"


def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ng_nomodcheck\nset num_threads=1\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(osdi, model)}\n")


def conditions(temp, vdd):
    return f".temp {temp}\n.param vdd={vdd}\n"


def code_sources(coarse, fine, tc, supply="vdd"):
    """Code pins at the supply's level through 1 kohm."""
    bits = ([(f"f{bit}", (fine >> bit) & 1) for bit in range(FINE_BITS)]
            + [(f"f{bit + FINE_BITS}", (coarse >> bit) & 1) for bit in range(COARSE_BITS)]
            + [(f"tc{bit}", (tc >> bit) & 1) for bit in range(TC_BITS)])
    lines = []
    for pin, level in bits:
        lines.append(f"e{pin} {pin}_drive 0 {supply} 0 {level}")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")
    return "\n".join(lines) + "\n"


def lock_period(header, folder, name, temp, vdd, coarse, fine, tc):
    """VCO period at which the held V_C meets V_R, from single frames of the RC network.

    First C0 is discharged with the switch held on, and the time at which V_C falls
    through V_R is a first guess. Then two frames with real RST_B and DCHG edges, with
    windows of 0.98 and 1.01 times that guess, give the held V_C less V_R 5 ns into INT,
    which takes in the switches' charge, and the period is interpolated between them.
    The OTA's charge sharing and the edge skew are left out; they move it by tenths of
    a percent.
    """
    deck = f"""Frames of the RC network for the lock period
{header}{conditions(temp, vdd)}
vsupply vdd 0 {{vdd}}
vrst rst_drive 0 pwl(0 0 40n 0 40.1n {{vdd}})
rrst rst_drive rst_b 1k
vdchg dchg_drive 0 pwl(0 0 52.5n 0 52.6n {{vdd}} 1 {{vdd}})
rdchg dchg_drive dchg 1k
xrc vdd 0 vc rst_b dchg rc_network
xdac vc 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 rst_b cap_dac
xdiv vdd 0 vr tc0 tc1 tc2 tc3 tc_divider
cw_vc vc 0 10f
cw_vr vr 0 10f
{code_sources(coarse, fine, tc)}
.control
set num_threads=1
tran 0.02n 150n 0 0.05n
meas tran t_cross when v(vc)=v(vr) fall=1 from=53n
let guess = t_cross - 52.6n
let short = 0.98 * guess
let long = 1.01 * guess
let short_end = 52.6n + short
let short_off = short_end + 0.1n
let short_read = short_off + 5n
let long_end = 52.6n + long
let long_off = long_end + 0.1n
let long_read = long_off + 5n
alter @vdchg[pwl] = [ 0 0 52.5n 0 52.6n {vdd} $&short_end {vdd} $&short_off 0 ]
tran 0.02n $&short_read 0 0.05n
let difference = v(vc) - v(vr)
let held_short = difference[length(difference) - 1]
let long_end = tran1.long_end
let long_off = tran1.long_off
let long_read = tran1.long_read
alter @vdchg[pwl] = [ 0 0 52.5n 0 52.6n {vdd} $&long_end {vdd} $&long_off 0 ]
tran 0.02n $&long_read 0 0.05n
let difference = v(vc) - v(vr)
let held_long = difference[length(difference) - 1]
let period = tran1.short + tran2.held_short * (tran1.long - tran1.short) / (tran2.held_short - held_long)
let period_ns = period * 1e9
let guess_ns = tran1.guess * 1e9
echo "guess_ns = $&guess_ns"
echo "period_ns = $&period_ns"
.endc
.end
"""
    found, _ = spice.run(deck, folder, name)
    period = spice.need(found, ["period_ns"], name)[0] * 1e-9
    if not 5e-9 < period < 100e-9:
        raise spice.SimulationError(f"{name}: lock period {period * 1e9:.2f} ns is out of reach")
    return period


def vco_curve(header, folder, name, temp, vdd, grid=None):
    """Tuning curve of the VCO alone, loaded by the phase generator: (VCTRL grid, CK freqs).

    The grid defaults to five points from 0.2 V to VDD - 0.2 V, enough for a start near
    lock. Each point lasts 300 ns and costs as much as 0.3 us of loop.
    """
    grid = np.linspace(0.2, vdd - 0.2, 5) if grid is None else np.asarray(grid, dtype=float)
    deck = [f"VCO tuning for the loop's start\n{header}{conditions(temp, vdd)}",
            "vsupply vdd 0 {vdd}",
            "ven_drive en_drive 0 pwl(0 0 5n 0 6n {vdd})",
            "xen en en_drive vdd 0 sg13g2_buf_1",
            "bbias 0 ibias i = 1u",
            "rbias ibias 0 100meg",
            "vmid mid 0 {vdd / 2}",
            "xota vdd 0 mid mid out ibias ota",
            "cout out 0 1p",
            "vctrl vctrl 0 0.6",
            "* at fast_hot and 60 C the second point stopped on the EN buffer's inner node with",
            "* \"timestep too small\"; 1 TOhm from each node to ground clears it, as in loop_run",
            ".option rshunt=1e12",
            "xvco vdd 0 vctrl en ibias ck vco",
            "xphase vdd 0 ck en rst_b dchg int int_b fout phase_gen",
            "cfout fout 0 100f",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames"]
    for index, value in enumerate(grid):
        deck += [f"alter vctrl dc = {value:.4f}",
                 f"tran 0.1n {VCO_POINT:.4e} 0 0.2n",
                 "let ck = v(ck)",
                 f"wrdata {name}_{index}.txt ck",
                 "destroy all"]
    deck.append(".endc\n.end\n")
    spice.run("\n".join(deck), folder, name)
    _spend("vco", len(grid) * VCO_POINT)

    freqs = []
    for index in range(len(grid)):
        table = read_table(os.path.join(folder, f"{name}_{index}.txt"), ["time", "ck"])
        edges = rising_edges(table["time"], table["ck"], 0.5 * vdd)
        edges = edges[edges > VCO_SETTLE]
        if len(edges) < 3:
            raise spice.SimulationError(
                f"{name}: the VCO does not run at VCTRL = {grid[index]:.3f} V")
        freqs.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return grid, np.array(freqs)


def tuning_point(grid, freqs, target, name="vco"):
    """VCTRL at which a rising tuning curve reaches target, interpolated linearly.

    The curve is flat at the floor below the VCO's knee, so only a fall of more than
    1% between points is an error.
    """
    if np.any(np.diff(freqs) < -0.01 * freqs[1:]) or freqs[-1] <= 1.05 * freqs[0]:
        raise spice.SimulationError(f"{name}: the VCO's frequency does not rise with VCTRL")
    rising = np.maximum.accumulate(freqs)
    if not rising[0] <= target <= rising[-1]:
        raise spice.SimulationError(
            f"{name}: the VCO spans {freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz, "
            f"not {target / 1e6:.1f} MHz")
    above = int(np.argmax(rising >= target))
    if above == 0:
        return float(grid[0])
    low, high = above - 1, above
    share = (target - rising[low]) / (rising[high] - rising[low])
    return float(grid[low] + share * (grid[high] - grid[low]))


def local_point(grid, freqs, target, name="vco"):
    """VCTRL at which the line through two VCO points reaches target.

    Returns None where the points do not rise or target lies more than one point spacing
    beyond them, so that the caller can fall back to the whole curve.
    """
    (v0, v1), (f0, f1) = grid, freqs
    if not v1 > v0:
        raise spice.SimulationError(f"{name}: the two VCO points are not in order")
    if not f1 > f0:
        return None
    value = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    spacing = v1 - v0
    if not v0 - spacing <= value <= v1 + spacing:
        return None
    return float(value)


def local_vctrl(header, folder, label, temp, vdd, target, centre):
    """VCTRL at which the VCO alone runs at target (CK), and the start error it is good for.

    Two points around centre cost 0.6 us of loop against 1.5 us for the whole curve, and
    their secant lands within a few tenths of a percent. Where target lies beyond them the
    whole curve is run instead.
    """
    centre = float(np.clip(centre, 0.2 + LOCAL_SPAN, vdd - 0.2 - LOCAL_SPAN))
    grid = [centre - LOCAL_SPAN, centre + LOCAL_SPAN]
    grid, freqs = vco_curve(header, folder, f"vco_{label}", temp, vdd, grid)
    value = local_point(grid, freqs, target, f"vco_{label}")
    if value is not None:
        return value, LOCAL_START
    print(f"vco_{label}: {target / 1e6:.3f} MHz lies beyond the points at "
          f"{grid[0]:.3f} and {grid[1]:.3f} V, running the whole curve", file=sys.stderr)
    grid, freqs = vco_curve(header, folder, f"vco_{label}_whole", temp, vdd)
    return tuning_point(grid, freqs, target, f"vco_{label}_whole"), CURVE_START


def curve_point(grid, freqs, target):
    """VCTRL on a tuning curve nearest target, clamped to its ends; a centre for local_vctrl."""
    return float(np.interp(target, np.maximum.accumulate(freqs), grid))


def loop_run(header, folder, name, temp, vdd, codes, vctrl_start, length):
    """Run the loop from VCTRL = vctrl_start and return its waveform as a table.

    codes is (coarse, fine, tc). The supply source holds vdd behind the host's 10 ohm and
    100 pF. The operating point is taken with EN low, and EN rises 0.1 ns in, before the
    clamp can pull VCTRL away from its initial value.
    """
    coarse, fine, tc = codes
    source = "vsupply supply 0 {vdd}"
    deck = f"""Loop run {name}
{header}{conditions(temp, vdd)}
.include {ROOT}/design/omega_timebase.spice
{source}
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
* rshunt: KLU found the operating point with EN low singular at some temperatures (-10 C at
* tt) and the sparse solver did not; 1 TOhm from each node to ground puts 0.6 pA on VCTRL
{LOOP_OPTIONS}
.control
set num_threads=1
save v(fout) v(xdut.vctrl) v(vdd) v(supply)
tran 0.5n {length:.4e} 0 0.2n
set wr_singlescale
set wr_vecnames
let fout = v(fout)
let vctrl = v(xdut.vctrl)
let vdd = v(vdd)
let source = v(supply)
let isupply = (v(supply) - v(vdd)) / 10
wrdata {name}.txt fout vctrl vdd source isupply
.endc
.end
"""
    spice.run(deck, folder, name)
    return read_table(os.path.join(folder, f"{name}.txt"),
                      ["time", "fout", "vctrl", "vdd", "source", "isupply"])


def window_run(header, folder, name, temp, vdd, codes, vctrl_start, length, window):
    """One loop run and its figures over the last window, with no settled gate."""
    table = loop_run(header, folder, name, temp, vdd, codes, vctrl_start, length)
    _spend("loop", length)
    time = table["time"]
    stop = time[-1]
    edges = rising_edges(time, table["fout"], 0.5 * vdd)
    final = check_locked(time, edges, table["vctrl"], table["vdd"], stop - window, stop)
    stamps, cycle = cycle_frequencies(edges)
    slope = drift(stamps, cycle, final, stop - window, stop)
    kick = float(np.interp(KICK_TIME, time, table["vctrl"])) - vctrl_start
    result = Settled(final, slope, float(table["vctrl"][-1]), kick, start_error(edges, final),
                     length, table)
    print(f"{name}: {length * 1e6:.2f} us from {vctrl_start:.4f} V, kick {kick * 1e3:+.2f} mV, "
          f"start error "
          f"{result.start_error * 100:+.4f}%, drift {slope * 100:+.5f} %/us, "
          f"FOUT {final / 1e6:.6f} MHz", file=sys.stderr)
    return result


def resume_vctrl(result):
    """Initial VCTRL that puts a new run at the same code and temperature where result ended.

    EN's rise kicks VCTRL by a few millivolts within 10 ns (-2.1 to -3.5 mV at tt over
    temperature, about 0.6% of f), so a run started at the last one's final VCTRL would
    start that far off. We take the kick seen in that run back out.
    """
    return result.vctrl - result.kick


def locked_run(header, folder, name, temp, vdd, codes, vctrl_start, gain, error, window,
               stretch=False):
    """Settled figures of a loop run from near lock, as a Settled tuple.

    The run lasts run_length(gain, error, window), times run_scale() if stretch. If its
    window still drifts beyond the gate, one continuation is run from resume_vctrl(), with
    the start error left by that drift or RESUME_START, whichever is larger, and a window of
    at least CONTINUED_WINDOW. Raises NotLocked unless the last run holds lock and has
    settled.
    """
    scale = run_scale() if stretch else 1.0
    length = scale * run_length(gain, error, window)
    result = window_run(header, folder, name, temp, vdd, codes, vctrl_start, length, window)
    try:
        check_settled({name: result.drift})
        return result
    except NotLocked as refusal:
        print(f"{refusal}, continuing once", file=sys.stderr)

    left = max(RESUME_START, abs(result.drift) * FRAME * 1e6 / gain)
    window = max(window, CONTINUED_WINDOW)
    length = scale * run_length(gain, left, window)
    continued = window_run(header, folder, f"{name}_continued", temp, vdd, codes,
                           resume_vctrl(result), length, window)
    check_settled({f"{name}_continued": continued.drift})
    return continued


def kick(header, folder, name, temp, vdd, codes, vctrl_start):
    """EN's kick on VCTRL at these conditions, from a run that stops at KICK_TIME.

    The kick grows with the supply (-5, -10 and -18 mV at 1.08, 1.2 and 1.32 V at tt and 27 C,
    -15 to -32 mV at ff), so a run at another supply can't take it from the last one.
    """
    length = KICK_TIME + 5e-9
    table = loop_run(header, folder, name, temp, vdd, codes, vctrl_start, length)
    _spend("loop", length)
    return float(np.interp(KICK_TIME, table["time"], table["vctrl"])) - vctrl_start


def aimed_run(header, folder, label, temp, vdd, codes, aim, curve, offset, gain, window,
              stretch=False):
    """Locked run at new conditions, from two VCO points around aim (CK) plus the loop's offset.

    offset is a locked run's final VCTRL less the two-point VCTRL at its own frequency, and
    curve a (grid, freqs) tuning curve that centres the points. The start allows for EN's
    kick at these conditions. Returns the Settled result, or the NotLocked refusal so that
    runs side by side can all finish before one is reported.
    """
    grid, freqs = curve
    vctrl, error = local_vctrl(header, folder, label, temp, vdd, aim,
                               curve_point(grid, freqs, aim))
    target = offset + vctrl
    start = target - kick(header, folder, f"kick_{label}", temp, vdd, codes, target)
    try:
        return locked_run(header, folder, f"loop_{label}", temp, vdd, codes, start, gain, error,
                          window, stretch)
    except NotLocked as refusal:
        return refusal


def settled_results(results):
    """results by label, with NotLocked raised for all the refused ones together."""
    refused = [str(result) for result in results.values() if isinstance(result, NotLocked)]
    if refused:
        raise NotLocked("; ".join(refused))
    return results


def start_near_lock(header, folder, label, temp, vdd, codes):
    """VCTRL at which the VCO runs at the lock frequency of these codes on its five-point
    curve, with that lock period and the curve as (grid, freqs)."""
    coarse, fine, tc = codes
    period = lock_period(header, folder, f"period_{label}", temp, vdd, coarse, fine, tc)
    grid, freqs = vco_curve(header, folder, f"vco_{label}", temp, vdd)
    return tuning_point(grid, freqs, 1.0 / period, f"vco_{label}"), period, (grid, freqs)


def corner():
    """Folder, corner temperature, supply and process that signoff gives a command bench."""
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    spiceinit(folder)
    return (folder, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_PROCESS"])


def run_command(name, main):
    """Run a command bench's main() and give its exit status.

    A loop that did not lock is a verdict, so the bench says why and exits 0 with no
    further figure, and its rows fail for want of one. A simulation that fails, or an
    output that can't be read, exits 1.
    """
    try:
        return main()
    except NotLocked as error:
        print(f"{name}: no further figure, the loop is not locked: {error}")
        return 0
    except (spice.SimulationError, MeasurementError, KeyError, OSError) as error:
        print(f"{name}: no figure: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"{name}: {spent['loop'] * 1e6:.2f} us of loop runs and "
              f"{spent['vco'] * 1e6:.2f} us of VCO points", file=sys.stderr)
