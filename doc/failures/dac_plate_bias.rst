Bias of the DAC's plates in the AC benches
==========================================

What failed
-----------

After the plate reset went in, dac_codes at slow_cold printed
f_nominal_mhz = 6.9 where 8.3 was expected, and its coarse steps jumped
between 11.7 and 25 fF. The log showed that gmin and source stepping had
failed in the operating point. At the other corners the figures looked
plausible, but the off plates sat near VSS in the operating point, while the
reset holds them at V_C in the loop, so their junctions were measured at the
wrong bias (prototype netlist, dac_codes, slow_cold, schematic).

Cause
-----

Outside the reset phase the off plates, fx and the fine plates float. In a
DC operating point they are held only by off transistors, which at -40 C
leave the Newton solver with nodes of almost infinite resistance. Where it
converged, the off NMOS pulled the plates to VSS.

A transient read of the charge given up over a 5 ns ramp of VC was tried
instead. It gives the right bias by construction, but the integrated charge
scattered by 0.05 to 0.1 fF from code to code at reltol = 1e-4, against fine
steps of 0.45 fF, and tighter tolerances did not converge with the
trapezoidal method.

Fix
---

dac_codes, rc_frame, divider_codes and rc_match tie each floating DAC node
(cb5 to cb10, fx, fb0 to fb4) to VC through 100 Mohm, which puts it where
the reset leaves it and adds nothing measurable to the 10 MHz admittance.
They also set rshunt = 1e12 so that the operating point solves at -40 C.
dac_codes now holds VC at 0.75 VDD, the middle of the discharge, instead
of VDD/2.
