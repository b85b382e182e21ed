OTA output branch current spread over the corners
=================================================

What failed
-----------

With the tail and the sinks mirrored from the same PMOS bias but through an
NMOS sink reference, the current of each output branch, the difference
between a sink and half the tail, came out at 27 nA at slow_cold, 39 nA at
tt and 64 nA at fast_hot (operating point of the ota_dc saturation copy,
schematic). The gain and the top of the output range move with it.

Cause
-----

The sink reference MNR is a diode, so its drain sits at its Vgs: 0.27 V at
slow_cold and 0.11 V at fast_hot. The sinks' drains sit at the fold voltage,
0.17 to 0.21 V. A long-L NMOS here has an Early voltage of only 2 to 5 V, so
this difference moves the sink current by a few percent, and the output
branch, a small difference of two large currents, by a large fraction. A
low-voltage cascode reference did not help: at fast_hot the sink gate voltage
is below the fold voltage, so the reference's cascode had nothing to work
with.

Fix
---

A replica of one sink finger, MNT under the replica cascode MCR, runs at the
fold voltage and feeds the diode MPT, which sets the tail MT. The tail now
tracks the sinks, and each output branch carries 3/7 of a sink: 198 nA at
slow_cold, 213 nA at tt and 229 nA at fast_hot.
