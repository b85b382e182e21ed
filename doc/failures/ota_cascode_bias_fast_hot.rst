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

Not found yet. The bias needs a V_CN - V_GS(MN4) that follows the sinks' vdss
(PTAT-like, 0.17 V at slow_cold to 0.24 V at fast_hot), for example a
weak-inversion diode pair at two current densities.
