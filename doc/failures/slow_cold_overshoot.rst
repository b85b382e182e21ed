Loop overshoot at slow_cold
===========================

What failed
-----------

In the lock run from power-up at slow_cold, FOUT sat at its floor (5.2 to
5.4 MHz) for about 4.5 us after EN, rose to 10.29 MHz 7.7 us after EN and
only then settled to 8.28 MHz, an overshoot of 24.2%, and it still moved by
-0.055%/us over the last 5 us (lock bench, schematic, commit c91759c). At
tt the same loop reached lock from below with 0.21% of overshoot, but FOUT
wandered by about 0.2% after lock (drift 0.0045%/us).

Cause
-----

Not isolated. VCTRL stays within 5 mV of ground for the first microsecond
after EN at both corners, so the OTA's bias is still starting, and then
rises at about 0.2 V/us. The OTA's output is on C_INT for the whole frame,
so once it slews it keeps sourcing until its inputs have seen several
frames of V_C above V_R, and with a loop gain per frame of about 0.14 at
slow_cold the overshoot decays over some 30 frames. The OTA's slow start
and recovery and the small loop gain are the two suspects.

Fix
---

Open, and listed in signoff/pending (loop_stability, fout_peak and
lock_drift). Attempts so far: C_INT from 0.27 to 1.1 pF, which took the
jump at tt from 37% to 0.2%; a faster OTA mirror, which came with a
redesigned OTA that started too slowly (doc/failures/ota_bias_startup.rst).
