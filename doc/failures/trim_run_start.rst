Trim runs starting far from lock
================================

What failed
-----------

At slow_cold and fast_hot the trim bench stopped after its first locked
run with no figure: the run at the chosen code "strays 1.845% (slow_cold)
and 1.452% (fast_hot) from its final value over the last window" (trim
bench, schematic, ``signoff sim signoff/omega_timebase.toml trim --corner
C`` on the cells of commit 8394fa0). At tt the same bench passed.

Cause
-----

The run at the chosen code started from the VCTRL at which the first run
(coarse 22, fine 0) had locked. At tt that code lies near 10 MHz, but at the
outer corners it lies 17 to 20% away, so the second run started that far
from its own lock and, with a loop time constant of 1 to 1.5 us, was still
settling at the end of its 4 us (from 11.70 to 10.03 MHz at fast_hot).

Fix
---

The bench keeps the VCO's tuning curve from its first run (five points at
27 C and 1.2 V) and starts each later run at the last run's VCTRL moved
along that curve from the last measured frequency to the new code's
predicted one, so the loop's own offset is carried over. The temperature
runs start at the VCO's tuning point at their temperature plus the offset
found at 27 C. The .ci/run of commit dd1db86 then gave search and
temperature figures at every corner (README).
