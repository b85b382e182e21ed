Charge sharing at R0's ground end
=================================

What failed
-----------

After the DAC was sized to 10 MHz with C0 measured in the hold, rc_frame
locked at 24.2 ns instead of 25 ns at tt, 3.3% fast. The held V_C was also
0.5% below VDD exp(-T/(R0 C0)) where MDCH's resistance should have put it
0.7% above.

Cause
-----

About 13 fF sits on rbot, R0's ground end (R0's body capacitance, MDCH's
drain and a wire load). In the hold this capacitance is charged to V_C
through R0, so an AC measurement of VC in the hold counts it in C0, although
it never discharges through R0. When DCHG opens, rbot is at ground and it
takes its charge from C0, which pulls the held V_C down by about 1.3%.
Together these made the loop run 3.3% faster than the DAC figures said.

Fix
---

The benches now measure the discharged capacitance with DCHG on. dac_codes
also takes the hold capacitance, finds the rbot capacitance from the
difference and moves the lock point by ln(1 + C_rbot/C0). rc_network's fixed
capacitor went up by 33 fF, so the loop runs at 25.03 ns in rc_frame
(tt, 1.2 V, 27 C) and dac_codes gives 9.98 MHz at coarse 22.
