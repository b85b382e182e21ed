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
the bit. Bits are sized so that the step they make, not their plate, is
binary.

An off bit's plate is reset every frame. While RST_B is low, a pair of
minimum-length PMOS in series shorts each off cell: MT (gated by the bit)
on the top-plate side and MR (gated by RST_B) on the plate side. The plate
therefore starts each discharge at V_C, with no charge on the off cell,
and follows VC down through the cell during DCHG. It ends the discharge
about 0.05 V above V_C and never goes below VSS, so no junction is forward
biased and nothing is left to settle through leakage. For an on bit MT is
off, so the reset cannot fight the grounded plate. MPX (8 um PMOS) resets
fx to VC in the same phase. RST_B is the cell's fourteenth port, taken
from the phase generator as rc_network takes it.

The n-wells of the coarse PMOS sit on VC and those of the fine section on
fx, because cap_dac has no VDD pin. Each well is then the highest node its
devices see, apart from the 0.05 V to 0.2 V by which an off plate or fx
rises above it at the end of DCHG. In layout these wells will add their
capacitance to substrate to VC and fx, a fixed load that the extracted
netlist has to carry. MT and MR of one bit are drawn as a
stacked pair that shares its middle diffusion, so the tie node between
them (tc5 to tc10, tf0 to tf4) carries no wire load
(doc/failures/dac_tie_node_load.rst).

A reset only needs to set the DC level of these nodes. Their charge at the
start of a discharge does not change the charge that C0 gives up, because a
constant offset across a capacitor carries no current. So the reset
devices are small, except MPX, which must move fx by about 0.2 V early
in the reset phase. Its width was also chosen for the supply spread of the
held V_C: its turn-off charge lifts V_C a little more at a high supply,
which offsets most of what the plates' junctions and the DAC's leakage do
at fast_hot (doc/failures/dac_fx_reset.rst).

The block contains 34 transistors: the 11 bit switches, 22 reset PMOS and
MPX.

Coarse section
~~~~~~~~~~~~~~

F5 switches one 1-LSB cell (2.868 um square, 12.8 fF of plate). F(5+b)
switches 2^(b-1) identical 2-LSB cells (3.915 um by 3.92 um, 23.65 fF each),
so F10 has 16 of them on the net cb10.

.. list-table::
   :header-rows: 1

   * - Bit
     - Cells
     - NMOS, MT and MR (w, ng)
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
     - 4.064 fF
   * - F8
     - 4
     - 0.6 um, 4
     - 8.19 fF
   * - F9
     - 8
     - 1.2 um, 8
     - 16.45 fF
   * - F10
     - 16
     - 2.4 um, 16
     - 32.97 fF

The bottom-plate load does not scale with the MIM corner, so it has to
follow the weight, or the carry steps grow at the cap corners
(doc/failures/dac_cap_corner_dnl.rst). Each cell gets one finger of each
device on its plate and 2 fF of wire load. The fingers of one device share
their drains, so the wire loads of F7 to F9 are trimmed to keep every cell
at the load of a single finger (doc/failures/dac_finger_junction.rst). The
trim was refitted for the plates' new bias at V_C and for MR's junction.
When the layout is extracted, the real bottom-plate load per cell has to
match across the bits in the same way.

The cells of a bit stay separate cap_cmim instances instead of one instance
of the summed area. The MIM model has an edge term (40 aF/um) that does not
scale with the corner, and one large plate would have far less edge than 16
unit cells. Separate unit cells also give the layout the array it needs for
matching.

The LSB is 10.77 fF at VC at tt, and the span from code 0 to 63 is about 680 fF.
The cells have about 1.8% more area than in the first cut, and
rc_network's fixed capacitor smaller, because the reset devices added about
10 fF to C0 and the range had fallen to -29.7/+29.4% at fast_hot.

Fine section
~~~~~~~~~~~~

The fine section uses the same scheme at a smaller size. F0 switches one
cell (2.27 fF) and F(b) switches 2^(b-1) cells (3.62 fF), with the same device widths as F5 to F9 and wire
loads of 2, 2, 4.1, 8.22 and 16.47 fF. F0 is 1.1797 um square and F1 to F4
1.5025 um square in the schematic. The cells sit on fx, which reaches VC
through CCPL (921 fF). CSH (456 fF) shunts fx to VSS. A fine LSB reaches VC
as about 0.45 fF at tt (0.045% of f). The fine steps shrink as fx gains
capacitance, by about 5% over the 31 steps.

F0's cell is sized for half of F1's weight at slow_cold, where the fine
steps are largest in % of f. A small cell tracks the MIM corner less well
than a large one (its fixed plate load is a larger share), so F0 is about
3% light at tt and 4% light at fast_hot, which costs a little of the fine
range but keeps the first step under 0.05% at slow_cold.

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
   * - RST_B
     - input
     - reset phase from the phase generator, low shorts the off cells and ties fx to VC

Results
-------

All figures come from the schematic netlist with ``signoff sim
signoff/omega_timebase.toml dac_codes --corner CORNER``, run once for each
of tt, slow_cold and fast_hot (about 15 s per corner). The VC capacitance
is measured by AC at 10 MHz at every coarse code (fine 0) and every fine
code (coarse 22), with rc_network in the hold, RST_B high and the 10 fF
wire and 5 fF switch loads on VC. VC sits at 0.75 VDD, the middle of the
discharge, and the DAC's plates and fx are tied to VC through 100 Mohm, the
bias that the reset gives them (doc/failures/dac_plate_bias.rst).
f = 1/(4 (R0 + R_on) C0 ln(1 + x)) uses R0 + R_on and x from the same deck.
C0 is the capacitance that discharges through R0, with the lock point moved
by the rbot charge sharing (doc/blocks/rc_network.rst), so f matches what
the loop does. The plain formula with the whole hold capacitance is printed
as f_plain_nominal_mhz.

The AC runs at 10 MHz rather than 1 MHz, because at fast_hot a 0.15 um off
switch conducts enough at 1 MHz to partly ground the plate of an off fine
cell (doc/failures/dac_ac_leakage.rst).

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
     - 10.081
     - 8.390
     - 12.262
     -
   * - f_plain_nominal_mhz
     - 9.767
     - 8.150
     - 11.841
     -
   * - coarse_code_nearest_10mhz
     - 23
     - 7
     - 43
     - about 22 at tt
   * - range_low_pct
     - -30.92
     - -31.21
     - -30.57
     - -30 or lower
   * - range_high_pct
     - 31.60
     - 32.16
     - 30.94
     - 30 or higher
   * - coarse_step_max_pct
     - 1.444
     - 1.478
     - 1.407
     -
   * - coarse_step_max_ff / min_ff
     - 10.83 / 10.70
     - 12.04 / 11.76
     - 9.64 / 9.54
     -
   * - fine_step_first_pct
     - 0.0454
     - 0.0485
     - 0.0426
     - 0.05 or less
   * - fine_step_max_pct
     - 0.0479
     - 0.0493
     - 0.0463
     - 0.05 or less
   * - fine_step_min_pct
     - 0.0428
     - 0.0455
     - 0.0403
     - above 0
   * - fine_over_coarse_pct
     - 128.5
     - 131.9
     - 124.9
     - 130 or more
   * - coarse_monotonic, fine_monotonic
     - 1, 1
     - 1, 1
     - 1, 1
     - 1
   * - c0_nominal_ff (hold)
     - 1025.7
     - 1116.8
     - 934.9
     -
   * - c_rbot_ff
     - 13.05
     - 13.08
     - 13.02
     -

Every step after the coarse/fine overlap is a fine step, 0.050% of f or
less at every corner. f_nominal_mhz is built from capacitance alone. The
reset devices' turn-off charge lifts the held V_C, so the loop locks about
2% lower (rc_frame reads T_lock = 25.29 ns at tt, 9.89 MHz at code 22).
Code 21 would then be about 0.3% from 10 MHz, so the lock bench has to
confirm whether 22 is still the nominal code.

Settling from power-up
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/omega_timebase.toml dac_settle --corner CORNER`` runs
rc_network, cap_dac and tc_divider at the nominal codes from every node at
0 V, with RST_B and DCHG from sg13g2_buf_1 drivers at a 100 ns frame and a
25 ns discharge (2 to 5 min per corner). The supply ramps up in 100 ns.
Each frame the held V_C is averaged over the 5 ns after DCHG falls, and its
slope over the last 5 us of an 8 us run is turned into the frequency drift
that it would cause in the loop, dT/T = -dV_C / (V_R ln(VDD/V_R)). The
held V_C at fixed frames is not V_R, because the DCHG width is fixed here
and not locked.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - drift_pct_per_us (3 to 8 us)
     - 0.000066
     - 0.000183
     - 0.000000
     - 0.0005 or less
   * - drift_stderr_pct_per_us
     - 0.000002
     - 0.000045
     - 0.000000
     -
   * - drift_1_2us_pct_per_us (second microsecond)
     - -0.00061
     - 0.00116
     - -0.00024
     -
   * - vc_held_v / vr_v at 8 us
     - 0.6091 / 0.6042
     - 0.6104 / 0.5405
     - 0.5848 / 0.6699
     -

The held V_C settles within a few frames. What is left is the tie node of
each on bit (between MT and MR), which MR pulls towards the grounded plate
in every reset, more and more slowly, because MR is a PMOS passing a low
level. Through its junction this moves V_C by about 7 uV over 5 us at tt,
falling as 1/t. The simulation itself is noisier than that drift: some
frames come out 0.5 to 2 ps long or short, and 1 ps of discharge is worth
17 uV, and at slow_cold runs of several frames sit 20 uV off. So each
frame's V_C is referred to the mean DCHG width before the fit, the 15
frames of 50 that lie farthest from the fit are dropped one at a time, and
the standard error of the slope is printed beside it. At fast_hot V_C does
not move at the 0.1 uV resolution of the reading, so the drift reads 0.

For comparison, the first cut's DAC (floating plates) in the same bench at
tt drifted by -0.00039%/us in the second microsecond and -0.00004%/us
later, from a 5 us run before the width correction. At tt its plates leak
so little that they barely move in a few us. The drift that the lock bench
saw came from the loop's own slow settling as well as the plates (design
review R14 and R16).

Crossings
~~~~~~~~~

``signoff sim crossings/omega_crossings.toml dac_codes --corner CROSSING``
(schematic). Both sections stay monotonic at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_nominal_mhz
     - range_low / high (%)
     - fine_step_max_pct
     - fine_over_coarse_pct
   * - ss_hot_low
     - 8.399
     - -31.23 / 32.21
     - 0.0494
     - 132.9
   * - ff_cold_low
     - 12.277
     - -30.55 / 30.89
     - 0.0467
     - 123.4
   * - sf_typ
     - 10.079
     - -30.91 / 31.58
     - 0.0481
     - 128.3
   * - fs_typ
     - 10.083
     - -30.93 / 31.62
     - 0.0480
     - 128.7
   * - ss_bcs_cold_low
     - 12.289
     - -30.59 / 30.97
     - 0.0464
     - 124.9
   * - ff_wcs_cold_low
     - 8.383
     - -31.17 / 32.09
     - 0.0492
     - 131.1

Mismatch
~~~~~~~~

The spread of f0 from the DAC's capacitors is part of rc_match, reported
in doc/blocks/rc_network.rst.

Open items
----------

The fine range is 1.25 coarse steps at fast_hot (1.23 at ff_cold_low) and
1.28 at tt, against the 1.3 that the plan asks
(doc/failures/dac_fine_overlap.rst).
fine_step_max_pct at slow_cold (0.0493%) has 1.4% of margin.
