OTA offset weighed eight times, not once
========================================

What failed
-----------

integrator_park's offset run puts 1 mV in series with the OTA's INP and
compares the charge per frame with that of 1 mV of V_R - V_C. The offset
counts 9.4 times at tt, 7.8 at slow_cold and 7.9 at fast_hot (schematic).
Connecting the OTA to C_INT during INT only was meant to make this 1
(design review R24), and the always-connected first integrator had 5.3.

Cause
-----

The offset is a steady current, so it counts in full during INT. A V_C
error reaches the OTA only when INN switches at the start of INT, and the
OTA delivers 0.22 to 0.38 fC per frame for 10 mV, 11 to 14% of
Gm T_INT (V_R - V_C). The rest is lost to C0's charge sharing with the
OTA's input (0.83), to the pair's gate-drain charge on the fold node, which
first pulls the output the wrong way, and to the settling of the fold node,
the tail and the mirror (10 to 100 ns at 0.2 to 0.6 uA), which outlasts the
25 ns of INT. What arrives after INT goes to the park buffer.

Fix
---

The OTA's output now stays on C_INT whenever EN is high, as in the first
integrator, and INN still takes V_C during INT only. The slow tail of the
OTA's response then lands on C_INT instead of the park buffer. With the
first OTA, which the loop went back to (doc/failures/ota_bias_startup.rst),
the offset counts 5.03 times at tt, 4.78 at slow_cold and 5.40 at fast_hot
(integrator_park, schematic), because C0's charge sharing and the pair's
feedthrough cut the signal and not the offset. What survives the 27 C trim
is the offset's drift: ota_offset gives a sigma of 0.069 mV over -40 to
105 C at tt (30 samples), which at a weight of 5 is 0.35 mV of V_C, or about
0.08% of f per sigma against the 0.1% allowed. A sampled V_C held on INN
for the whole frame would weigh the offset once at any OTA speed, and stays
the way to go if the drift budget tightens.
