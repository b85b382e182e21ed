TC divider
==========

The TC divider makes V_R = VDD (R2 + R_on2)/(R1 + R2 + R_on2), the level the
loop holds V_C to. R2 carries a share of rsil, whose TC is far above rppd's,
and the 4-bit TC code moves that share without changing R2. This trims the
temperature coefficient of T_VCO without moving f0.

Design
------

R1 is rppd, 1 um by 388.95 um (100 kohm). R2 runs from VR down through:

* R2A, rppd 1 um by 346.94 um (89.2 kohm),
* R2S, rsil 1 um by 862 um (5.92 kohm),
* four TC bits, bit 3 at the top,
* MREP, the replica switch, to VSS.

Bit b has two branches from the node above to the node below it: an rsil
segment (RSb, 1 um wide) with its select MSb, and an rppd segment (RPb,
2 um wide) with its select MPb. Both segments are 2^b x 0.32 kohm at 27 C
(lengths 45.32, 91.94, 185.2 and 371.71 um for rsil, and 2.202, 4.678, 9.631
and 19.536 um for rppd). TCb high turns on MSb, and a small inverter
(MIPb/MINb) turns on MPb when TCb is low. Exactly one select conducts per bit,
so R2 does not depend on the code. The rppd segments are 2 um wide to keep
their contact share, and so their TC, closer to the long rppd parts.

The selects are 40 um minimum-L NMOS in eight fingers. They sit at the VSS end
of R2, within 40 mV of VSS, so they have the full supply as gate drive, and
the four in series add 0.06% of R2. MREP is a 0.52 um minimum-L NMOS with its
gate on VDD, 0.26 times the width of the discharge switch MDCH in
rc_network. Its 1.43 kohm meets R_on2/R2 = R_on/(k R0) with k = 0.721, so
the discharge switch's resistance and its drift drop out of T_VCO.

R2S sets TC code 8 to zero. The whole T_VCO coefficient (R0 with its contact
ends, C0, R1, R2, both switches) was simulated, and R2S ended up at 5.9% of
R2. With code 8 at half of the 4.8 kohm switched part, the rsil share at
code 8 is 8.5%, a little above the 8.2% expected from the sheet TCs.

The divider draws about 6.0 uA at 1.2 V (1.2 V over 201.4 kohm, worked out
from the resistances rather than measured).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V, top of R1
   * - VSS
     - supply
     - ground
   * - VR
     - output
     - V_R, about 0.503 VDD
   * - TC0 to TC3
     - input
     - TC code, TC3 the MSB, high selects the rsil segment

Results
-------

All figures come from the schematic netlist with ``signoff sim
signoff/omega_timebase.toml divider_codes --corner CORNER`` (about 3 s per
corner). R2 is found from V_R, the replica's drop and a copy of R1 at 27 C at the
corner's supply, and excludes MREP. alpha_t is the endpoint coefficient of
(R0 + R_on) C0 ln(1 + x) from operating points at -40, 27 and 105 C, with
R0 + R_on from rc_network with DCHG on, C0 from AC at 10 MHz on rc_network
plus cap_dac at the nominal code, and x from V_R.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - alpha_t_code0_ppm
     - 53.8
     - 49.7
     - 60.7
     - about 50
   * - alpha_t_code8_ppm
     - 0.25
     - -5.4
     - 9.1
     - near 0 at tt
   * - alpha_t_code15_ppm
     - -47.2
     - -54.1
     - -36.9
     - about -50
   * - alpha_t_step_ppm
     - -6.74
     - -6.92
     - -6.50
     -
   * - r2_code8_kohm
     - 99.99
     - 110.32
     - 89.68
     -
   * - r2_code_spread_pct
     - 0.0017
     - 0.184
     - 0.223
     - 0.05 or less
   * - select_switch_share_pct
     - 0.063
     - 0.072
     - 0.064
     - 0.1 or less
   * - replica_share_pct
     - 1.43
     - 1.72
     - 1.38
     -

Open items
----------

R2 moves by 0.18% (slow_cold) and 0.22% (fast_hot) over the TC codes. The
kit's resistor corners move rsil by 14% and rppd by 10%, so segments that
match at the typical corner differ by 4% at the others, and the 4.8 kohm
switched part becomes worth about 0.2% of R2. No choice of rppd and rsil
segments can match at every corner. The effect is a step of f0 with the TC
code at those corners, about 0.15% from code 0 to 15, and it is removed
because f0 is trimmed after the TC code is chosen.
