OTA mirror out of saturation at fast_hot
========================================

What failed
-----------

The first OTA used a wide-swing cascode mirror. The mirror devices MN1/MN2
had their gates on the X node, and the cascodes MN3/MN4 took a separate bias
VCN from a diode-connected NMOS. At fast_hot, ota_dc gave a systematic
offset of -0.85 mV with OUT at VDD/2, against -0.11 mV at tt. Integrated
over a 100 ns frame that is about 0.45 fC, nine times the park budget.

Cause
-----

The X side can only keep MN3 saturated if MN1's Vgs exceeds the vdss of both
MN1 and MN3. The long-L NMOS threshold is about 0.1 V at fast_hot, and PSP's
vdss is at least about 0.14 V there, so MN3 went into triode (-139 mV of
margin), the two mirror drains sat at different voltages, and the copied
current was off by about 1%. Sweeping the VCN diode and the mirror widths
only moved the problem between MN3 and MN1/MN2.

Fix
---

A simple cascode mirror. MN3 and MN1 are both diode-connected, MN4 and MN2
take their gates, and MN3/MN4 are narrow (0.5 um by 2 um) so that the
diode stays saturated at fast_hot. The drains now match by construction, and
the systematic offset is -0.07 mV at fast_hot. The cost is the output's low
end at slow_cold, which rose from about 0.31 V to 0.47 V.
