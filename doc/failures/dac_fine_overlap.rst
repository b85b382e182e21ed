Fine range of the DAC at fast_hot
=================================

What failed
-----------

After the plate reset went in, the fine range at fast_hot is 1.25 coarse
steps (fine_over_coarse_pct = 124.9, and 128.5 at tt) against the 1.3 that
the plan asks, while the largest fine step at slow_cold is 0.0493% against
0.05% (dac_codes, schematic). The first cut had 130.9 and 0.0497.

Cause
-----

A fine cell (3.65 fF) carries a fixed plate load of about 2.3 fF, a far
larger share than a coarse cell's, so its step moves about 1.4 times as
fast as the MIM corner while a coarse step moves about 1.1 times as fast.
The ratio of fine to coarse therefore spreads by about 6% from slow_cold
(cap wcs) to fast_hot (cap bcs). The largest fine step binds at slow_cold
and the fine range at fast_hot, and the reset devices took about 2% of the
room that the first cut had between them.

Fix
---

Partly done. F0 was sized for exactly half of F1 at slow_cold, the 1-LSB
coarse cell for fast_hot, and the coarse make-up loads were refitted, which
removed about 4% of step excess. A coupling network of 1.5 times the
area was tried in scratch dac_codes runs: the steps became more even along
the code, but the corner spread stayed, and with the largest step held to
0.05% at slow_cold the range at fast_hot came out lower (1.26). Larger fine
cells would cut the spread, but by hand estimate they make the steps shrink
more along the code, for no net gain. The later cut of rc_network's fixed
capacitor raised every fine step in % of f, and the fine cells were shrunk
by 0.4% to keep the largest one under 0.05%. The range is 1.25 coarse steps
at fast_hot, which leaves the trim search a quarter of a coarse step for
mismatch of the coarse steps. Open.
