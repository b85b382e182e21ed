Integrator output switch charge from the INT_B lead
===================================================

What failed
-----------

With minimum-size output and park switches driven straight from INT and
INT_B, integrator_park put 0.016 fC into C_INT per frame at tt and 0.040 fC
at fast_hot (both at 27 C, schematic), against 0.015 fC. Nearly all of it
came in the window around INT's rising edge.

Cause
-----

INT comes one inverter after INT_B, in the phase generator as in the bench.
At both edges the INT-gated devices (MON and MPP) switch last. At the rising
edge MPP turns off while the output switch is already on, so its charge on
the OUT side goes to VCTRL. At the falling edge MON turns off while the park
switch is already on, so its OUT-side charge goes to PARK. The two do not
cancel. With ideal, simultaneous edges in the bench the same switches put
-0.003, -0.008 and -0.004 fC per frame at tt, slow_cold and fast_hot
(27 C).

Fix
---

INT_B reaches the switches through MTDN/MTDP, an always-on minimum-width
transmission gate with L = 1 um, which delays it by about one inverter, so
both clocks cross together. The output and park switches are 0.15 um wide.
The worst park charge is now 0.0036 fC at tt and -0.0144 fC at fast_hot.
L sets the balance: 1.2 um gave -0.030 fC at fast_hot and 105 C.
