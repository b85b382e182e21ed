VCO control copy skewed between ss and ff
=========================================

What failed
-----------

At ss_bcs_cold_low the highest lock point of the bcs passives (63.7 MHz) came
at VCTRL = 0.88 V, far above VDD - 0.35 V = 0.73 V, while ff_cold_low, with the
same passives, supply and temperature, already had K_VCO near 117 MHz/V at its
40 MHz point. A steeper curve for one would have pushed the other over
120 MHz/V.

Cause
-----

The control current into nb is a copy of the loop output MP. MPC was a single
0.75/0.5 um PMOS against a 4/0.5 um MP, and that ratio moved with the process
corner. At 0.73 V it gave 0.140 uA at ff_cold_low and 0.114 uA at
ss_bcs_cold_low, 23% apart, while R and the knee were the same.

Fix
---

MP is five 1.6/1 um units in parallel and MPC one 1.84/1 um unit. The two
crossings now differ by 7% at 0.73 V, and the 63.7 MHz point at
ss_bcs_cold_low moved down to 0.82 V. It is still above 0.73 V
(doc/blocks/vco.rst, what limits the design).

Runs: scratch decks gm2 and gm3 (DC, nine corners) and sw3 and sw4 in the VCO
run folder.
