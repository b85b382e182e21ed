Loop transient stopping at fast_hot
===================================

What failed
-----------

The lock bench at fast_hot stopped near 4.4 us with "Timestep too small ...
trouble with node vdd" (``signoff sim signoff/omega_timebase.toml lock
--corner fast_hot``, schematic), and the powerup bench at 22 us. VCTRL was
near 0.78 V and still slewing.

Cause
-----

Not found in the circuit. The stop moved with the simulator settings but
stayed: 100 pF of supply decoupling, itl4 = 60, rshunt = 1e12 and
gmin = 1e-11 all stopped between 3.3 and 4.4 us, and trapezoidal
integration at 1.05 us. With the time step capped at 0.5 ns, ngspice takes
steps that are long against the ring's edges at 105 C.

Fix
---

The loop decks cap the time step at 0.2 ns. The same deck then runs to the
end at every corner (lock fast_hot 11.2 us to lock, powerup fast_hot
16.3 us). In a 3 us scratch run of the lock deck at tt, the VCO period
while VCTRL slews came out 0.35% longer at 0.5 ns than at 0.2 ns, so the
cap helps accuracy as well. It costs about 10% more CPU time. The 100 pF decoupling stays as the host chip's supply
capacitance.
