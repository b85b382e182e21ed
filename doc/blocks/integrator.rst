Integrator
==========

The integrator contains the input switches of the OTA, the 1.5 pF
integrating capacitor C_INT and the enable clamp. The OTA itself is a
separate cell, and its INP, INN and OUT pins meet the integrator's pins of
the same names at the top level.

Design
------

During INT the switch pair MSCN/MSCP puts V_C on INP. Outside INT, MSRN/MSRP
puts V_R there instead. INN sits on V_R all the time through MINN/MINP, an
always-on copy of the same switch, so both inputs see the same resistance and
junction leakage. V_C reaches the non-inverting input, so a fast VCO (V_C
above V_R) raises VCTRL and slows the ring down.

C_INT is a 31.6 um by 31.6 um cap_cmim (1.5 pF) from VCTRL to VDD. The top
plate is on VCTRL and the bottom plate, with its substrate parasitic, on
VDD. VCTRL drives the gate of a PMOS whose source is at VDD, so a supply step
moves VCTRL with it and the VCO current stays put.

Parking
~~~~~~~

We keep the OTA output on C_INT all the time. Outside INT both inputs are on
V_R, so the OTA delivers only its zero-input current, and there is no
per-frame output switch whose injection or floating output could dump charge
into C_INT. The output switch MON/MOP is controlled by EN and stays closed
while the loop runs.

This scheme has three costs.

* Offset. The OTA's random offset is integrated for the whole 100 ns frame
  instead of the 25 ns of INT (the phase generator gives INT one CK period),
  so the loop settles at V_C - V_R = -4 Vos rather than -Vos. Each mV of
  V_C - V_R is worth about 0.24% of f at 27 C, so sigma(Vos) = 0.89 mV
  moves f0 by about 0.85% (one sigma), which the f0 trim removes. What is
  left is the drift of Vos over temperature, which counts four times as
  well.
* Power. None, because no park buffer is needed.
* Charge injection. Only the INP switches toggle. Each is a complementary
  pair with equal N and P widths (0.5 um, minimum L), so the overlap and
  channel charges of the two devices largely cancel, and the switch turning
  on absorbs about what the other one releases. Unequal widths (1 um and
  2 um) cost -0.2 fC a frame (see
  doc/failures/integrator_switch_injection.rst).

Enable clamp
~~~~~~~~~~~~

With EN low, EN_B (from the MIN/MIP inverter) turns on the stacked clamp MK1
and MK2, which pulls VCTRL to VSS, and opens the output switch. This is how
every lock starts. While EN is high, MKP lifts the middle node MID to VDD.
MK1's source is then VCTRL and its gate is at VSS, so its Vgs is negative
and its channel leakage drops far below a femtoampere in the model. A plain two-high stack at Vgs = 0
leaked 0.24 nA at fast_hot (see doc/failures/clamp_leakage.rst).

Loop gain
~~~~~~~~~

The loop-sign run puts V_C 10 mV above V_R and measures the charge per
frame, which already includes charge sharing with the OTA's 0.35 pF input and
the finite switch settling. With INT of 25 ns it is 1.17 fC at tt. With
R0 C0 = 36 ns, T_VCO = 25 ns, the measured K_VCO (-93, -61 and -98 MHz/V at
tt, slow_cold and fast_hot, vco_tune) and the frame charge in place of
Gm T_INT (V_C - V_R), the loop gain per update is about 0.08 at tt, 0.06 at
slow_cold and 0.08 at fast_hot, below the 0.1 that the plan asks. Halving
C_INT to raise it made the loop overshoot at tt
(doc/failures/cint_overshoot.rst), so C_INT stays at 1.5 pF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V, also the bottom plate of C_INT
   * - VSS
     - supply
     - ground
   * - VC
     - input
     - held C0 node from the RC network
   * - VR
     - input
     - divider output, about VDD/2, about 50 kohm
   * - INT
     - input
     - high during the INT period of each frame
   * - INT_B
     - input
     - complement of INT
   * - EN
     - input
     - high to run, low clamps VCTRL to VSS
   * - INP
     - output
     - to the OTA's INP
   * - INN
     - output
     - to the OTA's INN
   * - OUT
     - input
     - from the OTA's OUT
   * - VCTRL
     - inout
     - control voltage to the VCO, top plate of C_INT

Results
-------

All figures come from the schematic netlists of the integrator and the OTA
with ``signoff sim signoff/omega_timebase.toml integrator_park --corner
CORNER``. The bench takes about 8 s per corner. VC and VR are both fed from
one V_R source, VR through 50 kohm and VC through 50 kohm onto 1 pF, and INT
and INT_B come from sg13g2_inv_1 cells driven by a 100 ns pulse that is high
for 25 ns, as the phase generator's INT is. VCTRL starts
at VDD/2 with 30 fF of wire and VCO gate load. The charge per frame is the
change of VCTRL from frame 4 to frame 24 times 1.528 pF, divided by 20. The
leakage is taken with INT held low for 1 us at the corner's own temperature,
and it includes the OTA's zero-input current, which is most of it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - park_charge_fc_m40
     - 0.017
     - 0.019
     - 0.011
     - 0.05 or less
   * - park_charge_fc_27
     - 0.008
     - 0.012
     - -0.003
     - 0.05 or less
   * - park_charge_fc_105
     - -0.003
     - 0.009
     - -0.025
     - 0.05 or less
   * - park_charge_fc_worst
     - 0.017
     - 0.019
     - -0.025
     - 0.05 or less
   * - leak_na
     - 0.045
     - -0.095
     - 0.361
     - 0.5 or less at fast_hot
   * - clamp_leak_na
     - 2e-11
     - 5e-17
     - 3e-8
     -
   * - sign_charge_fc (V_C 10 mV above V_R)
     - 1.17
     - 1.40
     - 1.09
     - positive
   * - sign_ok
     - 1
     - 1
     - 1
     - 1

A positive charge raises VCTRL. The bench also prints vctrl_begin_v,
vctrl_end_v and clamp_a, the raw measurements behind these figures.

Open items
----------

The leakage at fast_hot (0.36 nA) is the OTA's systematic output current
with VCTRL at VDD/2. It would change if the lock point of VCTRL at fast_hot
is far from mid-range. The park figures are for zero input with no mismatch,
and a real part adds Gm Vos T_frame (about 0.5 fC a frame per mV of random
offset), which the loop removes by moving V_C as described above.
