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
signoff/omega_timebase.toml divider_codes --corner CORNER`` (about 10 s per
corner). R2 is found from V_R, the replica's drop and a copy of R1 at 27 C at the
corner's supply, and excludes MREP. alpha_t is the endpoint coefficient of
(R0 + R_on) C0 ln(1 + x) from operating points at -40, 27 and 105 C, with
R0 + R_on from rc_network with DCHG on, C0 from AC at 10 MHz on rc_network
plus cap_dac at the nominal code (its floating nets tied to VC through
100 Mohm, VC at 0.75 VDD), and x from V_R. The bench also prints
f_m40c_codeN_pct and f_105c_codeN_pct, the frequency that this product
gives at -40 and 105 C against 27 C, for every code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - alpha_t_code0_ppm
     - 54.9
     - 50.4
     - 62.3
     - about 50
   * - alpha_t_code8_ppm
     - 1.33
     - -4.72
     - 10.73
     - near 0 at tt
   * - alpha_t_code15_ppm
     - -46.2
     - -53.4
     - -35.3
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

TC code per process lot
-----------------------

The TC code is fixed once per process lot from characterization, never on
the tester. We predict the frequency at -40 and 105 C against 27 C for each
code at the tt, ss (wcs passives) and ff (bcs passives) process corners, at
the corner's own supply (1.2, 1.08 and 1.32 V), and take the code with the
smallest span over the three temperatures. The prediction adds two parts:

* f_m40c_codeN_pct and f_105c_codeN_pct from divider_codes, which hold the
  temperature behaviour of R0, C0, the divider and both switches at each
  code;
* the change of rc_frame's ferr from 27 C to -40 and 105 C at TC 8, which
  holds what the held V_C adds (switch injection, the DAC's reset charge,
  leakage, the DCHG edge).

Both parts contain the residual of the discharge switch against its
replica, so it is counted twice, but it moves by only a few hundredths of a
percent over temperature. The span is set mostly by the curvature, about
0.25% of f, which no code removes.

.. list-table::
   :header-rows: 1

   * - TC code
     - tt: -40 / 105 C, span (%)
     - ss: -40 / 105 C, span (%)
     - ff: -40 / 105 C, span (%)
   * - 0
     - +0.155 / -0.659, 0.814
     - +0.121 / -0.621, 0.742
     - +0.178 / -0.658, 0.836
   * - 1
     - +0.107 / -0.607, 0.714
     - +0.072 / -0.568, 0.640
     - +0.131 / -0.607, 0.738
   * - 2
     - +0.061 / -0.557, 0.617
     - +0.025 / -0.516, 0.541
     - +0.087 / -0.558, 0.646
   * - 3
     - +0.013 / -0.504, 0.517
     - -0.024 / -0.462, 0.462
     - +0.041 / -0.507, 0.548
   * - 4
     - -0.031 / -0.456, 0.456
     - -0.070 / -0.412, 0.412
     - -0.001 / -0.462, 0.462
   * - 5
     - -0.079 / -0.404, 0.404
     - -0.118 / -0.359, 0.359
     - -0.047 / -0.411, 0.411
   * - 6
     - -0.124 / -0.353, 0.353
     - -0.166 / -0.307, 0.307
     - -0.091 / -0.362, 0.362
   * - 7
     - -0.172 / -0.301, 0.301
     - -0.214 / -0.253, 0.253 (chosen)
     - -0.138 / -0.311, 0.311
   * - 8
     - -0.214 / -0.255, 0.255 (chosen)
     - -0.258 / -0.205, 0.258
     - -0.177 / -0.270, 0.270
   * - 9
     - -0.262 / -0.203, 0.262
     - -0.307 / -0.152, 0.307
     - -0.224 / -0.218, 0.224 (chosen)
   * - 10
     - -0.308 / -0.152, 0.308
     - -0.354 / -0.100, 0.354
     - -0.268 / -0.170, 0.268
   * - 11
     - -0.356 / -0.100, 0.356
     - -0.403 / -0.047, 0.403
     - -0.314 / -0.119, 0.314
   * - 12
     - -0.400 / -0.052, 0.400
     - -0.449 / +0.003, 0.452
     - -0.356 / -0.073, 0.356
   * - 13
     - -0.448 / +0.001, 0.448
     - -0.497 / +0.057, 0.554
     - -0.403 / -0.022, 0.403
   * - 14
     - -0.493 / +0.051, 0.544
     - -0.545 / +0.109, 0.653
     - -0.447 / +0.026, 0.473
   * - 15
     - -0.541 / +0.103, 0.645
     - -0.593 / +0.162, 0.755
     - -0.494 / +0.078, 0.571

The chosen codes are in design/nominal_codes.spice as tc_tt = 8, tc_ss = 7
and tc_ff = 9, beside tc_nominal = 8, and the mismatch benches read them.
With them the predicted span is 0.255% at tt, 0.253% at ss and 0.224% at
ff, from the schematic (divider_codes and rc_frame, each at its corner).

Mismatch
--------

divider_match is run with ``signoff sim signoff/omega_timebase.toml
divider_match --corner CORNER --samples 30`` (fixed seeds, schematic). It
sets the lot's TC code from the resistor corner, read from a copy of R1,
and prints ratio_err_pct, R1/R2 against 1 at 27 C without the replica's
drop, and alpha_div_ppm, the temperature coefficient of ln(1 + x) from V_R
at -40 and 105 C with the replica, as the loop sees it. The population
bench takes its spreads from these.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt mean / sigma
     - slow_cold mean / sigma
     - fast_hot mean / sigma
     - Row
   * - ratio_err_pct
     - -0.048 / 0.129
     - -0.338 / 0.129
     - 0.330 / 0.130
     - divider_ratio_match, 3 sigma within -7 to 7%
   * - alpha_div_ppm
     - -191.5 / 0.57
     - -188.9 / 0.74
     - -193.6 / 0.51
     - divider_tc_match, sigma 5 ppm/K or less
   * - tc_code
     - 8
     - 7
     - 9
     -

alpha_div_ppm is the divider's own share of alpha_T, about -190 ppm/K,
which R0's +170 ppm/K and the rest cancel. Only its spread matters here:
0.74 ppm/K at most, so 3 sigma over 65 K from the trim temperature is
about 0.014% of f. The ratio row's limit keeps f0 inside the trim range.
At slow_cold the loop locks near 8.2 MHz at the nominal codes (dac_codes
less the 2% of the reset charge, see doc/blocks/rc_network.rst), and the
DAC reaches +32.2%, which leaves 10.6% of f. 7% of R1/R2 moves f0 by 5%
(k = 0.721), about half of that.

Crossings
---------

``signoff sim crossings/omega_crossings.toml divider_codes --corner
CROSSING`` (schematic). alpha_t follows the resistor corner rather than the
transistors, so a lot's TC code goes with its passives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - alpha_t code 0 / 8 / 15 (ppm/K)
     - r2_code_spread_pct
     - select_switch_share_pct
   * - ss_hot_low
     - 50.4 / -4.72 / -53.4
     - 0.184
     - 0.072
   * - ff_cold_low
     - 62.3 / 10.92 / -34.9
     - 0.222
     - 0.080
   * - sf_typ
     - 55.4 / 1.81 / -45.7
     - 0.0017
     - 0.065
   * - fs_typ
     - 54.9 / 1.31 / -46.2
     - 0.0017
     - 0.063
   * - ss_bcs_cold_low
     - 60.2 / 8.93 / -36.7
     - 0.222
     - 0.089
   * - ff_wcs_cold_low
     - 53.3 / -1.87 / -50.6
     - 0.184
     - 0.065

Open items
----------

R2 moves by 0.18% (slow_cold) and 0.22% (fast_hot) over the TC codes. The
kit's resistor corners move rsil by 14% and rppd by 10%, so segments that
match at the typical corner differ by 4% at the others, and the 4.8 kohm
switched part becomes worth about 0.2% of R2. No choice of rppd and rsil
segments can match at every corner. The effect is a step of f0 with the TC
code at those corners, about 0.15% from code 0 to 15, and it is removed
because f0 is trimmed after the TC code is chosen.
