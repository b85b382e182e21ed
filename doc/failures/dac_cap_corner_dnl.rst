Cap DAC steps at the cap corners
================================

What failed
-----------

With one capacitor and one switch per bit, the DAC was exactly binary at tt
but not at the cap corners. At fast_hot (cap_bcs) the coarse step from code
31 to 32 was 1.06 LSB, the fine step from 15 to 16 reached 0.054% of f
against a 0.05% limit, and the fine range was 1.25 coarse steps against 1.3.

Cause
-----

An off bit adds its plate in series with its bottom-plate load, about 2.3 fF
of wire load and junction, and the plate sizes were set to make the steps
binary with that load. The MIM scales by 0.9 at cap_bcs but the load does
not, so each bit's step loses about 0.1 of the load whatever its weight. At
a major carry the one upper bit loses that once and the lower bits lose it
five (coarse) or four (fine) times, so the carry step grows.

Fix
---

Each bit above the LSB is now built from 2-LSB cells, 2^(b-1) of them for
bit b, each with its own switch and bottom plate. The number of bottom
plates then follows the weight, and the loss cancels at every carry. The
total switch width is unchanged. At fast_hot the coarse steps are now 9.44 to
9.56 fF, the largest fine step is 0.0463% and the fine range is 1.31 coarse
steps.

The cells were later given one shared bottom-plate net and one multi-finger
switch per bit, to cut the DAC from 49 to 12 transistors for the loop
transients. The bottom-plate load still follows the weight, as the wire
loads are scaled per bit (doc/failures/dac_finger_junction.rst).
