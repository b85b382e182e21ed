Integrator
==========

The integrator holds the OTA's input switches, the output and park switches,
the park buffer, C_INT and the enable clamp. The OTA is a separate cell, and
its INP, INN and OUT pins meet the integrator's pins of the same names at the
top level.

Design
------

During INT the switch pair MSCN/MSCP puts V_C on INN, and outside INT
MSRN/MSRP put V_R there. INP sits on V_R through the same four switches
(MSPN to MSQP), so that both inputs get the same kicks at every edge. All
input switches are minimum size with equal NMOS and PMOS widths. V_C goes to
the inverting input because f rises with VCTRL: a slow VCO leaves V_C below
V_R, the OTA sources current and VCTRL rises.

The OTA's output reaches C_INT only during INT, through MON/MOP. Outside INT
MPN/MPP park it on PARK, which a unity-gain buffer holds at VCTRL's voltage.
The OTA's current outside INT then goes into the buffer, and when OUT
reconnects it is already at VCTRL, so it dumps next to no charge. We chose
this over gating the OTA's output branch because the OTA's port list has no
INT input. The buffer is two-stage (MB1/MB2 on the mirror MBL1/MBL2, then
MBO with the Miller capacitor CC), because a single stage left several mV of
error (doc/failures/integrator_park_buffer.rst). It follows VCTRL within
0.1 mV from 0.35 V to VDD - 0.35 V at the three corners (0.5 mV at 0.85 V
and slow_cold's 1.08 V). MBR, a long PMOS with its gate on EN_B, biases
it with 50 to 100 nA, so the buffer draws about 0.3 uA and stops when EN is
low. CP (150 fF) keeps the switch kicks on PARK small.

INT comes one inverter after INT_B. Left alone, that skew made the switches
gated by INT dump their charge into VCTRL at one edge and into PARK at the
other (doc/failures/integrator_switch_skew.rst). The output and park
switches therefore take INT_B through MTDN/MTDP, an always-on transmission
gate with L = 1 um that delays it by about an inverter. This L is the one
trimmed value in the cell: it balances the -40 C and 105 C park charge at
fast_hot.

With EN low, EN_B turns on the stacked clamp MK1/MK2 from VCTRL to VSS, and
INT is low, so the output switch is open. While EN is high the clamp's inner
node is PARK, at VCTRL's voltage, so MK1 has no voltage across it and its
gate is 0.3 V or more below its source.

C_INT is a 13.4 um by 13.4 um cap_cmim (0.27 pF) from VCTRL to VSS. With the
buffer's input gate, the switches and 30 fF of VCO gate and wire, VCTRL
carries 0.32 to 0.38 pF (cvctrl_pf below).

Loop gain
~~~~~~~~~

The loop gain per frame is

    g = (Gm T_INT / C) (V_R / (R0 C0)) T_VCO^2 K_VCO C0 / (C0 + C_in)

with T_INT = T_VCO, R0 C0 = T_VCO / ln 2 and V_R = VDD / 2. Here Gm comes
from ota_dc, C_in (145 to 175 fF) from an ac run of the OTA at INN (a scratch
deck at 1 MHz), C0 is 0.8 pF and C
is the whole capacitance on VCTRL from integrator_park. Nominal lock is at
T_VCO = 25.0, 30.1 and 20.4 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - C0/(C0 + C_in)
     - C (pF)
     - g, K_VCO 60 MHz/V
     - g, 80 MHz/V
     - g, 110 MHz/V
   * - tt
     - 8.53
     - 0.84
     - 0.350
     - 0.32
     - 0.43
     - 0.58
   * - slow_cold
     - 10.00
     - 0.85
     - 0.378
     - 0.46
     - 0.61
     - 0.84
   * - fast_hot
     - 7.26
     - 0.82
     - 0.323
     - 0.21
     - 0.28
     - 0.39

At 80 MHz/V g stays between 0.25 and 0.7. g scales with K_VCO / C, so once
the VCO's K_VCO is measured at each corner C_INT can be resized from this
table. The spread from fast_hot to slow_cold is a factor of 2.2, mostly
T_VCO^2 and Gm.

This formula assumes that the OTA delivers Gm T_INT (V_R - V_C) during INT.
It delivers much less (see Open items): the charge per frame that
integrator_park measures for 10 mV of V_R - V_C gives an effective g of
0.055 at tt, 0.090 at slow_cold and 0.042 at fast_hot with 80 MHz/V.

In the slew from a 20 MHz floor INT lasts 50 ns, and the OTA's largest
current during INT (slew_current_na) moves VCTRL by I_slew 50 ns / C per
frame: 32 mV at tt, 28 mV at slow_cold and 37 mV at fast_hot. Lock lies
(f_lock - 20 MHz) / K_VCO above the floor, which is 250, 165 and 363 mV at
80 MHz/V and 182, 120 and 264 mV at 110 MHz/V, so the first frames cannot
jump past lock (design review R20).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground, also the bottom plate of C_INT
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
     - complement of INT, one inverter earlier
   * - EN
     - input
     - high to run, low clamps VCTRL to VSS
   * - INP
     - output
     - to the OTA's INP, always V_R
   * - INN
     - output
     - to the OTA's INN, V_C during INT, otherwise V_R
   * - OUT
     - input
     - from the OTA's OUT, on VCTRL during INT, on PARK otherwise
   * - VCTRL
     - inout
     - control voltage to the VCO, top plate of C_INT

Results
-------

All figures come from the schematic netlists of the integrator and the OTA
with ``signoff sim signoff/omega_timebase.toml integrator_park --corner
CORNER`` (about 3 minutes per corner), and at the crossings with ``signoff
sim crossings/omega_crossings.toml integrator_park --corner CORNER``.

The bench feeds VR through 50 kohm and VC through 50 kohm onto 0.8 pF, both
from one V_R source, and drives INT and INT_B from sg13g2_inv_1 cells with a
100 ns frame in which INT lasts 25 ns. VCTRL starts at VDD/2 with 30 fF of
VCO gate and wire. A 10 nA, 1 us test current first measures the capacitance
on VCTRL (cvctrl_pf), and every charge is that capacitance times the change
of VCTRL over frames 5 to 24, divided by 20. The INT edges get windows from
2 ns before to 8 ns after each edge, and the parked part is the rest of the
frame outside INT. The leakage is taken with INT held low for 1 us. Both
are taken at -40, 27 and 105 C, and the worst is printed. The loop-sign,
offset and slew runs are at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - park_charge_fc_m40
     - 0.0036
     - -0.0002
     - 0.0134
     - 0.015 or less
   * - park_charge_fc_27
     - -0.0003
     - -0.0036
     - -0.0031
     - 0.015 or less
   * - park_charge_fc_105
     - -0.0028
     - -0.0032
     - -0.0144
     - 0.015 or less
   * - park_charge_fc_worst
     - 0.0036
     - -0.0036
     - -0.0144
     - 0.015 or less
   * - park_edges_fc at the worst temperature
     - 0.0010
     - -0.0014
     - -0.0096
     -
   * - park_outside_fc at the worst temperature
     - 0.0002
     - 0.0000
     - -0.0005
     -
   * - leak_na (worst of three temperatures)
     - 0.0017
     - 0.0014
     - 0.0024
     - 0.15 or less at fast_hot
   * - cvctrl_pf
     - 0.350
     - 0.378
     - 0.323
     -
   * - sign_charge_fc (V_C 10 mV below V_R)
     - 0.230
     - 0.314
     - 0.221
     - positive
   * - offset_weight
     - 9.4
     - 7.8
     - 7.9
     - 1
   * - slew_current_na
     - 225
     - 214
     - 240
     -

A positive charge raises VCTRL. What is neither at the edges nor outside INT
is the OTA's own current during INT. The leakage is tiny because OUT and the
clamp's inner node both sit at VCTRL's voltage, so neither the output switch
nor MK1 has a voltage across it.

At the crossings (same bench, schematic):

.. list-table::
   :header-rows: 1

   * - Crossing
     - park_charge_fc_worst
     - leak_na
     - sign_charge_fc
     - offset_weight
     - slew_current_na
   * - ss_hot_low
     - -0.0037
     - 0.0015
     - 0.225
     - 4.4
     - 243
   * - ff_cold_low
     - -0.0144
     - 0.0019
     - 0.380
     - 7.9
     - 229
   * - sf_typ
     - -0.0042
     - 0.0019
     - 0.202
     - 10.9
     - 220
   * - fs_typ
     - 0.0040
     - 0.0015
     - 0.277
     - 7.7
     - 230
   * - ss_bcs_cold_low
     - -0.0047
     - 0.0015
     - 0.303
     - 8.2
     - 223
   * - ff_wcs_cold_low
     - -0.0132
     - 0.0019
     - 0.388
     - 7.7
     - 227

The park charge and leakage loop over -40, 27 and 105 C at the crossing's
process and supply, so ss_hot_low repeats slow_cold there. Its other figures
are at 105 C, where the OTA settles faster and the offset counts 4.4 times.
The bench also prints its raw VCTRL readings (v_a to v_d, dv_e, dv_o).

Open items
----------

The offset counts about eight times, not once (offset_weight, and
doc/failures/integrator_offset_weight.rst). The OTA delivers only 11 to 14%
of Gm T_INT (V_R - V_C) within INT, while its offset current counts in full.
For the same reason the effective loop gain is about an eighth of the table
above, and the park charge and leakage each move V_C by about eight times
what the budget assumed (0.015 fC is about 0.65 mV of V_C at tt, not
0.08 mV). The OTA's drift is small (sigma 0.046 mV, doc/blocks/ota.rst), but
weighed eight times it is about 0.4 mV per sigma, more than the 0.3 mV that
the ota_offset_drift row allows for a weight of one. The population and
temperature rows should be checked on the loop.

The park charge at fast_hot is -0.0144 fC at 105 C and 0.0134 fC at -40 C,
within 1 aF of the limit on either side, and it is balanced by the length of
MTDN/MTDP. A corner that moves the two clocks apart by a few ps more will
miss.

The random offset of the park buffer (about 1 mV per sigma from MB1/MB2)
times the 15 fF on OUT is another 0.015 fC per sigma of charge per frame. It
is trimmed at 27 C like the OTA's and drifts little, but the ota_offset runs
do not include it.
