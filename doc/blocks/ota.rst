OTA
===

The OTA is a single-stage folded cascode with an NMOS input pair. It turns
V_R - V_C into a current that the integrator collects on C_INT, so what we
care about is a steady Gm, a small offset and high output resistance rather
than speed.

Design
------

The input pair (M1, M2) is 10 um by 10 um per side and runs near weak
inversion at 0.4 uA each. Each source has about 75 kohm of rppd (R1, R2)
between it and the common tail (MT, 0.8 uA). The degeneration roughly halves
the spread of the pair's own gm, which follows kT/q, so Gm stays within
-9% to +7% of its typical 6.05 uS over the corners. The resistors carry the
pair current and drop about 30 mV, which the tail can afford at V_R = 0.54 V.

The pair folds into two PMOS sources (MP1, MP2, 0.5 uA each) and wide PMOS
cascodes (MC1, MC2), so each output branch carries about 0.1 uA. The load is
a simple cascode mirror: MN3 and MN1 are both diode-connected on the X side,
and MN4 and MN2 copy their gate voltages on the output side. The two halves
therefore see the same drain voltages at every corner, which keeps the
systematic offset below 0.1 mV. We first tried a wide-swing mirror with a
separate cascode bias, but the long-L NMOS threshold in this kit is only
about 0.1 V at fast_hot and the mirror's input cascode dropped out of
saturation (see doc/failures/ota_mirror_fast_hot.rst).

All bias currents come from the 1 uA IBIAS diode (MB). MNPB feeds the PMOS
bias diode MPB, and MNCP feeds MPCP, a small PMOS diode in strong inversion
that sets the cascode gate VCP. Current mirrors use L = 10 um.

Offset
~~~~~~

By Pelgrom (A_VT of 3.9 mV um for NMOS and 2.2 mV um for PMOS) the pair
contributes 0.55 mV, MP1/MP2 about 0.4 mV and MN1/MN2 about 0.5 mV. MN1 and
MN2 are narrow (0.6 um by 10 um) so that their gm stays low. A fixed-seed
mismatch run of 200 samples (seeds 0 to 199, tt, 27 C, mos_tt_mismatch and
res_typ_mismatch, ngspice ``mc_source`` in a scratch deck outside the
repository) gave a sigma of 0.89 mV and a mean of 0.05 mV. This is the row
with the least margin.

The input capacitance is large. The operating-point Cgg of M1 is 0.35 pF at
tt, so a 1 pF C0 sees a sharing factor C0/(C0 + C_in) of about 0.75 rather
than the 0.92 in the plan. The integrator's loop gain below already includes
it.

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

Results
-------

All figures come from the schematic netlist with
``signoff sim signoff/omega_timebase.toml ota_dc --corner CORNER``. The bench
takes about 1.5 s per corner. The offset is systematic only (input needed for
zero output current with OUT at VDD/2), and the supply current includes the
1 uA bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - gm_us
     - 6.05
     - 6.49
     - 5.49
     - about 6, within +-30%
   * - gain_db
     - 77.1
     - 79.4
     - 72.8
     - 66 or more
   * - vos_mv (systematic)
     - -0.007
     - 0.016
     - -0.070
     -
   * - idd_ua
     - 2.67
     - 2.45
     - 2.85
     - 5 or less
   * - out_low_v
     - 0.44
     - 0.47
     - none
     - 0.25
   * - out_high_v
     - 0.82
     - 0.77
     - none
     - VDD - 0.25
   * - sat_margin_mid_mv
     - 80
     - 65
     - 38
     - 50
   * - sat_margin_target_mv
     - -111
     - -120
     - -117
     - 50
   * - diode_margin_mv
     - 132
     - 218
     - 19
     -

out_low_v and out_high_v bound the output range over which every device
whose drain moves with OUT keeps 50 mV over the model's vdss.
sat_margin_target_mv is the worst margin over 0.25 V to VDD - 0.25 V and
sat_margin_mid_mv the worst at OUT = VDD/2. Diode-connected devices are
reported apart (diode_margin_mv), because their Vds is their own Vgs.

Open items
----------

The output range misses the target at slow_cold (0.47 to 0.77 V against
0.25 to 0.83 V). PSP's vdss never drops below about 4.2 kT/q (85 mV at
-40 C), so two stacked devices with 50 mV spare each need 0.27 V from a
rail, and the 0.25 V target is out of reach for any cascode. The bottom rail
costs more again, because the simple cascode mirror puts MN1's Vgs (about
0.3 V at slow_cold) under the output cascode. If the VCO needs VCTRL below
0.47 V at slow_cold, the OTA still drives in the right direction, but its gain drops and its
zero-input current grows there.

At fast_hot no output voltage gives 50 mV on every device. MN1/MN2 keep
only 38 mV and the IBIAS diode 19 mV, because the long-L threshold is about
0.1 V there. The saturation rule applies at slow_cold, and the gain at
fast_hot is still 72.8 dB.

The ota_offset mismatch run (30 fixed-seed samples at tt, schematic) gives a
sigma of 0.858 mV at 27 C and 0.069 mV for the offset's change from -40 to
105 C. A redesign for the full output range was set aside because it
started too slowly from power-up (doc/failures/ota_bias_startup.rst), so
the output range stays open in signoff/pending. Its Gm falls by 3 dB at
3.1 MHz (a small-signal sweep of Gm into a shorted output at tt), fast
enough for a 10 MHz frame.
