First full VCO over its current and with its knee too low
=========================================================

What failed
-----------

The first complete cell drew 6.4 uA at 40 MHz at fast_hot (4.7 uA at tt),
against 6 uA, and at tt it ran at 29.8 MHz at VCTRL = 0.35 V, so the lowest
lock point of that corner (28.0 MHz) would have sat below 0.35 V.

Cause
-----

The current went into three places. The degeneration resistor (600 kohm)
carries VCTRL / R plus the knee current, about 1 uA at the 40 MHz point. The
two ring references each ran at about a fifth of the stage current. The starving
devices (1.6/0.4 um PMOS, 1/0.5 um NMOS) and the 2 um long first buffer stage
loaded the ring nodes, so 40 MHz needed a stage current of about 1.5 uA at
fast_hot, where the crossover current of the ring stages is about 40% larger
than at tt.

The knee sat at 0.27 V, while the 40 MHz point was 0.47 V with K_VCO near
90 MHz/V, which left f(0.35 V) too high.

Fix
---

R is 900 kohm, the references are stacks of eight and ten units (one
eleventh of the stage current), the starving devices are 1/0.4 um and
0.6/0.5 um and the first buffer stage is 1 um long. That brought 40 MHz at
fast_hot to 5.5 uA. MK now puts 0.51 uA into node b, which moves the knee to
0.34 V at tt, and the floor current was set to 0.044 uA into nb.

Runs: scratch decks sw1 and opb (first cut) and sw4 (fixed cell, nine
corners) in the VCO run folder; vco_tune at every corner for the figures of
the cell as drawn (doc/blocks/vco.rst).
