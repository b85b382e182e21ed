VCO
===

The VCO is a three-stage current-starved ring with a restoring buffer
(design/vco.sch). Its frequency rises with VCTRL. Below a knee at about
0.34 V only a floor current taken from IBIAS runs the ring, at about 20 MHz,
and above the knee a transconductor referenced to VSS adds current in
proportion to VCTRL. At tt the ring reaches 40 MHz at VCTRL = 0.538 V with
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
and b reaches 90% of a step in 53 to 64 ns (vco_step,
doc/failures/vco_transconductor_ringing.rst).

The loop runs out of headroom near VDD - 0.15 V, where MT's drain meets its
source, and the curve flattens there. The frequency at VCTRL = VDD is 10 to
27% above that at VDD - 0.25 V, which also limits what the phase generator
has to handle.

Clamp on x
~~~~~~~~~~

Below the knee MT carries less than its load, and without a clamp x would
rise to VDD. On the way back it then had to fall 0.25 to 0.35 V on about
100 fF from the tail's small surplus, which kept the ring on its floor for
0.2 to 0.4 us after VCTRL had passed the knee
(doc/failures/vco_servo_cutoff_below_knee.rst). MCL, a 1/1 um PMOS from x to
VSS, now holds x a few tens of mV above the level where MP starts to
conduct. Its gate h is set by a replica stack: MH1 to MH4 are four MP units
as a diode at about 16 nA (so each unit carries 4 nA at h1), and MH5, a
copy of MCL, sits below them. The current comes from IBIAS through MHS1 to MHS5,
five 0.5/10 um units in series. When MT turns off, MCL carries ML's
0.067 uA at about four times MH5's current density, and x stays at 0.79 V
(slow_cold), 1.01 V (tt) or 1.25 V (fast_hot), where MP carries 3 to
15 nA. Above the knee MCL is off.

The clamp has two costs. MP's few nanoamperes reach the ring through MPC
and raise the floor by 0.2 to 0.7 MHz, and the knee is rounder, so the
lowest lock point moves 4 to 20 mV down at the corners and about 55 mV at
ff_wcs_cold_low (what limits the design, below). The reference takes 10 to
21 nA, and the clamp 0.067 uA below the knee only.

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
ring from that state. When EN rises after the bias has settled (the lock
bench raises it 1 us after the supply has reached its level), the floor runs
from the first cycle and the ring starts at about 20 MHz. EN gates only the
ring, so with EN tied to VDD, or raised sooner after a fast supply ramp, the
ring runs while pbias, x and h are still settling, and its first cycles are
faster than its floor (README, Start-up and the FOUT interface). After EN
the loop first slews VCTRL from VSS through the dead zone below the knee,
where f stays at the floor, and then rises to lock from below. With the
clamp on x the ring leaves its floor where its static curve does.

The buffer's first inverter is 0.15/1 um, its second 0.15/0.6 um, and the CK
driver has 0.6 um of PMOS and 0.3 um of NMOS at minimum length. At 40 MHz
the CK driver takes about 1 uA, most of which charges CK (about 20 fF with
the phase generator). At the 40 MHz point the bias, the transconductor and
the two references take 1.2 uA at tt and 1.4 uA at fast_hot (EN low, in a
scratch operating point), and the ring stages and the buffer the rest, 2.8
and 4.1 uA.

Every internal net carries a 2 fF wire load (CW1 to CW57), including the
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

Testbenches
-----------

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

benches/blocks/vco_step.sp and benches/blocks/vco_ramp.sp use the same bias,
supplies and load, but VCTRL comes from a source through 1 kohm onto
0.4 pF, as from C_INT. Both find the 40 MHz point themselves.

vco_step holds VCTRL at the 40 MHz point (found by a secant over three short
runs) and steps it by 20 mV at 50 ns and by another 50 mV, one slew step, at
300 ns. On the first step it reads node b. servo_overshoot_pct is b's peak
over its final value as a share of the step, and servo_t90_ns the time to
90% of it. On the second it takes every CK cycle, and ring_overshoot_pct is
the fastest cycle over the mean of the last 100 ns, as a share of the
frequency step (f_step_mhz). push_pct_per_v comes from two more runs at
VCTRL = V40 with the VCO's own supply at 0.95 and 1.05 times the corner's
VDD. The deck simulates 1.65 us in all.

vco_ramp measures the static curve at twelve VCTRL points from 0 to 0.76 V,
dense below the knee so that a sloped floor is not mistaken for a lag, one
short run each from its own operating point. It then ramps VCTRL from 0 V
at 0.4 V/us, starting at 20 ns, to 0.1 V past the 40 MHz point. For every
CK cycle after 150 ns, ramp_lag_ns is how long ago the static curve last
stood at the cycle's frequency (0.25 MHz tolerance), taken at the VCTRL of
the cycle's middle, and ramp_excess_mhz is the cycle's frequency over the
static curve there. The deck simulates about 4 us, 2.4 us of it for the
static curve.

Results
-------

Every figure below comes from the schematic netlist, one run per column,
with ``signoff sim signoff/omega_timebase.toml BENCH --corner C`` for the
three corners and ``signoff sim crossings/omega_crossings.toml vco_tune
--corner C`` for the crossings. The schematic is the working tree on top of
commit 42dc927 with the clamp on x. Misses are in bold.

.. rubric:: Corners

.. list-table::
   :header-rows: 1

   * - Figure (vco_tune)
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - f at VCTRL = 0 (MHz)
     - 20.8
     - 21.1
     - 18.4
     - 15 to 25
   * - VCTRL at 40 MHz (V)
     - 0.538
     - 0.612
     - 0.540
     - 0.35 to VDD - 0.35
   * - K_VCO at 40 MHz (MHz/V)
     - 81.5
     - 68.8
     - 74.9
     - 120 or less
   * - largest K_VCO, 0.35 V to VDD - 0.35 V (MHz/V)
     - 85.1
     - 76.2
     - 77.2
     - 
   * - f at VDD - 0.25 V (MHz)
     - 70.0
     - 54.2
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
     - 4.02
     - 3.36
     - 5.51
     - 6 or less
   * - lowest lock point (MHz)
     - 28.0
     - 23.2
     - 34.1
     - 
   * - VCTRL there (V)
     - 0.396
     - 0.375
     - 0.462
     - 0.35 or more
   * - highest lock point (MHz)
     - 52.4
     - 43.4
     - 63.7
     - 
   * - VCTRL there (V)
     - 0.699
     - 0.662
     - 0.878
     - VDD - 0.35 or less
   * - start_ok
     - 1
     - 1
     - 1
     - 1

.. rubric:: Steps, pushing and the ramp through the knee

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - servo_overshoot_pct (vco_step)
     - 14.2
     - 13.1
     - 13.2
     - 20 or less
   * - servo_t90_ns (vco_step)
     - 60
     - 53
     - 64
     - 
   * - f_step_mhz, 50 mV step (vco_step)
     - 4.03
     - 3.42
     - 3.71
     - 
   * - ring_overshoot_pct (vco_step)
     - **76**
     - **94**
     - **66**
     - 20 or less
   * - push_pct_per_v (vco_step)
     - **-48.4**
     - **+21.3**
     - **-58.2**
     - 20 or less in size
   * - ramp_lag_ns (vco_ramp)
     - 37
     - 37
     - 69
     - 100 or less
   * - ramp_excess_mhz (vco_ramp)
     - 1.45
     - 1.59
     - 0.96
     - 

The ramp deck was also run at ff_wcs_cold_low outside signoff, with the
same deck under that crossing's models, supply and temperature, because the
crossings configuration has no vco_ramp stanza yet. It gave ramp_lag_ns =
1.7 and ramp_excess_mhz = 1.9. The excess at every corner is the charging
current of b on the ramp (doc/failures/vco_copy_charges_b.rst), and the
ring overshoot and pushing are open faults
(doc/failures/vco_supply_pushing.rst).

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
     - 21.5
     - 22.7
     - 20.8
     - 20.8
     - 21.1
     - 22.7
     - 15 to 25
   * - VCTRL at 40 MHz (V)
     - 0.607
     - 0.438
     - 0.537
     - 0.538
     - 0.504
     - 0.534
     - 0.35 to VDD - 0.35
   * - K_VCO at 40 MHz (MHz/V)
     - 65.3
     - 101.3
     - 81.6
     - 81.2
     - 82.5
     - 84.1
     - 120 or less
   * - largest K_VCO, 0.35 V to VDD - 0.35 V (MHz/V)
     - 72.0
     - 103.5
     - 86.4
     - 83.9
     - 95.1
     - 85.6
     - 
   * - f at VDD - 0.25 V (MHz)
     - 53.5
     - 75.3
     - 70.0
     - 69.9
     - **64.1**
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
     - 3.55
     - 3.74
     - 4.01
     - 4.05
     - 3.37
     - 3.73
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
     - 0.356
     - 0.381
     - 0.396
     - 0.394
     - 0.435
     - **0.084**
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
     - 0.660
     - 0.694
     - 0.698
     - 0.699
     - **0.825**
     - 0.575
     - VDD - 0.35 or less
   * - start_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

At ff_wcs_cold_low the grid of vco_tune has no point between 0 and 0.35 V,
so its 0.084 V is an interpolation across the floor. The static curve of
vco_ramp at that crossing (22.5 MHz at 0.15 V, 22.8 MHz at 0.27 V,
23.3 MHz at 0.31 V) puts 23.2 MHz at about 0.30 V. The clamp rounds the
knee and raised the floor there from 22.0 to 22.7 MHz, and the 5 mV margin
of the unclamped design is gone.

The tuning curve at tt (vco_tune), in MHz at VCTRL = 0, 0.35, 0.45, 0.55,
0.65, 0.75, 0.85, 0.95 and 1.2 V, is 20.8, 24.1, 32.6, 41.0, 48.8, 56.1,
63.1, 70.0 and 80.8.

The loop's lock runs put VCTRL at 0.533 V at tt and 0.513 V at slow_cold
with the nominal codes (lock bench, schematic, before the clamp), near 40,
33 and 48 MHz at tt, slow_cold and fast_hot. K_VCO there is 81.5 MHz/V at tt
(vco_tune at 40 MHz), 76 MHz/V at slow_cold (chord from 0.45 to 0.55 V) and
70 to 73 MHz/V at fast_hot (chords either side of 0.65 V).

What limits the design
----------------------

The window is set by two spreads that do not follow each other. The passives
move the lock points by about +-22% (23.2 to 63.7 MHz over all codes and
corners), and the VCO follows them only through rppd in R1, by about +-10%.
The ring's frequency per microampere also differs by about 1.3 between ss
and ff at -40 C. All of it must fit between 0.35 V and VDD - 0.35 V, which is
only 0.38 V wide at 1.08 V, with K_VCO at most 120 MHz/V.

The tightest points are these.

* At ff_wcs_cold_low the fast cold ring has the highest floor (22.7 MHz)
  and the wcs passives the lowest lock point (23.2 MHz), which now falls at
  about 0.30 V, inside the knee that the clamp on x rounds. A clamp 0.5 um
  wide held x higher and still put that point at 0.32 V (scratch run), so
  the floor or the knee has to move for it.
* At ss_bcs_cold_low the slow cold ring has to reach the highest lock point
  of the bcs passives (63.7 MHz), which falls at 0.825 V, above
  VDD - 0.35 V = 0.73 V, and f at VDD - 0.25 V is 64.1 MHz against 66.9 MHz.
  These are the misses, and only under the assumed span. A steeper curve
  would raise K_VCO at ff_cold_low (103 MHz/V now) past 120 MHz/V
  (doc/failures/vco_control_copy.rst).
* At fast_hot the cell draws 5.51 uA at 40 MHz against 6 uA. The ring stages
  and the buffer take about 4.1 uA of it, and their crossover current grows
  at fast_hot (doc/failures/vco_first_cut_current.rst).

* The ring still copies the current that charges b, so after a 50 mV step
  its fastest cycle overshoots the final frequency by 66 to 94% of the step
  (doc/failures/vco_copy_charges_b.rst). The fixes tried on MPC's gate and
  on pb broke the ramp through the knee, and a sensor at R1's foot removed
  the overshoot but did not hold K_VCO over the corners
  (doc/failures/vco_foot_sensor.rst).
* Pushing by the VCO's own supply is -58 to +21%/V against 20%/V
  (doc/failures/vco_supply_pushing.rst).

R1 is 1731 um of 0.5 um rppd and MBN1 to MBN5 have 250 um2 of gate, so
the layout will have to fold both.
