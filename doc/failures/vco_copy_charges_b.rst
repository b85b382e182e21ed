VCO ring copies the current that charges node b
===============================================

What failed
-----------

After a VCTRL step the ring runs well past its final frequency before it
settles. On a 50 mV step at the 40 MHz point the fastest single cycle lies
above the final frequency by 76% of the frequency step at tt, 94% at
slow_cold and 66% at fast_hot (vco_step, schematic), and the ring settles in
about 0.2 us. In the loop this made a frame run fast by about 0.6 of a
correction (design review R37). The fault is open.

Cause
-----

MPC copies MP, and MP carries R1's current plus the current that charges b.
b holds about 140 fF (82 fF of it R1's own capacitance, the rest CC1, MD's
gate and the junctions), so R1 x C_b is about 125 ns. Right after a step the
servo moves b within about 60 ns, and during that time most of MP's extra
current goes into C_b, not into R1. MPC copies all of it. On a ramp the same
term is constant, C_b x 0.4 V/us = 0.056 uA in MP, and puts the ring about
1.5 MHz above its static curve (ramp_excess_mhz).

Fix
---

Not found yet. Three tries have failed.

* An rppd of R1's geometry in front of MPC's gate cancels the term on a step
  (1% overshoot) but delays the copy's onset at the knee by about one time
  constant (vco_copy_gate_filter.rst).
* A MIM from b to pb cancels it on a step (0.5 to 6%) but slows the ring
  below the knee, where b moves and MPC copies nothing
  (vco_pb_cancel_capacitor.rst).
* Feeding the ring from a sensor at R1's foot removes the term (ring
  overshoot 0.4 to 3.7%, servo 7 to 9%), but the sensor's copies run at
  different V_DS and widths, and at slow_cold K_VCO came out at 42 to
  148 MHz/V and V40 at 0.42 to 0.72 V (vco_foot_sensor.rst).

The sensor route remains the most promising one. It needs the sensor, its
copy and the knee sink at the same V_DS over the corners.
