VCO
===

The VCO is a three-stage current-starved ring with a restoring buffer
(design/vco.sch). Its frequency rises with VCTRL. Below a knee at about
0.34 V only a floor current taken from IBIAS runs the ring, at about 20 MHz,
and above the knee a transconductor referenced to VSS adds current in
proportion to VCTRL. At tt the ring reaches 40 MHz at VCTRL = 0.539 V with
K_VCO = 82 MHz/V and draws 4.0 uA there.

Design
------

Transconductor
~~~~~~~~~~~~~~

MT (gate on VCTRL) and MD (diode-connected) are a matched 4/2 um NMOS pair on
a common source node a, fed by the tail MTA1/MTA2. MT's drain x has the PMOS
load ML1 to ML3 (0.067 uA), and x drives the five PMOS units MP1 to MP5,
which feed node b, the drain and gate of MD. The loop holds MT at its load
current, so MD carries the rest of the tail, and b follows VCTRL 10 to
40 mV above it, the difference of their V_GS at the two currents. The
threshold of MT is cancelled by MD instead of appearing in the 40 MHz
point.

R1 (rppd, 0.5 um by 1731 um, about 900 kohm) hangs from b to VSS and MK
injects 0.51 uA into b. MP therefore carries nothing until R1 needs more than
MK gives, that is until b reaches (0.51 - 0.10 uA) x R1, which puts the
knee at VCTRL = 0.34 V at tt. Above the knee MP carries (VCTRL - 0.34 V) / R1
and MPC copies 0.23 of it into the reference nb. The knee is a deliberate
offset. Without it the floor and the slope cannot both be chosen so that the
lowest lock point of every corner lies above 0.35 V and the highest below
VDD - 0.35 V. Both the knee and the slope scale with rppd, like the lock
points, which follow R0.

CC1 (20 fF MIM from x to b) splits the poles of x and b. Without it a
20 mV step on VCTRL overshot by 36% at b; with it the overshoot is 13 to 14%
and b reaches 90% of a step in about 60 ns
(doc/failures/vco_transconductor_ringing.rst).

The loop runs out of headroom near VDD - 0.15 V, where MT's drain meets its
source, and the curve flattens there. The frequency at VCTRL = VDD is 10 to
27% above that at VDD - 0.25 V, which also limits what the phase generator
has to handle.

Floor and references
~~~~~~~~~~~~~~~~~~~~

IBIAS is the gate of the OTA's diode XMB (5/10 um at 1 uA). MBN1 to MBN5,
five units of that size in series, copy 0.2 uA into the PMOS diode MPB
(pbias) and load IBIAS with gates only. Narrower copies drifted by 20% over
the corners (doc/failures/vco_ibias_copy_width.rst). pbias sets MT's load,
the knee current MK and the floor MF1 to MF4 (0.044 uA into nb).

nb is a stack of eight ring NMOS starving units (0.6/0.5 um) in series, and
pb a stack of ten ring PMOS units (1/0.4 um), fed by the NMOS stack MQ1 to
MQ8. Each starving device of the ring carries about eleven times the current
of its reference. Stacks of the ring's own units keep that ratio within a
few percent over the corners, where the old quarter-width mirrors did not
(doc/failures/vco_reference_ratio.rst).

Ring and buffer
~~~~~~~~~~~~~~~

The ring is the previous one with smaller starving devices. Each stage has
its switches at the rails and the starving devices next to the output
(doc/failures/vco_ring_stable_dc.rst), both sides starved
(doc/failures/vco_single_side_swing.rst). Stage 1 is a NAND with EN: EN low
holds n1 high, n2 low and n3 high, and CK low, and EN's rising edge starts the
ring from that state. The floor runs from the first cycle, so the ring
starts at about 20 MHz. After EN the loop first slews VCTRL from VSS through
the dead zone below the knee, where f stays at the floor, and then rises to
lock from below.

The buffer's first inverter is 0.15/1 um, its second 0.15/0.6 um, and the CK
driver has 0.6 um of PMOS and 0.3 um of NMOS at minimum length. At 40 MHz
the CK driver takes about 1 uA, most of which charges CK (about 20 fF with
the phase generator). At the 40 MHz point the bias, the transconductor and
the two references take 1.2 uA at tt and 1.4 uA at fast_hot (EN low, in a
scratch operating point), and the ring stages and the buffer the rest, 2.8
and 4.1 uA.

Every internal net carries a 2 fF wire load (CW1 to CW51), including the
inner nodes of the stacks.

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
   * - VCTRL
     - input
     - control voltage, gate of MT only, f rises with it
   * - EN
     - input
     - high runs, low stops the ring with CK low
   * - IBIAS
     - input
     - gate and drain of the OTA's 1 uA diode XMB, gates only here
   * - CK
     - output
     - clock to the phase generator

Testbench
---------

benches/blocks/vco_tune.sp feeds the OTA's IBIAS pin with 1 uA and 100 Mohm
as the loop fixture does, with the OTA's inputs at VDD/2 and 1 pF on its
output, and gives the VCO, the OTA and the phase generator separate
supplies. VCTRL comes through 10 kohm with 1.5 pF to VSS. EN rises through
sg13g2_buf_1 2 ns into each transient, and CK drives the phase generator and
10 fF. The bench steps VCTRL over 0, 0.35 V to VDD - 0.35 V in 0.1 V steps,
VDD - 0.25 V and VDD, with one transient per point of six periods of the
previous point (100 ps maximum step). f comes from whole periods after the
second rising CK edge, so start_ok is 1 only if every point oscillates.

The crossings of the rising curve with 40 MHz and with the lowest and highest
lock point are interpolated on that grid. Two more runs 20 mV either side of
the 40 MHz point give kvco_mhz_per_v and idd_ua (the VCO's supply alone, over
whole periods). kvco_max_mhz_per_v is the largest slope between grid points
from 0.35 V to VDD - 0.35 V, or K_VCO at 40 MHz if that is larger.
fout_ratio_at_fmax is CK over FOUT at VCTRL = VDD and must read 4.

The lock points depend on the passives, so the bench reads the passives
corner from a 20-square rppd (5.21 kohm at tt) and takes the span measured on
the loop for it: 28.0 to 52.4 MHz for typ, 23.2 to 43.4 MHz for wcs and 34.1
to 63.7 MHz for bcs. At the crossings that is our assumption, because the
spans were measured at tt, slow_cold and fast_hot only. A run takes about
4.5 minutes on a loaded machine.

Results
-------

Every figure below comes from the schematic netlist with ``signoff sim
signoff/omega_timebase.toml vco_tune --corner C`` for the three corners and
``signoff sim crossings/omega_crossings.toml vco_tune --corner C`` for the
crossings, one run per column. Misses are in bold.

.. rubric:: Corners

.. list-table::
   :header-rows: 1

   * - Figure (vco_tune)
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - f at VCTRL = 0 (MHz)
     - 20.3
     - 20.9
     - 17.7
     - 15 to 25
   * - VCTRL at 40 MHz (V)
     - 0.539
     - 0.613
     - 0.541
     - 0.35 to VDD - 0.35
   * - K_VCO at 40 MHz (MHz/V)
     - 82.1
     - 69.0
     - 75.5
     - 120 or less
   * - largest K_VCO, 0.35 V to VDD - 0.35 V (MHz/V)
     - 93.9
     - 77.2
     - 80.7
     -
   * - f at VDD - 0.25 V (MHz)
     - 69.9
     - 54.1
     - 76.5
     - 1.05 x highest lock
   * - f at VDD (MHz), phase generator checked
     - 80.8
     - 63.7
     - 91.0
     -
   * - CK / FOUT at VDD
     - 3.995
     - 3.995
     - 3.996
     - 4
   * - supply current at 40 MHz (uA)
     - 4.01
     - 3.35
     - 5.48
     - 6 or less
   * - lowest lock point (MHz)
     - 28.0
     - 23.2
     - 34.1
     -
   * - VCTRL there (V)
     - 0.403
     - 0.384
     - 0.465
     - 0.35 or more
   * - highest lock point (MHz)
     - 52.4
     - 43.4
     - 63.7
     -
   * - VCTRL there (V)
     - 0.700
     - 0.662
     - 0.878
     - VDD - 0.35 or less
   * - start_ok
     - 1
     - 1
     - 1
     - 1

.. rubric:: Crossings, with the lock span of their passives

.. list-table::
   :header-rows: 1

   * - Figure (vco_tune)
     - ss_hot_low
     - ff_cold_low
     - sf_typ
     - fs_typ
     - ss_bcs_cold_low
     - ff_wcs_cold_low
     - Target
   * - f at VCTRL = 0 (MHz)
     - 21.0
     - 22.0
     - 20.4
     - 20.2
     - 20.9
     - 22.0
     - 15 to 25
   * - VCTRL at 40 MHz (V)
     - 0.608
     - 0.440
     - 0.538
     - 0.540
     - 0.504
     - 0.537
     - 0.35 to VDD - 0.35
   * - K_VCO at 40 MHz (MHz/V)
     - 65.7
     - 102.8
     - 82.1
     - 82.0
     - 82.8
     - 85.3
     - 120 or less
   * - largest K_VCO, 0.35 V to VDD - 0.35 V (MHz/V)
     - 74.4
     - 107.0
     - 93.8
     - 93.6
     - 97.6
     - 96.8
     -
   * - f at VDD - 0.25 V (MHz)
     - 53.5
     - 75.3
     - 70.0
     - 69.9
     - **64.0**
     - 63.2
     - 1.05 x highest lock
   * - f at VDD (MHz), phase generator checked
     - 62.2
     - 89.7
     - 88.8
     - 76.9
     - 73.7
     - 77.7
     -
   * - CK / FOUT at VDD
     - 3.995
     - 3.995
     - 3.996
     - 3.994
     - 3.995
     - 3.995
     - 4
   * - supply current at 40 MHz (uA)
     - 3.53
     - 3.72
     - 4.00
     - 4.03
     - 3.36
     - 3.72
     - 6 or less
   * - lowest lock point (MHz)
     - 23.2
     - 34.1
     - 28.0
     - 28.0
     - 34.1
     - 23.2
     -
   * - VCTRL there (V)
     - 0.375
     - 0.385
     - 0.402
     - 0.403
     - 0.436
     - 0.355
     - 0.35 or more
   * - highest lock point (MHz)
     - 43.4
     - 63.7
     - 52.4
     - 52.4
     - 63.7
     - 43.4
     -
   * - VCTRL there (V)
     - 0.661
     - 0.694
     - 0.698
     - 0.700
     - **0.825**
     - 0.577
     - VDD - 0.35 or less
   * - start_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The tuning curve at tt (vco_tune), in MHz at VCTRL = 0, 0.35, 0.45, 0.55,
0.65, 0.75, 0.85, 0.95 and 1.2 V, is 20.3, 23.0, 32.4, 40.9, 48.8, 56.1,
63.1, 69.9 and 80.8.

The loop's own lock runs put VCTRL at 0.533 V at tt and 0.513 V at slow_cold
with the nominal codes (lock bench, schematic), where this curve gives
about 40 and 33 MHz, the lock frequencies of those corners.

The loop gain of the integrator was sized for an assumed K_VCO of 80 MHz/V.
The measured K_VCO at 40 MHz is 82, 69 and 76 MHz/V at tt, slow_cold and
fast_hot, and up to 103 MHz/V at ff_cold_low.

What limits the design
----------------------

The window is set by two spreads that do not follow each other. The passives
move the lock points by about +-22% (23.2 to 63.7 MHz over all codes and
corners), and the VCO follows them only through rppd in R1, by about +-10%.
The ring's frequency per microampere also differs by about 1.3 between ss
and ff at -40 C. All of it must fit between 0.35 V and VDD - 0.35 V, which is
only 0.38 V wide at 1.08 V, with K_VCO at most 120 MHz/V.

The tightest points are these.

* At ff_wcs_cold_low the fast cold ring has the highest floor (22.0 MHz)
  and the wcs passives the lowest lock point (23.2 MHz), which falls at
  0.355 V.
* At ss_bcs_cold_low the slow cold ring has to reach the highest lock point
  of the bcs passives (63.7 MHz), which falls at 0.825 V, above
  VDD - 0.35 V = 0.73 V, and f at VDD - 0.25 V is 64.0 MHz against 66.9 MHz.
  These are the misses, and only under the assumed span. A steeper curve
  would raise K_VCO at ff_cold_low (103 MHz/V now) past 120 MHz/V
  (doc/failures/vco_control_copy.rst).
* At fast_hot the cell draws 5.48 uA at 40 MHz against 6 uA. The ring stages
  and the buffer take about 4.1 uA of it, and their crossover current grows
  at fast_hot (doc/failures/vco_first_cut_current.rst).

R1 is 1731 um of 0.5 um rppd and MBN1 to MBN5 have 250 um2 of gate, so
the layout will have to fold both.
