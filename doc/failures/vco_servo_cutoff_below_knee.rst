VCO servo cut off below its knee
================================

What failed
-----------

On a VCTRL ramp of 0.4 V/us from 0 V (VCTRL through 1 kohm onto 0.4 pF,
phase generator as load) the ring stayed on its floor long after its static
curve had left it, and then overshot the static curve. With the servo as it
was, vco_ramp (scratch copy of the deck, tt) measured the ring at 20.7 to
21.6 MHz up to VCTRL = 0.44 V, where the static curve gives 31.4 MHz, a lag
of 270 ns, followed by an excess of 3.1 MHz over the static curve at 0.50 V.
In the loop the same thing kept the ring on its floor up to 0.48 V at
slow_cold (design review R36).

Cause
-----

Below the knee MK alone holds b above VCTRL, so MT carries less than its
0.067 uA load and nothing stops x. It rose to VDD (from 0.95 V at the knee
at tt, 0.73 V at slow_cold), far past the level where MP1 to MP5 and MPC
turn off. When VCTRL came back through the knee, x had to fall 0.25 to
0.35 V on about 100 fF with at most the tail's surplus of 0.1 uA, and near
the knee the pair is barely unbalanced, so it took 0.2 to 0.4 us. During
that time the ring got no control current at all.

Fix
---

MCL, a PMOS follower from x to VSS, clamps x a few tens of mV above the
level where MP starts to conduct. Its gate h comes from a replica stack
(MH1 to MH4, four MP units as a diode, then MH5, a copy of MCL, at about
16 nA from IBIAS), so the clamp level follows MP's threshold over the corners.
Below the knee MCL takes ML's 0.067 uA and x sits at 0.79 V (slow_cold),
1.01 V (tt) or 1.25 V (fast_hot), against about 0.73, 0.95 and 1.17 V at
the knee. MP then carries 3 to 15 nA, and MPC's share of it raises the
floor by 0.2 to 0.7 MHz. On the ramp the ring now stays within 37 ns of its
static curve at tt and slow_cold and 69 ns at fast_hot (vco_ramp, see
doc/blocks/vco.rst).

The clamp also rounds the knee, because MP starts to conduct while x is
still leaving the clamp. At ff_wcs_cold_low that moved the lowest lock
point from 0.355 V to about 0.30 V, below the 0.35 V that the rest of the
design keeps. This part is open.

Two weaker settings were tried on the way. MCL at 0.25 um wide held x about
0.1 V higher, and with the RC on MPC's gate (vco_copy_gate_filter.rst) the
ring lagged 341 ns at slow_cold. Doubling the tail and ML to double the slew
current into x cut that only to 199 ns and moved the knee down by 40 mV,
because MD then takes 0.2 uA out of b.

Runs: scratch decks dc.sp (DC sweeps of x and b with the ring stopped) and
the vco_ramp deck on the variants c1, c1t, n1, v1 and v2 in the VCO run
folder (build/helpers/vco/s).
