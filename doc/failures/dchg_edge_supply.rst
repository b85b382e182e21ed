DCHG edge and supply sensitivity
================================

What failed
-----------

With MDCH gated straight from the DCHG pin and a sg13g2_buf_1 driving DCHG,
the loop's period error in rc_frame moved by 0.125 to 0.137% over 1.08 to
1.32 V at tt, against a 0.1% budget.

Cause
-----

MDCH conducts once its gate passes its threshold, not VDD/2. On a slow edge
the effective on-time is the 50% width plus the rise and fall times scaled by
(0.5 - Vth/VDD), and Vth/VDD falls as VDD rises. Scratch runs with the
driver swapped showed the share of the edge. The spread was 0.125% with
sg13g2_buf_1, 0.092% with sg13g2_buf_4, 0.056% with sg13g2_buf_8 and 0.033%
with an ideal 50 ps edge. Measuring T as the 50% width at the pin did not
help, because the pin width itself moved by only 3 ps.

Fix
---

rc_network now buffers DCHG with two inverters of its own, so MDCH always
sees a sharp edge. The first inverter has a weak PMOS (1 um PMOS, 1 um NMOS),
which moves its trip point with VDD by just enough to cancel the rest. The
spread is 0.030% at tt, 0.045% at slow_cold and 0.090% at fast_hot with
sg13g2_buf_1. A half-size dummy switch on rbot was also tried, and it gained
another 6 ps at tt, but the buffer alone meets the budget, so it was left out.
