Omega-Timebase top level
========================

The top level (design/omega_timebase.spice) wires the seven leaf cells into
the frequency-locked loop. Each 100 ns frame of four VCO periods the RC
network samples how far C0 has discharged in one VCO period, the integrator
puts the difference from V_R on C_INT, and VCTRL trims the VCO. In lock
the VCO period equals R0 C0 ln(1 + R1/R2), so FOUT = f_VCO/4 = 10 MHz at
the nominal codes at tt.

Frame as built
--------------

.. list-table::
   :header-rows: 1

   * - CK period
     - Phase
     - What happens
   * - 1 (state 00)
     - RST
     - RST_B low, C0 charged to VDD, the DAC's off cells and fine node tied to VC
   * - 2 and 3 (falling edge to falling edge)
     - DCHG
     - C0 discharges through R0 for exactly one CK period
   * - 4 (state 10)
     - INT
     - V_C on the OTA's INN (V_R on INP), the OTA charges C_INT

DCHG starts and ends on CK's falling edges, so there is half a period
between RST and DCHG and between DCHG and INT. INT therefore lasts one
period, the plan's fallback, which halves the loop gain and the time that C0
must hold V_C. The OTA output stays on C_INT for the whole frame, and
outside INT both its inputs sit on V_R (doc/blocks/integrator.rst). A
random offset then counts about five times in V_C - V_R, and its drift over
temperature is trimmed out only at 27 C. f rises with VCTRL, so V_C goes to
the OTA's inverting input: a slow VCO leaves V_C below V_R and VCTRL rises.

Loop gain
---------

C_INT is 1.1 pF, sized so that one frame of slew from the VCO's floor
stays short of lock (doc/blocks/integrator.rst). By the plan's formula the
gain per update is then about 0.10 at tt, 0.14 at slow_cold and 0.07 at
fast_hot. The loop is stable for g below 2 and settles without ringing for
g below 1, and the OTA's own settling (a Gm pole near 3 MHz) adds a lag of
about half a frame.

Codes
-----

design/nominal_codes.spice holds the nominal codes once: coarse 22, fine 16
and TC 8. Coarse 22 is the code nearest 10 MHz at tt in the dac_codes bench.
Beside them it holds the TC code of each process lot (tc_tt, tc_ss, tc_ff),
chosen from divider_codes and rc_frame (doc/blocks/tc_divider.rst). The
same file is read by the benches and the trim command, and later gives the
test controller's reset values.

Wire loads
----------

Until the core is drawn, each leaf carries 2 fF on its inner nets (CW
capacitors, dropped from the LVS netlist by xschem's lvs_ignore) and the top
level adds 10 fF on VC, VR, VCTRL, CK and each phase line and 2 fF on the
OTA's three nets. The kit's sg13_lv subcircuits compute ad, as, pd and ps
from w and ng when they are not given, so every transistor has junction
areas. This was checked once per block in an operating point (for example
2.9 fF on the OTA's output cascode drain).

Loop benches
------------

The decks include benches/loop_fixture.spice, which feeds the top level
through a 10 ohm supply with 100 pF of decoupling, an EN edge of 1 ns
through 1 kohm, a 1 uA bias with 100 Mohm source resistance and code pins
through 1 kohm, and loads FOUT with 100 fF. The command benches build the
same fixture in omega/loop.py. Those that start near lock first find the
lock period from two frames of the RC network alone, then the VCTRL at
which the VCO alone, loaded by the phase generator, runs at that rate.
Loop transients run with KLU and a 0.2 ns step cap
(doc/simulator_settings.rst).

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - lock
     - every node at 0 V, supply from 0 in 2 us, EN at 3 us, 15 us in all
     - t_lock_us (from EN), t_start_us (from the ramp), f_err_pct,
       overshoot_pct, fout_peak_pct, drift_pct_per_us
   * - loop_sign
     - 2.9 us from EN with VCTRL at ground (EN at 0.1 us, 3 us in all)
     - vctrl_rise_mv, fout_rise_pct
   * - supply
     - command: a run at 1.2 V from the VCTRL of its lock frequency, then
       runs at 1.08 and 1.32 V side by side from VCTRL moved by that run's
       offset and by EN's kick at their supply, 27 C; each run's length
       follows the loop gain and its start error
     - sens_pct_per_v, and each run's frequency and drift over its last
       1.2 us
   * - current
     - command: one run from near lock at tt, long enough to settle and hold
       25 FOUT periods
     - idd_ua, mean of the VDD pin current over the last 25 FOUT periods
   * - trim
     - command: five loop runs from near lock, one at 27 C and four at the
       corner's supply, each as long as its loop gain and start error need
     - search_f0_err_pct, temp_err_pct at -40, -10, 60 and 105 C

The post scripts (benches/lock_post.py, benches/loop_sign_post.py, on
omega/measure.py) take the frequency of every FOUT cycle from its rising
edges at VDD/2. The final frequency is the mean over the last 5 us.
t_lock is the end of the last cycle outside 0.5% of it. The overshoot is the
largest deviation after the first cycle that reaches the final value, the
start-up peak the fastest cycle after EN over the final value, and the
drift a straight-line fit to the cycles of the last 5 us. They print no
figure unless the run lasted 11.5 us or more after EN, FOUT ends within 30%
of 10 MHz, VCTRL ends 0.1 V or more from both rails and every cycle of the
last 5 us lies inside the 0.5% band, so a loop stuck at a rail can't pass.


Trim search
-----------

Until the model exists the trim bench (benches/trim.py) finds the f0 code
on the transistors, with the TC code of the corner's process lot. The RC
network's lock period at coarse 22 and fine 0 (single frames, no loop) gives
a first scale, an AC run gives the VC node's capacitance at every coarse
code (fine 0) and at every fine code, and the frequency of each code is
predicted as f_ref C(ref)/C(code). A binary search over the coarse code
with fine at zero finds the largest coarse code still at or above 10 MHz,
then one over the fine code finds the nearest fine code, because the fine
section can only lower f. One locked run at that code measures the loop's
frequency there (the RC network's prediction leaves out the OTA's
systematic charge and the edge skew, and lands 0.5 to 0.7% low), and the
search is run again from that measurement to give the trimmed code. Its
error at 27 C is then a prediction: within 0.002% of the measured value at
tt, but 0.1% off at slow_cold, where a run on the OTA before its feed-forward
capacitor (commit 917dd02's trim flow) measured +0.086% at
code 6/16 against a predicted -0.013%. Four locked runs at -40, -10, 60 and
105 C, at the corner's supply and the trimmed code, give temp_err_pct
against 10 MHz, so that residual is part of every temp_err_pct. The 27 C
run starts at the VCO's tuning point for its predicted frequency (the VCO
alone, five points of 300 ns), and the temperature runs at two VCO points
around their expected VCTRL plus the loop's offset found at 27 C, less EN's
kick at their own temperature and supply.

Near-lock runs
--------------

Each near-lock run (supply, current, trim) lasts enough frames n that
(1 - g)^n e0 falls below 1e-5, plus two frames for the start from reset and
its window, where g is the loop gain per frame (omega/loop.py, LOOP_GAIN at
0.85 of the decay measured in near-lock runs, scaled as T_VCO squared from
the nominal code and falling by 0.3% per degree) and e0 the start error its
start is good for (1.2% from the five-point VCO curve, 0.7% from two VCO
points, 0.4% from an earlier run's VCTRL). A run gives no figure unless
FOUT's drift over its window (1.2 us for supply and trim, 25 FOUT periods
for current) is 0.002 %/us or less. One that drifts more is continued once
from its final VCTRL over a window of at least 2 us, and if that drifts too
the bench prints no figure. The runs use trapezoidal integration with
trtol = 1, which cuts ngspice's numerical wander of FOUT from about 0.002%
to 0.0001 to 0.001% per cycle (doc/simulator_settings.rst). OMEGA_RUN_SCALE=2 doubles the
trim bench's code and first temperature runs and the supply runs, to check
outside CI that a figure moves by less than 0.01%.

That check was run once on commit 3cf36b1 (``OMEGA_RUN_SCALE=2 signoff sim
signoff/omega_timebase.toml trim --corner C``, schematic) against the trim
bench's figures in the .ci/run of the same commit. The 27 C run and the
-40 C run were twice as long, and every figure moved by 0.0015% or less.
The trimmed codes came out the same. The supply bench's runs have not been
run at twice their length, and they read a shallower slope above 1.2 V than
lock runs that have settled (doc/supply_shares.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - 27 C run, CI / twice (us)
     - first_code_f0_err_pct, CI / twice
     - -40 C run, CI / twice (us)
     - temp_err_pct at -40 C, CI / twice
   * - tt
     - 3.9 / 7.8
     - -0.57863 / -0.57846
     - 3.2 / 6.4
     - -0.17930 / -0.18003
   * - slow_cold
     - 4.8 / 9.6
     - -0.53979 / -0.53839
     - 4.0 / 8.0
     - -0.09202 / -0.09332
   * - fast_hot
     - 3.5 / 7.0, continued over 8.0
     - -0.69292 / -0.69316
     - 2.9 / 5.8
     - -0.27512 / -0.27483

At fast_hot the doubled 27 C run drifted 0.00213 %/us over its window and
was continued once, which is the numerical wander at work rather than a
tail, since the shorter run had settled to the same frequency.
