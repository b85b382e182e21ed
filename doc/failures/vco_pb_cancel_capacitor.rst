VCO charging current cancelled through pb
=========================================

What failed
-----------

A second way to keep b's charging current out of the ring's period was a
MIM capacitor CC2 from b to pb. While b rises it takes current out of the
pb diode, so the PMOS starving devices lose about what MPC adds to the NMOS
side. After a 50 mV step at the 40 MHz point the ring overshot by 2.1% at
tt, 0.5% at slow_cold and 6.2% at fast_hot with 90 fF (vco_step, schematic
with the clamp on x), and the servo by 15.6%, 19.0% and 15.7%. With 60 fF
the ring overshot by 10.8% at tt and the servo by 18.0%. With 120 fF the
ring first moved 1 MHz the wrong way.

On the 0.4 V/us ramp (vco_ramp, tt) the ring then fell from 21.0 to
19.3 MHz below the knee and was still at 20.4 MHz at VCTRL = 0.39 V, where
its static curve gives 27.2 MHz, a lag of 965 ns.

Cause
-----

The cancellation only holds while MP carries b's charging current and MPC
copies it, that is above the knee. Below and through the knee b still moves
(0.30 to 0.39 V while VCTRL goes from 0.2 to 0.39 V), MPC copies nothing
of it, and CC2 pulls 0.02 to 0.04 uA out of a pb diode that carries only
the floor's 0.044 uA.

Fix
---

CC2 was removed. The R37 fault is open (vco_copy_charges_b.rst).

Runs: the vco_step deck on the variants p60 and p120 in the VCO run folder
(build/helpers/vco/s), and signoff sim vco_step and vco_ramp with CC2 in
the schematic (build/helpers/vco/cc2_trial).
