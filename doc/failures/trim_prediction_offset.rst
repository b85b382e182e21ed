Trim search residual at the process corners
===========================================

What failed
-----------

The trim bench's search lands within 0.04% of 10 MHz at tt, but leaves
+0.53% at slow_cold (coarse 6, fine 16) and -0.68% at fast_hot (coarse 44,
fine 23), where it had predicted 0.02% and 0.004% (``signoff run`` of commit
bd0e3b9, trim bench, schematic). At fast_hot the residual alone pushes
temp_error past -0.8%.

Cause
-----

The search predicts each code's frequency as f_run C(run)/C(code) from one
locked run at coarse 22. That holds only if the locked period is
proportional to the VC node's capacitance. The 13 fF on R0's bottom node
shares charge with C0 when DCHG opens, which adds a fixed -C_rbot/ln(2),
about -19 fF, to the effective capacitance, and the corners move the code
far from 22 (by -16 and +22 steps), so the fixed part shows. By hand this
accounts for about 0.35% at both corners, half of what was seen; the rest is
not traced yet.

Fix
---

Open. Either the prediction takes the bottom node's capacitance into
account, or the search makes a second run near the first prediction and
interpolates between the two measured codes. The second costs a seventh
loop run, over the bench's budget of six.
