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
there, which against the OTA's 0.35 pF of input capacitance left INP and
INN with a memory of many frames and caused a 25% overshoot at slow_cold
(doc/failures/slow_cold_overshoot.rst). At 1 um the pair is 0.17 MOhm. V_C goes to
the inverting input because f rises with VCTRL: a slow VCO leaves V_C below
V_R, the OTA sources current and VCTRL rises.

The OTA's output stays on C_INT through MON/MOP whenever EN is high. We
first connected it during INT only, with a buffer parking OUT at VCTRL
between INTs, so that the offset would count once (design review R24). The
OTA settles over 50 to 100 ns, far longer than the 25 ns of INT, so it
delivered only 11 to 14% of its charge in INT and the offset counted about
eight times (doc/failures/integrator_offset_weight.rst). With the output
on C_INT all frame the whole response lands there, and the offset counts
about five times (offset_weight below). Its drift over temperature is what
survives the 27 C trim: the ota_offset run gives a sigma of 0.069 mV from
-40 to 105 C (30 samples, tt), which at a weight of 5 is 0.35 mV of V_C, or
about 0.08% of f per sigma against the 0.1% allowed.

With EN low, EN_B turns on the clamp MK from VCTRL to VSS and opens
MON/MOP. MK is a thick-oxide NMOS (sg13_hv_nmos, 0.3 um by 0.45 um): with
its gate at 0 V and 0.55 V across it, it leaks 15 pA at the fast corner and
105 C, against 0.65 nA for a thin-oxide switch of 0.3 um by 0.13 um, so it
needs no inner node held at VCTRL (design review R22). Its on-resistance of
about 20 kOhm at 1.08 V of gate drive clamps C_INT within tens of
nanoseconds. The stacked thin-oxide clamp it replaces needed a buffer to
hold its inner node, and that buffer swung across VCTRL in the loop
(doc/failures/park_buffer_swing.rst).

C_INT is a 27 um by 27 um cap_cmim (1.09 pF) from VCTRL to VSS, 1.08 to
1.30 pF on VCTRL in all (cvctrl_pf below). It is sized by the slew from
the floor rather than by the loop gain. Because the OTA's output is on
C_INT all frame, it sources its full slew current (0.8 to 0.9 uA) for the
whole 200 ns frame at the floor, and with 0.27 pF one frame moved VCTRL by
about 0.4 V, past lock: FOUT ran 37% fast 0.8 us after EN in a loop_sign
run at tt. At 1.1 pF one frame moves VCTRL by 0.12 to 0.17 V, less than
the distance from the floor to lock (design review R20).

Loop gain
~~~~~~~~~

The loop gain per frame is

    g = (Gm T_INT / C) (V_R / (R0 C0)) T_VCO^2 K_VCO C0 / (C0 + C_in)

with T_INT = T_VCO, R0 C0 = T_VCO / ln 2 and V_R = VDD / 2. With the OTA's
Gm from ota_dc (6.05, 6.49 and 5.49 uS), C0/(C0 + C_in) of about 0.83, the
capacitance on VCTRL from integrator_park and K_VCO of 80 MHz/V, g is
about 0.10 at tt, 0.14 at slow_cold and 0.07 at fast_hot. That is below the
plan's 0.25 to 0.7, which a larger g would reach only with a smaller C_INT
and a jump past lock in the slew. The lock bench's lock times give the
loop's real settling. With the 1 um switches, C_INT of 0.9, 0.75 and
0.55 pF settled faster and held lock_drift at every corner, but overshot
at slow_cold by 1.5, 3.3 and 7.9%, because the OTA goes on sourcing for
four to five frames after it leaves slew (doc/failures/cint_slew_recovery.rst),
so C_INT stays at 1.09 pF.

Results
-------

integrator_park at each corner (``signoff sim signoff/omega_timebase.toml
integrator_park --corner C``, schematic, with the first OTA, the 1 um
input switches and the thick-oxide clamp). The charge per frame is taken at
V_C = V_R and includes the OTA's systematic offset, which the loop balances
like any other charge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Budget
   * - charge into C_INT per frame, -40 / 27 / 105 C (fC)
     - 0.0326 / 0.0372 / 0.0346
     - 0.0530 / 0.0416 / 0.0347
     - 0.0630 / 0.0622 / 0.0422
     - 0.015
   * - spread of the three (fC)
     - 0.0046
     - 0.0183
     - 0.0208
     - -
   * - steady current into VCTRL, worst of the three temperatures (nA)
     - -0.18
     - 0.11
     - -0.40
     - 0.15 at fast_hot
   * - offset weight (1 = counted once)
     - 5.33
     - 4.11
     - 5.52
     -
   * - capacitance on VCTRL (pF)
     - 1.14
     - 1.25
     - 1.03
     -
   * - OTA slew current (nA)
     - 794
     - 676
     - 886
     -

The 1 um switches put a steady 0.03 to 0.06 fC into C_INT each frame, four
times the budget, where the 0.15 um switches had put -0.015 to 0.022 fC
(doc/failures/slow_cold_overshoot.rst has why they went). What survives
the 27 C trim is the spread over temperature: 0.021 fC at fast_hot, which
shifts V_C by about 0.2 mV, or 0.035% of f, about what the narrower
switches left (0.031 fC). The steady current into VCTRL is nearly all the
OTA's systematic offset current. Both stand in signoff/pending with the
OTA's output range.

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
