VCO with NMOS-only starving lost its swing
==========================================

What failed
-----------

A ring whose stages were starved on the NMOS side only, with plain PMOS
pull-ups, ran at tt but gave no CK at fast_hot. The ring nodes swung
between 0.55 V and VDD, and the swing decayed, so the buffer's first
inverter never crossed its threshold.

Cause
-----

With a strong PMOS and a starved NMOS, a stage switches as soon as its input
falls below VDD - the PMOS threshold magnitude, long before the input reaches VSS. The next stage
then pulls the falling node back up, so no node ever reaches the bottom rail.
At fast_hot the thresholds are lowest and the swing was smallest.

Fix
---

Both sides of every stage are starved. The PMOS starving devices take their
gate from pb, a diode-connected PMOS fed by a quarter-size copy of the
reference current, and are sized so that both sides carry the reference
current. The nodes now swing from rail to rail at every corner.
