Ring on one shared PMOS source spread too far
=============================================

What failed
-----------

We tried to feed all three ring inverters from a single PMOS current source
on a shared rail, which needs only about 0.33 uA for 40 MHz at tt. At 0.2 uA
the ring ran at 21.5 MHz at slow_cold and 36.7 MHz at fast_hot, a ratio of 1.7
where the floor window of 15 to 25 MHz allows 1.67 before mismatch and before
the crossings.

Cause
-----

The rail settles where the inverters just pass the source current, a little
above threshold. It sat at 0.58 V at slow_cold and 0.41 V at fast_hot, and the
frequency per current scales with the inverse of that swing. The ring nodes
also swing only up to the rail, so a level-restoring buffer would have been
needed.

Fix
---

The ring keeps a PMOS and an NMOS starving device per stage and swings from
rail to rail. Its frequency per current then varies by about 1.3 over the
corners, and the supply budget is met by smaller starving devices and 1:11
references instead (doc/failures/vco_first_cut_current.rst).

Run: scratch deck shr (tt, slow_cold, fast_hot, ff_cold_low) in the VCO run
folder.
