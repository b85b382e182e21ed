Integrator
==========

The integrator holds the OTA's input switches, the output switch, C_INT and
the thick-oxide enable clamp. The OTA is a separate cell, and its INP, INN and OUT pins meet the
integrator's pins of the same names at the top level.

Design
------

During INT the switch pair MSCN/MSCP puts V_C on INN, and outside INT
MSRN/MSRP put V_R there. INP sits on V_R through the same four switches
(MSPN to MSQP), so that both inputs get the same kicks at every edge. All
input switches are 1 um wide at minimum L, with equal NMOS and PMOS widths
so that their kicks cancel. At ss, -40 C and 1.08 V both devices of a pair
see only 0.54 V of gate drive at mid-rail: a 0.15 um pair is 1.7 MOhm
there, which against the first OTA's 0.35 pF of input capacitance left INP
and INN with a memory of many frames and caused a 25% overshoot at slow_cold
(doc/failures/slow_cold_overshoot.rst). At 1 um the pair is 0.17 MOhm. V_C goes to
the inverting input because f rises with VCTRL: a slow VCO leaves V_C below
V_R, the OTA sources current and VCTRL rises.

The OTA's output stays on C_INT through MON/MOP whenever EN is high. Note
that the specification describes the OTA as switched onto its integrating
capacitor during the integrate phase. We built that twice. With the output
connected in INT only and a buffer parking OUT at VCTRL between INTs, the
OTA, which settles over 50 to 100 ns, delivered only 11 to 14% of its charge
within the 25 ns of INT and the offset counted about eight times
(doc/failures/integrator_offset_weight.rst). The park buffer then swung
across VCTRL and made FOUT wander after lock, and a T-switch in its place
leaked onto C_INT (doc/failures/park_buffer_swing.rst, design review R24).
With the output on C_INT all frame the whole response lands there. What it
costs is the offset's weight: outside INT the OTA's inputs are equal, so its
offset is integrated for the whole frame and counts about 4.1 to 5.0 times
at V_C (offset_weight below). The trim removes
it at 27 C. What survives is the offset's drift over temperature times that
weight, and the weight's own move with temperature times the offset. The
own row ota_offset_drift holds the first to 0.08 mV per sigma (0.057 mV at
tt, 30 samples), and the population bench will take both per sample.

With EN low, EN_B turns on the clamp MK from VCTRL to VSS and opens
MON/MOP. MK is a thick-oxide NMOS (sg13_hv_nmos, 0.3 um by 0.45 um): with
its gate at 0 V and 0.55 V across it, it leaks 15 pA at the fast corner and
105 C, against 0.65 nA for a thin-oxide switch of 0.3 um by 0.13 um, so it
needs no inner node held at VCTRL (design review R22). Its on-resistance of
about 20 kOhm at 1.08 V of gate drive clamps C_INT within tens of
nanoseconds. The stacked thin-oxide clamp it replaces needed a buffer to
hold its inner node, and that buffer swung across VCTRL in the loop
(doc/failures/park_buffer_swing.rst).

C_INT is a 10 um by 10 um cap_cmim (0.15 pF) from VCTRL to VSS, 0.18 to
0.21 pF on VCTRL in all (cvctrl_pf below). It is sized by the loop gain.
The OTA without memory delivers its tail current times T_INT in each slewing
frame (8.3 to 8.9 fC, ota_slew), so one slew step moves VCTRL by about
45 mV, some 4 MHz of CK, well inside the 12 to 19 MHz from the floor to the
nominal code's lock.

Loop gain
~~~~~~~~~

The loop gain per frame is

    g = T_VCO ln 2 K_VCO V_R q_V / C

where q_V is the charge that one volt of V_R - V_C puts into C_INT in a
frame and C the capacitance on VCTRL, with R0 C0 = T_VCO / ln 2. integrator_park
measures q_V at T_INT = 25 ns (sign_charge_fc over 10 mV), with C0's charge
sharing with the OTA's input and the OTA's whole settling in it. q_V scales
with T_INT = T_VCO, so g scales as T_VCO squared, and it is largest at the
slow corner's nominal code.

.. list-table::
   :header-rows: 1

   * - Corner
     - q_V at 25 ns (fC/V)
     - C on VCTRL (pF)
     - nominal-code lock (CK, MHz)
     - K_VCO there (MHz/V)
     - g at the nominal code
     - g at 40 MHz
   * - tt
     - 67.0
     - 0.193
     - 40
     - 81.5
     - 0.29
     - 0.29
   * - slow_cold
     - 86.1
     - 0.208
     - 33
     - 76
     - 0.42
     - 0.29
   * - fast_hot
     - 60.5
     - 0.178
     - 48
     - 71
     - 0.19
     - 0.28

q_V and C come from integrator_park, K_VCO from vco_tune and vco_step
(doc/blocks/vco.rst), all schematic. The architecture (Loop) asks for 0.2
to 0.35 at every corner's nominal code. The T_VCO squared factor alone
spreads g by 2.2 times from fast_hot to slow_cold, so slow_cold (0.42) lies
above 0.35 while fast_hot (0.19) lies just below 0.2. A smaller C_INT rang
at tt (doc/failures/cint_ring_at_tt.rst), because the VCO's ring overshoots
on a VCTRL step and, with the OTA of that time, 19 to 28% of the OTA's
charge landed after the next DCHG (signoff/pending, loop-gain).

The near-lock runs of the trim bench give a check on the formula. After
their first frames FOUT's error decays by a steady factor per frame, and
1 minus that factor is g. At 10 MHz FOUT (schematic, the trim bench on the
cells and loop code of commit 917dd02, and a scratch copy of its 105 C run
at fast_hot) it read 0.30 at tt and 27 C, 0.28 at slow_cold and -40 C, and
0.29 at fast_hot and 105 C. Scaled as T_VCO squared to each corner's
nominal code that is 0.29, 0.40 and 0.20, against 0.31, 0.44 and 0.20 from
the formula. g also falls with temperature, by about 0.3% per degree: tt
read 0.36 at -40 C and 0.26 at 60 C, and slow_cold's supply of 1.08 V gave
0.20 at 60 C and 0.19 at 105 C. omega/loop.py sizes its run lengths from
0.9 of these figures.

Results
-------

integrator_park at each corner (``signoff sim signoff/omega_timebase.toml
integrator_park --corner C``, schematic, on the OTA of commit 25d3e29 with
its start-up follower and the 66 fF feed-forward capacitor, C_INT of
0.15 pF, the 1 um input switches and the thick-oxide clamp; run on the OTA
branch's tree, whose other cells are this commit's).
The charge per frame is taken at V_C = V_R and includes the OTA's
systematic offset, which the loop balances like any other charge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Budget
   * - charge into C_INT per frame, -40 / 27 / 105 C (fC)
     - 0.0249 / 0.0265 / 0.0243
     - 0.0415 / 0.0344 / 0.0287
     - 0.0395 / 0.0377 / 0.0283
     - 0.015, or a spread of 0.01
   * - spread of the three (fC)
     - 0.0022
     - 0.0128
     - 0.0112
     - 0.01
   * - steady current into VCTRL, worst of the three temperatures (nA)
     - 0.07
     - 0.19
     - -0.22
     - 0.15 at fast_hot
   * - offset weight at -40 / 27 / 105 C (1 = counted once)
     - 4.93 / 4.92 / 4.92
     - 4.14 / 4.66 / 4.84
     - 4.98 / 4.94 / 4.94
     -
   * - charge per volt of V_R - V_C at 25 ns, q_V (fC/V)
     - 67.0
     - 86.1
     - 60.5
     -
   * - capacitance on VCTRL (pF)
     - 0.193
     - 0.208
     - 0.178
     -
   * - OTA slew current (nA)
     - 334
     - 299
     - 345
     -

The steady charge is 0.024 to 0.042 fC a frame, above 0.015 fC, and what
survives the 27 C trim, its spread over temperature, is 0.002 fC at tt
and 0.011 to 0.013 fC at the outer corners, just above 0.01 fC. At
fast_hot q_V is 60.5 fC/V, so 0.011 fC is about 0.2 mV of V_C, or 0.03% of
f. The steady current into VCTRL, nearly all the OTA's systematic output
current, is -0.22 nA at fast_hot against 0.15 nA. The offset weight moves
by 0.7 over temperature at slow_cold (4.14 to 4.84), because INN returns
slowly after INT through the cold input switches. The feed-forward
capacitor raised the weight by about 0.2 and lowered q_V by about 5%
against the OTA before it (doc/blocks/ota.rst). These stand in
signoff/pending (integrator-park).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VC, VR
     - in
     - held V_C from the RC network, V_R from the divider
   * - INT, INT_B
     - in
     - integrate phase and its complement from the phase generator
   * - EN
     - in
     - high to run; low clamps VCTRL to VSS
   * - INP, INN
     - out
     - the OTA's inputs
   * - OUT
     - in
     - the OTA's output
   * - VCTRL
     - inout
     - C_INT, the VCO's control voltage
