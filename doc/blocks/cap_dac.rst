Cap DAC
=======

The cap DAC is the trimmed part of C0. It sits on VC beside rc_network's
fixed capacitor, and each F bit that is high connects more capacitance,
which lowers the frequency. F[10:5] is a 6-bit coarse section and F[4:0] a
5-bit fine section.

Design
------

Every switched capacitor is a cap_cmim with its top plate on VC (or on the
fine coupling node fx). Each bit has one bottom-plate net, switched to VSS by
one minimum-length (0.13 um) NMOS with one 0.15 um finger for every cell of
the bit. An off bit leaves its bottom plate floating, so it still adds its
plates in series with the bottom-plate load (wire load, drain junction and
gate overlap). Bits are sized so that the step they make, not their plate,
is binary.

The block contains 12 transistors, the 11 bit switches and MKEEP.

Coarse section
~~~~~~~~~~~~~~

F5 switches one 1-LSB cell (2.83 um square, 12.47 fF of plate). F(5+b)
switches 2^(b-1) identical 2-LSB cells (3.88 um by 3.885 um, 23.2 fF each),
so F10 has 16 of them on the net cb10.

.. list-table::
   :header-rows: 1

   * - Bit
     - Cells
     - Switch (w, ng)
     - Wire load
   * - F5
     - 1 (1-LSB)
     - 0.15 um, 1
     - 2 fF
   * - F6
     - 1
     - 0.15 um, 1
     - 2 fF
   * - F7
     - 2
     - 0.3 um, 2
     - 4.1 fF
   * - F8
     - 4
     - 0.6 um, 4
     - 8.22 fF
   * - F9
     - 8
     - 1.2 um, 8
     - 16.47 fF
   * - F10
     - 16
     - 2.4 um, 16
     - 32.97 fF

The bottom-plate load does not scale with the MIM corner, so it has to
follow the weight, or the carry steps grow at the cap corners
(doc/failures/dac_cap_corner_dnl.rst). We give each bit 2 fF of wire load
per 2-LSB cell, as if every cell still had its own switch and wire. The
fingers of one switch share their drains, though, and a 16-finger switch
has about 0.06 fF less junction per cell than 16 single switches. The wire
loads of F7 to F10 carry that difference on top of the 2 fF per cell, so
every cell sees the same load as before (doc/failures/dac_finger_junction.rst).
When the layout is extracted, the real bottom-plate load per cell has to
match across the bits in the same way.

The cells of a bit stay separate cap_cmim instances instead of one instance
of the summed area. The MIM model has an edge term (40 aF/um) that does not
scale with the corner, and one large plate would have far less edge than 16
unit cells. Separate unit cells also give the layout the array it needs for
matching.

The LSB is 10.62 fF at VC, and the span from code 0 to 63 is 669 fF. With
rc_network's fixed part, code 0 gives about f0 x 1.31 and code 63 about
f0 x 0.70, where f0 is the frequency at code 22.

Fine section
~~~~~~~~~~~~

The fine section uses the same scheme at a smaller size. F0 switches one
cell of 1.155 um square (2.19 fF) and F(b) switches 2^(b-1) cells of
1.485 um square (3.55 fF), with the same switch widths and wire loads as F5
to F9 in the table above. The cells sit on fx, which reaches VC through CCPL
(921 fF). CSH (456 fF) shunts fx to VSS. A fine LSB changes the capacitance
on fx by 1.10 fF, and CCPL/(CCPL + CSH + the cells) = 0.66 scales it by 0.43
on its way to VC, which gives 0.47 fF (0.048% of f). The fine steps shrink
as fx gains capacitance. With 1.4 pF on fx, the smallest step is 6% below
the first, and the 31 steps add up to 1.35 coarse LSBs.

fx has no DC path of its own, so MKEEP (0.15 um NMOS, gate on VSS) gives it
one. MKEEP never turns on.

Hazard: an off bottom plate follows VC down by about 0.6 V in DCHG. If it
starts the frame near 0 V, it goes below VSS and the off switch conducts in
reverse, which adds part of that bit to C0. Over many frames the plates
should settle where this reverse current balances the switch leakage, a few
tens of mV below VSS at the end of DCHG (an estimate, not simulated), so
only the first frames after power-up are affected. The rc_frame bench
starts with C0 discharged, so that the plates start high and this does not
occur.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VC
     - inout
     - C0 node, shared with rc_network
   * - VSS
     - supply
     - ground
   * - F0 to F4
     - input
     - fine code, F4 the MSB, high adds capacitance
   * - F5 to F10
     - input
     - coarse code, F10 the MSB, high adds capacitance

Results
-------

All figures come from the schematic netlist with ``signoff sim
signoff/omega_timebase.toml dac_codes --corner CORNER``, run once for each
of tt, slow_cold and fast_hot (about 3.5 s per corner). The VC capacitance
is measured by AC at every coarse code (fine 0) and every fine code
(coarse 22), with rc_network in the hold and the 10 fF wire and 5 fF switch
loads on VC. f = 1/(4 (R0 + R_on) C0 ln(1 + x)) uses
R0 + R_on and x from the same deck. C0 is the capacitance that discharges
through R0, with the lock point moved by the rbot charge sharing
(doc/blocks/rc_network.rst), so f matches what the loop does. The plain
formula with the whole hold capacitance is printed as f_plain_nominal_mhz.

The AC runs at 10 MHz rather than 1 MHz. At fast_hot and zero Vds a
0.15 um off switch conducts enough that, at 1 MHz, it partly grounds the
bottom plate of an off fine cell, and the fine LSB read 20% low. The discharge
itself lasts 25 ns and the bottom plates spend it well away from zero Vds,
so 10 MHz is closer to what the circuit sees (doc/failures/dac_ac_leakage.rst).

Step figures are in % of f at the code where the step occurs. Fine steps are
at the nominal coarse code. fine_over_coarse_pct is the fine range over the
largest coarse step, both as capacitance, which is the same as their ratio
in f at any one coarse code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - f_nominal_mhz (coarse 22, fine 16, TC 8)
     - 9.983
     - 8.292
     - 12.174
     -
   * - f_plain_nominal_mhz
     - 9.673
     - 8.057
     - 11.757
     -
   * - coarse_code_nearest_10mhz
     - 22
     - 6
     - 43
     - about 22 at tt
   * - range_low_pct
     - -30.42
     - -30.65
     - -30.15
     - -30 or lower
   * - range_high_pct
     - 30.65
     - 31.09
     - 30.14
     - 30 or higher
   * - coarse_step_max_pct
     - 1.393
     - 1.419
     - 1.361
     -
   * - coarse_step_max_ff / min_ff
     - 10.63 / 10.62
     - 11.79 / 11.69
     - 9.56 / 9.44
     -
   * - fine_step_first_pct
     - 0.0476
     - 0.0497
     - 0.0452
     - 0.05 or less
   * - fine_step_max_pct
     - 0.0478
     - 0.0497
     - 0.0463
     - 0.05 or less
   * - fine_step_min_pct
     - 0.0448
     - 0.0463
     - 0.0427
     - above 0
   * - fine_over_coarse_pct
     - 135.4
     - 138.2
     - 130.9
     - 130 or more
   * - coarse_monotonic, fine_monotonic
     - 1, 1
     - 1, 1
     - 1, 1
     - 1
   * - c0_nominal_ff (hold)
     - 1035.6
     - 1129.7
     - 941.5
     -
   * - c_rbot_ff
     - 13.12
     - 13.14
     - 13.10
     -

These match the split version with one switch per cell (49 transistors) to
within 0.05% of each figure at every corner. The largest coarse step at tt
is 0.004 fF larger, because the make-up values are rounded.

The nominal coarse code is 22. Every step after the coarse/fine overlap is
the largest fine step, 0.050% of f or less at every corner.

Open items
----------

Three corner figures have under 1% of margin: fine_step_first_pct at
slow_cold (0.0497%), and range_high_pct (30.14%) and fine_over_coarse_pct
(130.9%) at fast_hot. The small fine cells scale about 1.4 times as fast
as the MIM corner, because their bottom-plate load does not scale, so the
fine steps grow faster than f at the high cap corner and the fine range
shrinks faster than the coarse step at the low one. Larger fine cells would need a larger
coupling network (about 3 pF for twice the cell) to keep the steps linear.
