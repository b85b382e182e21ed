Enable clamp leakage at fast_hot
================================

What failed
-----------

The first enable clamp was two stacked minimum-L NMOS (0.3 um each) from
VCTRL to VSS, gated by EN_B. At fast_hot with EN high, the clamp alone drew
0.24 nA from VCTRL, and the total leakage on VCTRL was 0.62 nA against a
0.5 nA limit.

Cause
-----

At 105 C on the fast corner, minimum-L NMOS subthreshold current at Vgs = 0
is about 0.7 nA for 0.66 V across the device. Stacking only lifted the middle
node to 41 mV, which cut the current by a factor of three. Narrower devices
(0.15 um) leak more, because the threshold drops at narrow width.

Fix
---

A PMOS (MKP) pulls the middle node MID to VDD while EN is high. MK1 then has
VCTRL as its source and its gate at VSS, so its Vgs is negative and the
clamp's channel leakage falls to about 3e-17 A at fast_hot. MK2's leakage now
flows from VDD and no longer touches VCTRL. The total leakage on VCTRL at
fast_hot is 0.36 nA, almost all of it the OTA's zero-input current.
