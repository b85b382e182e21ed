VCO
===

The VCO is a three-stage current-starved ring with a restoring buffer
(design/vco.sch). A source-degenerated PMOS turns VCTRL into the reference
current, and the ring runs at a frequency proportional to that current, so
f falls as VCTRL rises (K_VCO < 0). At tt it reaches 40 MHz at VCTRL =
0.65 V with K_VCO = -93 MHz/V.

Design
------

Control current
~~~~~~~~~~~~~~~

MC (8 um by 1 um PMOS, gate on VCTRL) has its source on R1 (rppd, 0.5 um by
400 um, about 208 kohm) and its body tied to its source, so the body effect
does not add to the threshold. The current into the NMOS diode MD is
(VDD - VCTRL - Vsg)/R1, and the degeneration sets both the slope and the
current at VCTRL = 0. For a given frequency, K_VCO/f is about
1/(I (R1 + 1/gm)), so R1 was chosen to give 80 to 100 MHz/V at the
40 MHz point. MF (0.15 um by 20 um, gate on VSS) adds a floor of about
0.29 uA at tt, which keeps the ring running at VCTRL = VDD, where MC is off.

MNP copies a quarter of the reference current into the PMOS diode MPD,
which gives the gate voltage pb for the PMOS starving devices. Both
starving devices of every stage carry about the reference current.

Ring
~~~~

Every stage has its switches at the rails and its starving devices next to
the output: VDD, switch PMOS, starving PMOS (gate pb), output, starving NMOS
(gate nb), switch NMOS, VSS. With the starving devices at the rails instead,
the node between switch and starving device adds phase lead, and the DC
point of the ring turned stable at fast_hot (doc/failures/vco_ring_stable_dc.rst).
Starving both sides keeps the swing rail to rail
(doc/failures/vco_single_side_swing.rst).

Stage 1 is a NAND with EN. MP1B and MN1B are minimum length, so that EN low
holds n1 at VDD and the ring stops with n1 high, n2 low and n3 high. EN's
rising edge then pulls n1 down and the ring starts from a known state,
which does not rely on the DC point being unstable. The switches are 0.3 um
by 0.2 um. Longer switches have lower thresholds and even out the frequency
per microampere over the corners, but load the nodes more.

Buffer
~~~~~~

n3 ramps slowly (several ns per edge), so the buffer starts with two weak,
long inverters (0.15 um by 2 um, then 0.15 um by 0.6 um) to keep their
crowbar current small, and ends with a 0.6/0.3 um inverter that drives CK.
CK is low while EN is low. The phase generator does not care which CK edge
comes first.

All 15 internal nets carry a 2 fF wire load (CW1 to CW15). The drain
junction of MN2S at the operating point is 0.41 fF (cjd), with ad and as
computed by the kit from w.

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
     - control voltage, PMOS gate only, f falls as it rises
   * - EN
     - input
     - high runs, low stops the ring with CK low
   * - CK
     - output
     - clock to the phase generator

Results
-------

All figures come from the schematic netlist with ``signoff sim
signoff/omega_timebase.toml vco_tune --corner CORNER``. The bench feeds
VCTRL through 10 kohm with 1.5 pF to VDD, loads CK with the phase generator
(instantiated) and 10 fF, and raises EN through sg13g2_buf_1 2 ns into each
transient. It steps VCTRL over 0, 0.2 V to VDD - 0.2 V in 0.1 V steps, and
VDD, with one transient of 300 ns or more per point (eight periods at
least, 100 ps maximum step). f is taken from whole periods between the
third and the last rising CK edge. vctrl_40mhz_v is interpolated on the
grid, and three more points at that voltage and 20 mV either side give
kvco_mhz_per_v, idd_ua (the VCO supply alone, over whole periods) and the
CK duty. kvco_max_mhz_per_v is the largest slope between grid points from
0.2 V to VDD - 0.2 V where f is 30 to 55 MHz, or the slope at 40 MHz if
larger. A run takes 2 min 54 s (tt), 3 min 31 s (slow_cold) and 3 min 0 s
(fast_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - vctrl_40mhz_v
     - 0.653
     - 0.263
     - 0.932
     - 0.2 to VDD - 0.2
   * - kvco_mhz_per_v
     - -93.2
     - -60.9
     - -98.2
     - -120 or more, -80 to -100 at tt
   * - kvco_max_mhz_per_v
     - 96.9
     - 65.1
     - 98.4
     - 120 or less
   * - f_vctrl0_mhz
     - 87.6
     - 54.2
     - 112.5
     - 5 to 200
   * - f_vctrlvdd_mhz
     - 13.9
     - 8.35
     - 17.0
     - 5 to 200
   * - idd_ua (40 MHz)
     - 4.70
     - 4.57
     - 6.25
     - 6 or less
   * - ck_duty_pct (40 MHz)
     - 41.2
     - 48.2
     - 34.4
     -
   * - start_ns (EN to first CK edge)
     - 17.0
     - 16.0
     - 17.3
     -
   * - start_ok (every grid point oscillates)
     - 1
     - 1
     - 1
     - 1

The tuning curve at tt, in MHz from VCTRL = 0 to 1.2 V in the grid's
steps, is 87.6, 75.9, 69.0, 61.6, 53.6, 44.9, 35.6, 25.9, 17.4, 14.2, 13.9.
Above about 0.9 V, MC is off and the floor current alone sets f.

Simulation speed
~~~~~~~~~~~~~~~~

A 2 us transient of the VCO and the phase generator at tt (VCTRL = 0.65 V,
with the vco_tune loads and 100 fF on FOUT), under the project's
``method=gear reltol=1e-4``, in a scratch deck with one thread:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Wall time
     - f (MHz)
     - DCHG width (ns)
   * - 50 ps (or none, which gives tstep = 50 ps)
     - 91 s
     - 40.3605
     - 24.7695
   * - 100 ps
     - 62 s
     - 40.3506
     - 24.7758
   * - 250 ps
     - 41 s
     - 40.2797
     - 24.8210
   * - 1 ns
     - stops, timestep too small
     -
     -

A 100 ps maximum step keeps f within 0.025% of the 50 ps run at two thirds
of its time, and is what vco_tune uses. 250 ps is 0.2% off, too much for a
0.1% frequency target. Most of the time goes into the standard cells of the
phase generator, whose edges are far faster than the ring's.

Open items
----------

The current at 40 MHz is 6.25 uA at fast_hot, over the 6 uA target. In
scratch runs with a separate supply for the buffer, the buffer took about
2.2 uA of it (1 uA of that charges CK), the reference about 1.1 uA, and the
ring and the pb branch the rest.

At slow_cold, 40 MHz is reached at 0.263 V, 63 mV inside the limit, while
fast_hot has 188 mV to spare. The spread (0.26 to 0.93 V) comes from the
supply, which moves VCTRL one for one, and from the PMOS threshold over
process and temperature. Only the corner temperatures were simulated, not
tt at -40 C or 105 C.

R1 is 400 um of 0.5 um rppd, which is large, and a layout will have to fold
it.
