Crossings
=========

The three sign-off corners put slow transistors with cold and low supply
and fast ones with hot and high supply. The crossings below take the other
combinations that the specification's ranges allow. Their configuration is
crossings/omega_crossings.toml, outside signoff/, so CI does not run it;
``make crossings`` runs each block's shortest bench at every crossing and
the lock bench at the two crossings where the passives pull against the
transistors. Every figure here is from the schematic netlists of commit
c91759c or the same cells, run with ``signoff sim
crossings/omega_crossings.toml BENCH --corner NAME``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - VDD
     - Temperature
   * - ss_hot_low
     - ss
     - wcs
     - 1.08 V
     - 105 C
   * - ff_cold_low
     - ff
     - bcs
     - 1.08 V
     - -40 C
   * - sf_typ, fs_typ
     - sf, fs
     - typical
     - 1.2 V
     - 27 C
   * - ss_bcs_cold_low
     - ss
     - bcs
     - 1.08 V
     - -40 C
   * - ff_wcs_cold_low
     - ff
     - wcs
     - 1.08 V
     - -40 C

VCO (vco_tune)
--------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - f at VCTRL = 0
     - VCTRL at 40 MHz
     - K_VCO at 40 MHz
     - f at VDD - 0.25 V
     - Current at 40 MHz
   * - ss_hot_low
     - 21.0 MHz
     - 0.608 V
     - 65.7 MHz/V
     - 53.5 MHz
     - 3.53 uA
   * - ss_bcs_cold_low
     - 20.9 MHz
     - 0.504 V
     - 82.8 MHz/V
     - 64.0 MHz
     - 3.35 uA
   * - ff_wcs_cold_low
     - 22.0 MHz
     - 0.537 V
     - 85.3 MHz/V
     - 63.2 MHz
     - 3.73 uA
   * - fs_typ
     - 20.2 MHz
     - 0.540 V
     - 82.0 MHz/V
     - 69.9 MHz
     - 4.04 uA

The ff_cold_low and sf_typ runs had not finished when this was written.
Every crossing that ran keeps the floor between 15 and 25 MHz and the
40 MHz point between 0.35 V and VDD - 0.35 V, with K_VCO under 120 MHz/V.

OTA (ota_dc)
------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gm
     - Gain
     - Output range with 50 mV to spare
     - Current
   * - ss_hot_low
     - 4.83 uS
     - 72.3 dB
     - **0.465 to 0.63 V**
     - 2.63 uA
   * - ff_cold_low
     - 7.36 uS
     - 78.5 dB
     - **0.41 to 0.765 V**
     - 2.64 uA
   * - sf_typ
     - 5.99 uS
     - 76.9 dB
     - **0.46 to 0.825 V**
     - 2.64 uA
   * - fs_typ
     - 6.12 uS
     - 77.3 dB
     - **0.425 to 0.815 V**
     - 2.69 uA
   * - ss_bcs_cold_low
     - 6.95 uS
     - 79.9 dB
     - **0.47 to 0.77 V**
     - 2.45 uA
   * - ff_wcs_cold_low
     - 6.84 uS
     - 77.9 dB
     - **0.41 to 0.765 V**
     - 2.64 uA

The OTA misses its output range (0.25 V to VDD - 0.25 V) at every crossing,
as at the corners; it stands in signoff/pending. At ss_hot_low the range
is only 0.165 V wide and the VCO's 40 MHz point (0.608 V) lies inside it
with 22 mV to spare. Gm stays within -20% and +23% of its typical 6.05 uS.

Passives
--------

The passives' worker ran dac_codes, divider_codes and rc_frame at every
crossing (doc/blocks/cap_dac.rst, doc/blocks/tc_divider.rst and
doc/blocks/rc_network.rst have the tables). They hold at all six, except
the fine section's span, which is 1.23 coarse steps at ff_cold_low against
1.3, and rc_frame at ss_bcs_cold_low, whose supply spread is 0.139% against
0.1% and temperature spread 0.149% against 0.15%
(doc/failures/rc_supply_ss_bcs.rst). Both stand in signoff/pending.

Not run
-------

integrator_park and phase_timing were not run at the crossings with the
cells of this commit, and the lock bench at ss_bcs_cold_low and
ff_wcs_cold_low is recorded below only where it finished.
