OTA gain below 66 dB at the hot corners
=======================================

What failed
-----------

With a plain NMOS cascode under the output the DC gain was 65.5 dB at
ss_hot_low and 67.6 dB at fast_hot (ota_dc, schematic), against 66 dB.

Cause
-----

The output resistance on the NMOS side is gm ro of the cascode times the
sink's ro. A long-L NMOS in this kit reaches gm/gds of only 50 to 60 at the
cascode's 0.3 to 0.45 V, and a sink carrying 0.4 uA has about 6.5 Mohm, so
that side gave about 320 Mohm at ss_hot_low while the PMOS side gave
1.2 Gohm. Longer devices barely help, because the NMOS output conductance
here is set by the drain's effect on the threshold rather than by L.

Fix
---

MC2 became a regulated cascode: MA1 to MA4, a small PMOS-input amplifier on
about 70 nA, hold F2 at the replica fold voltage FT by driving MC2's gate. The
NMOS side rises by the amplifier's gain and the PMOS mirror now sets the
gain: 70.1 to 73.1 dB over the corners and crossings. The amplifier's load
is long and narrow so that its two drains sit at similar voltages, which
keeps its own systematic offset, and with it the OTA's, below 0.03 mV.
