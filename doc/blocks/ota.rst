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
  the tail, so Gm is the full degenerated Gm of one device (3.3 uS at tt).
  That share arrives through the loop, about 30 ns after the INN side's share.
- No folding branch turns off. The folding sources carry 1.15 to 1.2 times
  the tail at every corner and crossing, and in the slew from the floor
  (INN 0.3 V low) M2 is off while the loop holds M1, so F1 and F2 stay put.

In the slew the output delivers about the whole tail for each INT. During the
INT M1 briefly carries the whole tail, X1 falls, and after the INT the low
tail starves M2 until the loop recovers, so each slewing frame carries 8.3 to
8.9 fC, the tail current times T_INT. The tail against Gm therefore keeps its
usual meaning (i_tail_over_gm_mv of ota_dc, 75 mV at slow_cold).

The sink gate VNB is a diode (MNX, same L as the sinks) fed by MPX, half a
folding source, so the sinks track the folds and each pair device stays at
about 45% of the fold current over the corners. VCP is a long PMOS diode (MPCP) fed
from IBIAS, and VCN a long NMOS diode (MNCN) fed by MPCN. The 1 uA diode MB is
unchanged, because the VCO copies its gate voltage. A cap_cmim of 54 fF on X1
sets the loop's phase margin. Smaller values rang, and the slew frames
alternated in charge.

VNB carries about 400 um2 of gate and came up late at power-up, which let X1
drive the tail above the folds and put the pair back into triode. MSU
charges VNB while KICK is high, MKP pulls KICK up with about 10 nA, and MKN
(same L as the sinks) pulls it down once VNB is within about 80 mV of its
final value. In normal operation KICK sits at ground and MSU is off
(doc/failures/ota_start_after_en.rst has the first OTA's start-up delay and
this one).

The input capacitance is the Cgg of M2, 139 to 145 fF (cin_ff of ota_dc),
against 350 fF in the first OTA, so C0/(C0 + C_in) rises from about 0.75 to
about 0.88 with a 1 pF C0.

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
   (gate X1)|   MN1       MN2         kick: MSU, MKN, MKP on VNB
           VSS   |         |          CC: 54 fF from X1 to VSS
                VSS       VSS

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
     - 9/21 (2.2/4, 4.5/21)
     - folding sources, 189 um2 for offset
   * - MC1, MC2
     - PMOS 4/1
     - cascodes, weak inversion
   * - MN3, MN4
     - 4/8
     - cascodes, L = 8 um for gain at fast_hot
   * - MN1, MN2 (MNX)
     - 3.6/38 (3.3/38)
     - sinks, 137 um2 for offset

Results
-------

All figures are from the schematic netlist of design/ota.sch as in this
working tree, with ``signoff sim signoff/omega_timebase.toml BENCH --corner
CORNER`` (crossings with crossings/omega_crossings.toml). The supply current
includes the 1 uA bias. ota_dc takes about 2 s per corner and ota_slew about
8 s.

.. list-table:: ota_dc
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - gm_us
     - 3.28
     - 3.54
     - 2.95
     - within +-30% of tt
   * - gain_db
     - 69.3
     - 70.1
     - 67.5
     - 66 or more
   * - vos_mv (systematic)
     - 0.007
     - 0.054
     - -0.067
     -
   * - idd_ua
     - 2.75
     - 2.51
     - 2.95
     - 5 or less
   * - i_tail_na / i_fold_na / i_sink_na
     - 291 / 343 / 197
     - 264 / 304 / 171
     - 308 / 373 / 219
     - fold above tail
   * - i_tail_over_gm_mv
     - 88.9
     - 74.6
     - 104.6
     - about 80 or less at slow_cold
   * - out_low_v
     - 0.40
     - 0.32
     - **0.505**
     - V40 - 0.1 (0.44, 0.51, 0.44)
   * - out_high_v
     - 0.785
     - 0.745
     - 0.82
     - V40 + 0.1 (0.64, 0.71, 0.64)
   * - sat_margin_mid_mv
     - 87
     - 62
     - 53
     - 50
   * - diode_margin_mv
     - 119
     - 196
     - 27
     -
   * - cin_ff (Cgg of M2)
     - 140
     - 139
     - 145
     -

.. list-table:: ota_slew
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - follow_ns
     - 12.3
     - 9.2
     - 18.4
     - 25 or less
   * - memory_fc
     - -0.44
     - -0.48
     - -0.13
     - near zero
   * - charge_late_pct (40 MHz)
     - **22.2**
     - **18.6**
     - **28.0**
     - 10 or less
   * - charge_late48_pct (48 MHz)
     - **31.3**
     - **28.3**
     - **35.6**
     - 10 or less at fast_hot
   * - slew_charge_fc / slew_current_na
     - 8.93 / 357
     - 8.30 / 332
     - 8.77 / 351
     -
   * - steady_charge_fc (10 mV reversed)
     - -0.81
     - -0.87
     - -0.75
     -
   * - t_bias_us
     - 3.1
     - 3.0
     - 3.0
     - 3 or less

The first OTA on the same bench gave follow_ns of 414 / 514 / 317, memory_fc
of 20.8 / 14.7 / 17.2, charge_late_pct of 47 / 47 / 50 and t_bias_us of 4.8 /
4.9 / 4.3 (tt / slow_cold / fast_hot).

The mismatch run (``signoff sim signoff/omega_timebase.toml ota_offset
--corner tt --samples 30``, fixed seeds) gives sigma(Vos) of 0.881 mV and a
sigma of 0.056 mV for the offset's change from -40 to 105 C. Runs with the
mismatch left on one group at a time (same seeds, scratch copies) put the
pair at 0.65 mV, MP1/MP2 at 0.35 mV, MN1/MN2 at 0.52 mV and the cascodes at
0.04 mV, about 0.9 mV in quadrature.

.. list-table:: ota_dc at the crossings
   :header-rows: 1

   * - Crossing
     - gm_us
     - gain_db
     - i_tail_over_gm_mv
     - out_low_v / out_high_v
     - needed (V40 -+ 0.1)
   * - ss_hot_low
     - 2.63
     - **65.1**
     - 109
     - **0.485 / 0.595**
     - 0.508 / 0.708
   * - ff_cold_low
     - 3.93
     - 70.7
     - 71
     - 0.33 / 0.73
     - 0.34 / 0.54
   * - sf_typ
     - 3.22
     - 69.2
     - 88
     - 0.405 / 0.79
     - 0.438 / 0.638
   * - fs_typ
     - 3.32
     - 69.3
     - 89
     - 0.40 / 0.78
     - 0.44 / 0.64
   * - ss_bcs_cold_low
     - 3.76
     - 70.6
     - 70
     - 0.32 / 0.745
     - 0.404 / 0.604
   * - ff_wcs_cold_low
     - 3.68
     - 70.2
     - 76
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
nanoseconds of the old sign, so a perfect OTA still reads about 5 ns.
memory_fc is the charge of the first three reversed frames beyond three steady
frames. t_bias_us is the start of the first slew frame that carries 90% of the
last slew frame's charge. At tt the slew frames then alternate in charge by up
to a factor of two and settle by 3.8 us.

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

- charge_late_pct is 19 to 28% (28 to 36% at 48 MHz) against 10%. The INP
  side's share of the signal arrives through the servo, whose loop passes
  the pair's common-mode pole and the F1 node and so settles over about
  30 ns. A replica variant with no signal in the loop landed all its charge
  in time but needed several times the area for the offset
  (doc/failures/ota_halved_tail_mirror.rst).
- out_low_v at fast_hot is 0.505 V against 0.44 V, because VCN does not track
  the sinks' vdss (doc/failures/ota_cascode_bias_fast_hot.rst). The gain at
  ss_hot_low is 65.1 dB.
- At ss_hot_low the top of the range is 0.595 V against 0.708 V. With 1.08 V
  and 105 C two stacked PMOS with 50 mV spare each need at least 2 x (4.2
  kT/q + 50 mV) = 0.37 V, so no cascoded output reaches 0.708 V there.
- The sinking slew (INN far above INP) is not limited: the servo raises the
  tail until X1 reaches the top of its range, and F2 can then collapse. It
  only occurs after an overshoot and ota_slew does not test it.
- MS is a thick-oxide device (sg13_hv_nmos, as the integrator's EN clamp).
