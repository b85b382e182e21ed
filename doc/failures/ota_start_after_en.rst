OTA still in triode 1 to 2 us after the supply ramp
===================================================

What failed
-----------

In the lock run from power-up VCTRL stayed within 5 mV of ground for 1.2 to
1.5 us after EN at tt and slow_cold (0.8 us at fast_hot). The ota_slew bench
(supply ramp from 0 in 2 us, every node at 0 V, slew frames from 3 us,
schematic) reproduces it on the first OTA alone: the frame charge reaches 90%
of its final slew value only at 4.8 us (tt), 4.9 us (slow_cold) and 4.3 us
(fast_hot).

Cause
-----

Neither PB nor the cascode bias is slow. PB is a diode node and follows the
ramp to 0.79 V by 2 us. The input pair is the problem. While VDD ramps, INP and
INN rise with V_R = VDD/2, but F1, F2 and the tail can only rise as fast as the
current that the folding sources carry beyond the tail, 2 x 0.5 - 0.8 =
0.2 uA, lifts the pair's channel charge (M1 and M2 are 100 um2 each). So the
pair ends the ramp in triode with F1 and F2 at 0.18 V and the tail at 0.16 V,
MC1 and MC2 off, and the mirror gates low. At tt F1 and F2 only pass 0.34 V
at 4 us, and F2 reaches its operating point at 4.3 us. Raising the folding
current to 0.9 uA (the trial in design review R34) quadruples that lift,
which is why it removed the delay.

Fix
---

The redesigned OTA (doc/blocks/ota.rst) starts its pair from off instead of
from triode. Its tail is set by the F1 branch (MS, gate X1), and X1 starts at
0 V, so the tail only conducts once the folds and cascodes are up. The pair is
also 20 um by 5 um, with 140 fF of gate against 350 fF. A second start-up
hazard appeared on the way: the sink gate VNB (about 400 um2 of gate fed by
0.17 uA) came up 1 to 2 us late, X1 rose to the top of its range meanwhile, the
servo drove the tail above the folding current and the pair went back into
triode until 3.8 us. A small kick (MSU, MKN, MKP) now charges VNB until it is
within about 80 mV of its final value and is off afterwards. ota_slew gives
t_bias_us of 3.1 (tt), 3.0 (slow_cold) and 3.0 us (fast_hot), 1 us after the
ramp ends.
