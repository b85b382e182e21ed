OTA cascode bias too high at fast_hot
=====================================

What failed
-----------

With the tail-servo OTA, out_low_v is 0.40 V at tt and 0.32 V at slow_cold
but 0.505 V at fast_hot, against 0.44 V (the VCO's 40 MHz point less 0.1 V)
(ota_dc, schematic). At ss_hot_low it is 0.485 V.

Cause
-----

VCN comes from a long, strongly inverted diode (MNCN, 0.45 um by 35 um), whose
V_GS barely moves over the corners, while the cascodes MN3 and MN4 are in weak
inversion and lose about 0.1 V of V_GS at fast_hot. So Y1 and Y2 sit near
0.3 V there, about 0.06 V more than the sinks need. The same diode sets X1's
floor through MN3, and MS's gate range (X1 at 0.5 to 0.7 V) leaves little room
to trade. Wider or narrower diodes moved the miss between MN3 at fast_hot and
MN1/MN2 at slow_cold. Doubling the sinks' width lowered their vdss but not
the fast_hot bias. A replica of the sink in triode under the VCN diode was
tried in a scratch copy and left MN3 in triode at every corner as sized.

Fix
---

Not found yet. Three attempts on the OTA with the new start-up and CFF
(ota_dc, schematic copies at tt, slow_cold, fast_hot and ss_hot_low) missed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - out_low_v (tt / slow_cold / fast_hot / ss_hot_low)
     - What broke
   * - As drawn
     - 0.40 / 0.32 / 0.50 / 0.485
     -
   * - 1. MNCN 0.6 um wide (MS 1 to 2 um long)
     - 0.49 / none / 0.46 / 0.44
     - MN1/MN2 below 50 mV at slow_cold; a longer MS lost ss_hot_low
   * - 2. MN3/MN4 16 um, MNCN 1.0 um
     - 0.385 / 0.31 / 0.475 / 0.46
     - best of widths 8 to 32 um with MNCN 0.6 to 2.2 um; every pair that
       reached 0.44 at fast_hot lost the sinks at slow_cold
   * - 3. MN3/MN4 32 um, VCN from a 19.2/8 diode on an ideal 1.1 MOhm
     - 0.375 / 0.35 / 0.455 / none
     - ss_hot_low lost the sinks; 1.3 MOhm kept them but gave 0.495 at
       fast_hot

An operating point with OUT forced to 0.44 V shows why. At fast_hot the
sinks need Y2 of at least their vdss (0.188 V) plus 50 mV, and MN4 needs Y2
of at most 0.44 - 0.148 - 0.05 V, so Y2 must lie within 0.238 to 0.242 V
(0.299 V now). At slow_cold Y2 may lie anywhere from 0.168 to about 0.37 V,
so the bias does not have to follow the sinks' vdss. A Y2 held near 0.24 V
at every corner would do, but the 4 mV window at fast_hot leaves no room
for spread. MN4 at 32 um lowers its vdss to 0.135 V and widens the window
to 17 mV. The next try is a level shift that does not scale with the
process corner, on MN3/MN4 of 32 um.
