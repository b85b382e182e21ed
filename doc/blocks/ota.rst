OTA
===

The OTA is a single-stage folded cascode with a degenerated NMOS input pair.
It turns V_R - V_C into a current that the integrator collects on C_INT all
frame, so we care about a steady Gm, a small offset, high output resistance and
no memory from one frame into the next. Its output comes from the INN side of
the pair only. The INP side does not drive a mirror but servoes the tail, and
that is what the rest of this note explains.

Design
------

The pair M1, M2 (20 um by 5 um, about 0.15 uA each) has 78 kOhm of rppd (R1,
R2) in each source. Each side folds into a PMOS source (MP1, MP2, 0.34 uA)
and a weak-inversion PMOS cascode (MC1, MC2). Below the cascodes sit NMOS
sinks (MN1, MN2, 0.2 uA) under NMOS cascodes (MN3, MN4). On the output side
that is the ordinary folded cascode: OUT gets MP2's current less M2's and
MN2's.

On the INP side the cascode MC1 feeds the node X1, where MN3 and MN1 take the
sink current. X1 drives the gate of the tail MS, a thick-oxide NMOS. If M1
carries less than MP1 minus MN1, X1 rises and MS pulls more tail, and the
reverse. So the loop holds M1 at I(MP1) - I(MN1), and M2 at the same current
when INP = INN. Three things follow.

- The offset comes only from the pair and from static, matched pairs of
  sources (MP1/MP2, MN1/MN2). Their gates are bias nodes that carry no signal,
  so they can be as large as the offset needs. MS and the cascodes sit inside
  the loop and need no matching. The old NMOS mirror could not be both matched
  and fast at the halved Gm (doc/failures/ota_halved_tail_mirror.rst).
- With the loop closed the INP side's share of the signal reaches OUT through
  the tail, so Gm is the full degenerated Gm of one device (3.2 uS at tt).
  Through the loop alone that share arrives about 30 ns after the INN side's
  share, so CFF (66 fF from INN to X1) steps X1, and with it the tail, as
  INN moves.
- No folding branch turns off. The folding sources carry 1.21 to 1.26 times
  the tail at every corner and crossing, and in the slew from the floor
  (INN 0.3 V low) M2 is off while the loop holds M1, so F1 and F2 stay put.

In the slew the output delivers about two thirds of the tail for each INT.
During the INT M1 carries the whole tail, and INN's 0.3 V step pulls X1 down
through CFF, which cuts the tail for part of the INT. After the INT the low
tail starves M2 until the loop recovers. Each slewing frame carries 5.1 to
5.8 fC (8.1 to 8.4 fC without CFF), so the loop slews its VCTRL about a third
slower from power-up and locks 0.3 to 0.8 us later than without CFF.

The sink gate VNB is a diode (MNX, four units at the sinks' L) fed by MPX, two
folding sources, so the sinks track the folds and each pair device stays at
about 45% of the fold current over the corners. VCP is a long PMOS diode
(MPCP) fed from IBIAS, and VCN a long NMOS diode (MNCN) fed by MPCN. The 1 uA
diode MB is unchanged, because the VCO copies its gate voltage. A cap_cmim of
54 fF on X1 sets the loop's phase margin. Smaller values rang, and the slew
frames alternated in charge. CFF needs about twice CC for the tail to follow
INN within the INT (doc/failures/ota_late_charge.rst).

VNB carries about 770 um2 of gate. The offset fixes the sinks' area, and a
diode at the sinks' current density adds area in proportion to its current,
so we can only make VNB settle faster with more diode current. MNX and MPX
carry 0.68 uA, four times the first value, and the PB diode (MPB, MNPB)
runs on 0.96 uA, because VNB follows PB and PB had become the slower node
with MPX's larger gate on it. After the supply ramp VNB is within 1 mV of its
final value by 5 us at every corner (doc/failures/ota_vnb_settling.rst).

At power-up VNB still lags the folds, and while the sinks are weak X1 rises
to the top of its range and the tail pulls the pair into triode. The
follower MSU charges VNB during the ramp. Its gate G is a diode stack (MKD
on MKR) fed by MKP from PB, small enough to follow the ramp. MKR is short,
so H sits 45 to 100 mV below VNB over the corners, and MSU fades out as VNB
comes near and carries about 25 nA in normal operation. G is a diode node,
so VNB cannot lift it. The first kick drove MSU from a floating node, which
VNB did lift, and it ran away at slow_cold
(doc/failures/ota_kick_runaway.rst, doc/failures/ota_start_after_en.rst).

The input capacitance is the Cgg of M2, 138 to 143 fF (cin_ff of ota_dc),
plus CFF's 66 fF to X1, which moves with INN, against 350 fF in the first
OTA. With CFF the OTA's offset counts 4.1 to 5.0 times at V_C
(offset_weight of integrator_park) against 4.1 to 4.8 without.

Schematic
---------

.. code-block:: text

          VDD ---+---------+---------+--------- (PB: MPB diode, MP1, MP2, MPX)
                 |         |         |
                MP1       MP2       MPX --> VNB (MNX diode, MN1, MN2 gates)
                 |F1       |F2
     INP -- M1 --+         +-- M2 -- INN
            |   MC1       MC2  |
            R1   |X1       |OUT R2
            +----|---------|---+
            |   MN3       MN4         VCP: MNCP -> MPCP diode
     TAIL   MS   |Y1       |Y2        VCN: MPCP copy MPCN -> MNCN diode
   (gate X1)|   MN1       MN2         start-up: MSU from G onto VNB
           VSS   |         |          G: MKP into MKD on MKR
                VSS       VSS         CC: 54 fF from X1 to VSS
                                      CFF: 66 fF from INN to X1

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L, um)
     - Role
   * - M1, M2
     - 20/5
     - input pair, 100 um2 each for 0.55 mV pair sigma
   * - R1, R2
     - rppd 0.5/150
     - degeneration, holds Gm within 10% over the corners
   * - MS
     - hv NMOS 1.6/1
     - servoed tail; thick oxide puts X1 at 0.5 to 0.7 V with 3 fF of gate
   * - MP1, MP2 (MPB, MPX)
     - 9/21 (2.2/4 x 2, 4.5/21 x 4)
     - folding sources, 189 um2 for offset; PB diode on 0.96 uA
   * - MC1, MC2
     - PMOS 4/1
     - cascodes, weak inversion
   * - MN3, MN4
     - 4/8
     - cascodes, L = 8 um for gain at fast_hot
   * - MN1, MN2 (MNX)
     - 3.6/38 (3.3/38 x 4)
     - sinks, 137 um2 for offset; sink diode on 0.68 uA
   * - CC, CFF
     - cap_cmim 6/6, 6.6/6.6
     - servo compensation, feed-forward from INN
   * - MSU, MKD (MKR, MKP)
     - 1/1 (3.3/8, PMOS 0.55/4)
     - start-up follower and its diode stack on about 0.14 uA

Results
-------

All figures are from the schematic netlist of design/ota.sch as in this
working tree, with ``signoff sim signoff/omega_timebase.toml BENCH --corner
CORNER`` (crossings with crossings/omega_crossings.toml). The supply current
includes the 1 uA bias. ota_dc takes about 2 s per corner, ota_slew about
10 s and the lock bench about 17 minutes.

.. list-table:: ota_dc
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - gm_us
     - 3.18
     - 3.42
     - 2.86
     - within +-30% of tt
   * - gain_db
     - 68.9
     - 69.6
     - 67.2
     - 66 or more
   * - vos_mv (systematic)
     - 0.007
     - 0.057
     - -0.071
     -
   * - idd_ua
     - 3.92
     - 3.54
     - 4.23
     - 5 or less
   * - i_tail_na / i_fold_na / i_sink_na
     - 279 / 343 / 204
     - 250 / 303 / 178
     - 296 / 373 / 225
     - fold above tail
   * - i_tail_over_gm_mv
     - 87.7
     - 73.2
     - 103.4
     - about 80 or less at slow_cold
   * - out_low_v
     - 0.40
     - 0.32
     - **0.50**
     - V40 - 0.1 (0.44, 0.51, 0.44)
   * - out_high_v
     - 0.785
     - 0.745
     - 0.825
     - V40 + 0.1 (0.64, 0.71, 0.64)
   * - sat_margin_mid_mv
     - 84
     - 60
     - 51
     - 50
   * - diode_margin_mv
     - 120
     - 197
     - 28
     -
   * - cin_ff (Cgg of M2)
     - 139
     - 138
     - 143
     -

.. list-table:: ota_slew
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - follow_ns
     - 2.7
     - 2.5
     - 4.7
     - 25 or less
   * - memory_fc
     - -0.84
     - -0.72
     - -0.70
     - near zero
   * - charge_late_pct (40 MHz)
     - 2.7
     - 0.8
     - 6.4
     - 10 or less
   * - charge_late48_pct (48 MHz)
     - 5.3
     - 2.7
     - 9.8
     - 10 or less at fast_hot
   * - slew_charge_fc / slew_current_na
     - 5.58 / 223
     - 5.15 / 206
     - 5.85 / 234
     -
   * - steady_charge_fc (10 mV reversed)
     - -0.82
     - -0.89
     - -0.74
     -
   * - t_bias_us
     - 3.0
     - 3.0
     - 3.0
     - 3 or less

The first OTA on the same bench gave follow_ns of 414 / 514 / 317, memory_fc
of 20.8 / 14.7 / 17.2, charge_late_pct of 47 / 47 / 50 and t_bias_us of 4.8 /
4.9 / 4.3 (tt / slow_cold / fast_hot).

The mismatch run (``signoff sim signoff/omega_timebase.toml ota_offset
--corner tt --samples 30``, fixed seeds) gives sigma(Vos) of 0.912 mV and a
sigma of 0.057 mV for the offset's change from -40 to 105 C, against 0.881
and 0.056 mV with the first kick and the weaker sink diode. The devices
changed, so the same seeds draw a different set of samples, and Gm is 3%
lower. Runs with the mismatch left on one group at a time (same seeds,
scratch copies, before the start-up change) put the pair at 0.65 mV,
MP1/MP2 at 0.35 mV, MN1/MN2 at 0.52 mV and the cascodes at 0.04 mV, about
0.9 mV in quadrature.

The lock bench (``signoff sim signoff/omega_timebase.toml lock --corner
CORNER``, then 20 us from power-up, EN at 3 us, schematic; the bench now
runs 15 us) shows the start-up:

.. list-table:: lock
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - t_lock_us (after EN)
     - 2.73
     - 1.68
     - 3.20
     - 25 or less
   * - drift_pct_per_us (last 5 us)
     - -0.00006
     - -0.00030
     - 0.000003
     - +-0.001
   * - fout_peak_pct
     - 0.005
     - 0.006
     - 0.006
     - 0.5 or less

Without CFF the new start-up gave t_lock_us of 1.95, 1.36 and 2.47, and with
the first kick 1.50, 5.49 and 1.94.

.. list-table:: ota_dc at the crossings
   :header-rows: 1

   * - Crossing
     - gm_us
     - gain_db
     - i_tail_over_gm_mv
     - out_low_v / out_high_v
     - needed (V40 -+ 0.1)
   * - ss_hot_low
     - 2.57
     - **64.8**
     - 108
     - **0.485 / 0.595**
     - 0.508 / 0.708
   * - ff_cold_low
     - 3.80
     - 70.2
     - 70
     - 0.33 / 0.73
     - 0.34 / 0.54
   * - sf_typ
     - 3.11
     - 68.7
     - 87
     - 0.40 / 0.795
     - 0.438 / 0.638
   * - fs_typ
     - 3.24
     - 69.0
     - 88
     - 0.40 / 0.78
     - 0.44 / 0.64
   * - ss_bcs_cold_low
     - 3.63
     - 70.1
     - 69
     - 0.32 / 0.745
     - 0.404 / 0.604
   * - ff_wcs_cold_low
     - 3.57
     - 69.8
     - 74
     - 0.33 / 0.73
     - 0.437 / 0.637

Gm stays within -20% to +20% of its tt value over every corner and crossing.

ota_slew drives INP with V_R = VDD/2 and INN through 1 kOhm with 0.3 ns edges,
and holds OUT at 0.61 V (VDD of 1.08 V) or 0.54 V through an ammeter. The
supply ramps from 0 in 2 us with every node at 0 V, slew frames (INN 0.3 V
low for 25 ns of each 100 ns) run from 3 to 9 us and reversed frames (10 mV
high) from 9 to 10.5 us, and single linear INTs of +-10 mV at 40 and 48 MHz
follow from rest. follow_ns runs from the first reversed INT to the last
sample that is not yet sinking in the first INT that ends sinking, as every
later one does. The feedthrough of INN's edge gives every INT a few
nanoseconds of the old sign, so follow_ns reads 2 to 5 ns even with CFF.
memory_fc is the charge of the first three reversed frames beyond three steady
frames. t_bias_us is the start of the first slew frame that carries 90% of the
last slew frame's charge. With the first kick and no CFF the slew frames at
tt then alternated in charge by up to a factor of two and settled by 3.8 us.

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
     - non-inverting input, always V_R
   * - INN
     - input
     - inverting input, V_C during INT, otherwise V_R
   * - OUT
     - output
     - current output to the integrator
   * - IBIAS
     - input
     - 1 uA sunk into a diode-connected NMOS

Open items
----------

- out_low_v at fast_hot is 0.50 V against 0.44 V, because VCN does not track
  the sinks' vdss (doc/failures/ota_cascode_bias_fast_hot.rst has the sizes
  tried). The gain at ss_hot_low is 64.8 dB.
- memory_fc is -0.70 to -0.84 fC with CFF, against -0.03 to -0.47 fC
  without. The first reversed frames carry a little more charge of the new
  sign than the steady ones.
- At ss_hot_low the top of the range is 0.595 V against 0.708 V. With 1.08 V
  and 105 C two stacked PMOS with 50 mV spare each need at least 2 x (4.2
  kT/q + 50 mV) = 0.37 V, so no cascoded output reaches 0.708 V there.
- The sinking slew (INN far above INP) is not limited: the servo raises the
  tail until X1 reaches the top of its range, and F2 can then collapse. It
  only occurs after an overshoot and ota_slew does not test it.
- MS is a thick-oxide device (sg13_hv_nmos, as the integrator's EN clamp).
