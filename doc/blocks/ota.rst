OTA
===

The OTA is a single-stage folded cascode with a PMOS input pair. During INT
the integrator puts V_C on its inverting input INN and V_R on INP, and the
output current goes onto C_INT. What we need from it is a steady Gm, a small
offset that hardly drifts, and a high output resistance over the whole VCTRL
range, more than speed or swing at its inputs.

Design
------

The input pair M1/M2 is 40 um by 2 um of PMOS per side in 5 um fingers, with
its bulk on the tail. It runs in weak inversion at about 0.28 uA per side and
has no degeneration, so Gm follows 1/T. The spread stays inside +-30% of the
typical 8.5 uS anyway, and we get gain and a lower offset in return. The
finger width matters in this kit: one 40 um finger needs 90 mV more
source-gate voltage than 5 um fingers, which starves the tail at 1.08 V
(doc/failures/ota_finger_width.rst).

The pair folds into the NMOS sinks MN1/MN2 (7 fingers of 2/20 um) and the
short, wide cascodes MC1/MC2. On the output side a single PMOS, MPO, sits
between OUT and VDD. MPD/MPO form a simple mirror with L = 30 um, which sets
the gain. Below OUT, MC2 is a regulated cascode: MA1 to MA4 hold F2 at FT and
drive MC2's gate. A plain cascode on the NMOS side gave only 65.5 dB at
ss_hot_low, because a long-L NMOS here has gm/gds of 50 to 100
(doc/failures/ota_nmos_cascode_gain.rst).

All bias comes from the IBIAS diode MB, which stays as it was because the VCO
mirrors it too. MNB copies IBIAS into MPB, 16 fingers of 4/10 um, and every
PMOS copy uses that unit finger: MPR (one) feeds the sink reference MNR, MPC
(eight) the cascode bias, MTA (one) the regulating amplifier. The tail MT is
mirrored from MPT, whose current comes from MNT and MCR, a replica of one sink
finger and of the cascode at the fold voltage. The tail therefore tracks the
sinks, and each output branch carries 3/7 of a sink's current (0.21 uA at tt)
at every corner (doc/failures/ota_output_branch_current.rst).

The cascode gate VCN is the diode MNCB at 16 times the cascodes' current
density, standing on the 90 mV of RCB. The density step grows with
temperature like the sinks' saturation voltage and the resistor adds a fixed
part, so F1 and F2 sit 52 to 74 mV above the sinks' vdss at every corner and
crossing.

MCAP is about 1 pF of PMOS in accumulation from the tail to VDD. It holds the
tail during INT, so the step on INN reaches OUT through M2 and MC2 alone
instead of half of it waiting for the slow mirror MPD/MPO. In an ideal-switch
run at tt it raised the charge delivered within INT from 26% to 40% of
Gm T_INT (V_R - V_C). The integrator's own figure is in
doc/blocks/integrator.rst.

Output range
~~~~~~~~~~~~

The rule is that every device keeps 50 mV over the model's vdss. PSP's vdss
does not drop below about 4 kT/q in weak inversion: 0.08 V at slow_cold,
0.10 V at tt and 0.13 V at fast_hot. Two stacked devices therefore need
2 (vdss + 50 mV) from their rail, which is 0.26, 0.30 and 0.36 V at the three
corners. A single NMOS below OUT would reach 0.25 V but leaves 40 to 45 dB of
gain. The PMOS has gm/gds of 500 to 700, so we put the single device on top,
where the range reaches VDD - 0.17 to VDD - 0.225 V. On the bottom we keep
the cascode and bias the fold nodes to track the sinks, which brings the low
end to within 40 to 50 mV of the limit above.

Offset
~~~~~~

From Pelgrom (A_VT of 3.9 mV um for NMOS and 2.2 mV um for PMOS) the pair
gives 0.35 mV and the sinks, referred through gm_sink/Gm, about 0.3 mV. The
mirror MPD/MPO and the regulating amplifier add little. Every device runs in
weak inversion and the pair has no resistors, so the offset hardly moves with
temperature. The systematic offset is below 0.03 mV at every corner with OUT
at VDD/2. The input capacitance at INN is 145 to 175 fF (an ac run of
the OTA alone at 1 MHz, scratch deck), so C0/(C0 + C_in) is about 0.83 with C0 = 0.8 pF.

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
     - ground
   * - INP
     - input
     - non-inverting input, V_R
   * - INN
     - input
     - inverting input, V_C during INT, otherwise V_R
   * - OUT
     - output
     - current output, on C_INT during INT and parked otherwise
   * - IBIAS
     - input
     - 1 uA sunk into the diode MB, which the VCO also mirrors

Results
-------

All figures come from the schematic netlist with ``signoff sim
signoff/omega_timebase.toml ota_dc --corner CORNER``, and at the crossings
with ``signoff sim crossings/omega_crossings.toml ota_dc --corner CORNER``.
The offset is the systematic one with OUT at VDD/2, and the supply current
includes the 1 uA bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - gm_us
     - 8.53
     - 10.00
     - 7.26
     - 8.5 +-30%
   * - gain_db
     - 73.1
     - 72.6
     - 71.4
     - 66 or more
   * - vos_mv (systematic)
     - -0.007
     - -0.014
     - -0.020
     - small
   * - idd_ua
     - 3.95
     - 3.77
     - 4.11
     - 5 or less
   * - out_low_v
     - 0.35
     - 0.305
     - 0.40
     - 0.25
   * - out_high_v
     - 1.005
     - 0.91
     - 1.095
     - VDD - 0.25
   * - sat_margin_mid_mv
     - 64
     - 68
     - 58
     - 50
   * - diode_margin_mv
     - 98
     - 190
     - -10
     -

.. list-table::
   :header-rows: 1

   * - Crossing
     - gm_us
     - gain_db
     - vos_mv
     - idd_ua
     - out_low_v
     - out_high_v
   * - ss_hot_low
     - 6.58
     - 70.1
     - -0.029
     - 3.87
     - 0.405
     - 0.855
   * - ff_cold_low
     - 10.72
     - 72.6
     - -0.008
     - 3.92
     - 0.295
     - 0.91
   * - sf_typ
     - 8.50
     - 73.0
     - -0.008
     - 3.95
     - 0.35
     - 1.005
   * - fs_typ
     - 8.56
     - 73.1
     - -0.005
     - 3.96
     - 0.35
     - 1.00
   * - ss_bcs_cold_low
     - 9.93
     - 72.6
     - -0.018
     - 3.77
     - 0.29
     - 0.91
   * - ff_wcs_cold_low
     - 10.80
     - 72.6
     - -0.003
     - 3.93
     - 0.315
     - 0.91

Gm spans 6.58 to 10.80 uS, -23% to +27% of the typical 8.53 uS. The top of
the range is VDD - 0.17 to VDD - 0.225 V everywhere. out_low_v and out_high_v
bound the output range over which every device whose drain moves with OUT
keeps 50 mV over vdss. Diode-connected devices are reported apart
(diode_margin_mv; at fast_hot it is the sink reference MNR, whose Vgs of
0.11 V is below its vdss, as for any diode in weak inversion there), and the tail capacitor MCAP
is left out.

Offset runs
~~~~~~~~~~~

``signoff sim signoff/omega_timebase.toml ota_offset --corner tt --samples 30``
runs 30 fixed-seed mismatch samples of the schematic. For each sample the
bench holds OUT at VDD/2, finds the INN step that nulls the output current at
27, -40 and 105 C (``set temp`` in the deck, at tt's 1.2 V), and prints
vos_mv at 27 C and vos_drift_mv, the offset at 105 C less that at -40 C.

.. list-table::
   :header-rows: 1

   * - Figure (tt, 30 samples)
     - sigma
     - range
     - Row limit
   * - vos_mv
     - 0.585
     - -1.40 to 1.22
     - 1 (ota_offset)
   * - vos_drift_mv
     - 0.046
     - -0.13 to 0.06
     - 0.3 (ota_offset_drift)

Open items
----------

The bottom of the output range misses 0.25 V at every corner and crossing
(0.29 to 0.405 V). With two stacked devices under the rule the limit is 0.26
to 0.36 V, as shown above, so the 0.25 V asked for cannot be met with a
cascode, and without one the gain is 20 dB short. The VCO's lock points
start at 0.35 V, so at fast_hot and ss_hot_low the lowest ones may lie up to
55 mV below out_low_v, where every device is still saturated but with less
than 50 mV to spare.

Within the 25 ns of INT the OTA delivers only a fraction of
Gm T_INT (V_R - V_C), because its fold node, its tail and its mirror settle
in 10 to 100 ns at these currents. The integrator's bench measures what this
does to the weight of the offset (doc/blocks/integrator.rst).
