Supply bench finding no plateau
===============================

What failed
-----------

The supply post script found the 1.08 V plateau only 0.03 us long and gave
no figure (supply bench at tt, before the fixture had its decoupling).

Cause
-----

The script looked for the plateaus on the VDD pin, behind the source's
10 ohm. The load current's spikes rippled the pin by more than the 2 mV
that a plateau allows.

Fix
---

The decks write the source voltage as a column of its own, and the script
finds the plateaus on it. The pin still sets the threshold for FOUT's edges
and VCTRL's rail check. A test with a 5 mV ripple on the pin covers it.
