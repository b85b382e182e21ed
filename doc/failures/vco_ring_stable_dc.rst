VCO ring settling to its DC point
=================================

What failed
-----------

The first current-starved ring had its starving devices at the rails and
the input switches next to the output (VDD, starving PMOS, switch PMOS,
output, switch NMOS, starving NMOS, VSS). At fast_hot and VCTRL = 0.6 V the
ring started on the EN edge, but the swing shrank over a few periods and
every node settled at 0.85 V, with CK stuck. Once the 2 fF wire loads were
placed on the internal nodes between the starving devices and the switches,
the ring did not oscillate at any corner.

Cause
-----

An AC loop gain through a voltage source inserted at the NAND input showed
that the DC point of the ring was stable. The starving device degenerates
its switch at low frequency, and the capacitance of the node between them
bypasses that degeneration at high frequency. Each stage then has a zero
that adds phase lead, and at fast_hot the loop phase at unity gain was only
-126 degrees, so the three output poles never reached -180 degrees with gain
to spare. Extra capacitance on those nodes moves the zero down and adds
more lead. A transient has no noise, so a stable DC point means the EN
kick decays.

Fix
---

The order inside each stage is reversed: the switches sit at the rails and
the starving devices next to the output. The internal node now sits in the
series path of the starved branch and adds lag instead of lead. With every
wire load in place, the loop phase at unity gain is -216 degrees or beyond
at all three corners for VCTRL = 0, 0.6 V and VDD (a scratch AC deck, not a
bench), and vco_tune finds oscillation at every grid point of every corner
(start_ok = 1). The internal nodes now have
to be charged through the starving devices, so the ring needs about twice
the current for the same frequency, and the switches went from 0.4 um to
0.2 um long to win part of that back.
