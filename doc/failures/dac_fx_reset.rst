Size of the fx reset switch
===========================

What failed
-----------

MPX, the PMOS that resets the fine coupling node fx to VC, failed two
rc_network budgets in turn (rc_frame, schematic):

.. list-table::
   :header-rows: 1

   * - MPX width
     - reset_error_ppm
     - ferr_supply_spread_pct at fast_hot
   * - 0.5 um
     - 131 (fast_hot)
     -
   * - 1 um
     - 51 (fast_hot)
     - 0.126
   * - 2 um
     - 132 (slow_cold)
     - 0.120
   * - 4 um
     - 66 (slow_cold)
     - 0.108
   * - 8 um
     - 65 (fast_hot), 47 (slow_cold)
     - 0.089

The budgets are 100 ppm for the reset and 0.1% for the supply spread. The
1 um and 2 um rows were taken with MRST at 2 um, a change that was not
kept. The 1 um, 2 um and 8 um rows were run from scratch copies of the
bench in the passives run folder, the others with ``signoff sim``.

Cause
-----

At the start of each reset fx is about 0.2 V above VC, because fx follows
VC's fall during DCHG with a ratio of about 0.66. MPX moves about 0.1 pC
from VC into the shunt capacitor, and MRST has to supply it. A small MPX
spreads this over the whole reset phase, so VC is still rising when RST_B
goes high.

The supply spread comes from the DAC as a whole: with a plain capacitor in
place of cap_dac the same bench reads 0.056% at fast_hot. The off plates now
sit near V_C, so their junctions, and the DAC's leakage at 105 C, follow
the supply. MPX's channel charge, which goes into VC and fx when RST_B
rises, grows with VDD - Vth and lifts the held V_C more at a high supply,
which works against that. Stacking the bit switches to cut the DAC's
leakage from 14.8 to 3.3 nA made the spread worse (0.130%), and so did a
smaller MPX.

Fix
---

MPX is 8 um wide. The reset error is 65 ppm or less and the supply spread
is within 0.1% at every corner (doc/blocks/rc_network.rst). The larger
turn-off charge moves the lock point by 0.64% of f at tt, which the trim
absorbs, and the loop locks about 2% below dac_codes' capacitance figure at
the nominal codes. This is a balance of two effects rather than a
cancellation by design. At the ss_bcs_cold_low crossing it does not hold:
the supply spread is 0.139% there (rc_frame), which stays open.
