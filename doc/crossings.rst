Crossings
=========

The three sign-off corners put slow transistors with cold and low supply
and fast ones with hot and high supply. The crossings below take the other
combinations that the specification's ranges allow. Their configuration is
crossings/omega_crossings.toml, outside signoff/, so CI does not run it;
``make crossings`` runs each block's shortest bench at every crossing and
the lock bench at the two crossings where the passives pull against the
transistors. Every figure here is from schematic netlists, run with
``signoff sim crossings/omega_crossings.toml BENCH --corner NAME``: the VCO,
OTA and passives sections on the cells of commit c91759c, which those
blocks keep, and the integrator, phase generator and lock sections on the
cells they name.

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

The lock span is the VCTRL of the lowest and highest lock point over the
DAC codes, taken with the lock frequencies of the crossing's passives
corner (typical passives as tt, wcs as slow_cold, bcs as fast_hot), so it
is an estimate at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f at VCTRL = 0
     - VCTRL at 40 MHz
     - K_VCO at 40 MHz
     - f at VDD - 0.25 V
     - Current at 40 MHz
     - Lock span
   * - ss_hot_low
     - 21.0 MHz
     - 0.608 V
     - 65.7 MHz/V
     - 53.5 MHz
     - 3.53 uA
     - 0.375 to 0.661 V
   * - ff_cold_low
     - 22.0 MHz
     - 0.440 V
     - 102.8 MHz/V
     - 75.3 MHz
     - 3.72 uA
     - 0.385 to 0.694 V
   * - sf_typ
     - 20.4 MHz
     - 0.538 V
     - 82.1 MHz/V
     - 70.0 MHz
     - 4.00 uA
     - 0.402 to 0.698 V
   * - fs_typ
     - 20.2 MHz
     - 0.540 V
     - 82.0 MHz/V
     - 69.9 MHz
     - 4.04 uA
     - 0.403 to 0.700 V
   * - ss_bcs_cold_low
     - 20.9 MHz
     - 0.504 V
     - 82.8 MHz/V
     - **64.0 MHz**
     - 3.35 uA
     - 0.436 to **0.825 V**
   * - ff_wcs_cold_low
     - 22.0 MHz
     - 0.537 V
     - 85.3 MHz/V
     - 63.2 MHz
     - 3.72 uA
     - 0.355 to 0.577 V

Every crossing keeps the floor between 15 and 25 MHz and the 40 MHz point
between 0.35 V and VDD - 0.35 V, with K_VCO under 120 MHz/V. At
ss_bcs_cold_low, slow transistors meet fast passives: the highest lock
point needs 0.825 V against 0.73 V, and the ring reaches only 64.0 MHz at
VDD - 0.25 V against the 66.9 MHz that code 0 of bcs passives needs. The
passives move the lock points by about 22% while the VCO follows them only
through its rppd resistor (about 10%). A steeper curve would take K_VCO at
ff_cold_low (103 MHz/V) past 120 MHz/V. The phase generator followed the
ring at VCTRL = VDD at every crossing (CK over FOUT 3.994 to 3.996).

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
is only 0.165 V wide, so only lock points from 0.465 to 0.63 V keep every
OTA device saturated, against a lock span of 0.375 to 0.661 V. Gm stays
within -20% and +23% of its typical 6.05 uS.

Integrator (integrator_park)
----------------------------

Run on the cells of commit 3cf36b1 (the OTA with its start-up follower and
feed-forward capacitor, C_INT 0.15 pF, the thick-oxide enable clamp and the
1 um input switches). The charge per frame is taken at V_C = V_R.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Charge per frame, -40 / 27 / 105 C (fC)
     - Current into VCTRL (nA)
     - Offset weight, -40 / 27 / 105 C
     - Capacitance on VCTRL (pF)
   * - ss_hot_low
     - **0.0418** / **0.0347** / **0.0289**
     - **0.195**
     - 4.14 / 4.66 / 4.84
     - 0.209
   * - ff_cold_low
     - **0.0307** / **0.0315** / **0.0257**
     - 0.090
     - 4.95 / 4.94 / 4.94
     - 0.178
   * - sf_typ
     - **0.0359** / **0.0372** / **0.0337**
     - 0.093
     - 4.93 / 4.92 / 4.92
     - 0.193
   * - fs_typ
     - **0.0150** / **0.0159** / 0.0135
     - -0.103
     - 4.94 / 4.92 / 4.93
     - 0.193
   * - ss_bcs_cold_low
     - **0.0430** / **0.0355** / **0.0296**
     - **0.196**
     - 4.15 / 4.67 / 4.84
     - 0.178
   * - ff_wcs_cold_low
     - **0.0293** / **0.0302** / **0.0244**
     - 0.089
     - 4.95 / 4.94 / 4.95
     - 0.208

As at the corners, the OTA and the 1 um switches put a steady 0.014 to
0.043 fC into C_INT each frame against the 0.015 budget; its spread over
-40 to 105 C, what survives the trim, is 0.013 fC or less. The current
into VCTRL, the OTA's systematic output current, reaches 0.20 nA with slow
NMOS against the 0.15 nA that the budget sets at fast_hot. Both stand in
signoff/pending (integrator-park). The earlier OTA and C_INT of 1.1 pF
gave up to 0.056 fC and -0.27 nA here.

Phase generator (phase_timing)
------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - DCHG skew (ps)
     - Gaps RST-DCHG / DCHG-INT / INT-RST (ns)
     - FOUT duty (%)
     - Current (uA)
     - DCHG skew at 200 MHz (ps)
   * - ss_hot_low
     - -9.5
     - 12.41 / 12.75 / 0.29
     - 49.89
     - 4.29
     - -6.0
   * - ff_cold_low
     - -1.4
     - 12.44 / 12.66 / 0.18
     - 49.95
     - 4.43
     - -2.0
   * - sf_typ
     - 1.2
     - 12.44 / 12.65 / 0.18
     - 49.99
     - 4.87
     - 0.9
   * - fs_typ
     - -12.5
     - 12.44 / 12.66 / 0.18
     - 49.85
     - 4.85
     - -12.9
   * - ss_bcs_cold_low
     - -11.3
     - 12.41 / 12.76 / 0.29
     - 49.88
     - 4.26
     - -8.1
   * - ff_wcs_cold_low
     - -1.4
     - 12.44 / 12.66 / 0.18
     - 49.95
     - 4.43
     - -2.0

The phase generator meets its budget at every crossing: DCHG skew of
12.5 ps or less against 50, at most 4.87 uA against 5, the outputs idle
with EN low, and it works at 200 MHz. It holds only standard cells, so the
passives' corner does not move it (ff_cold_low and ff_wcs_cold_low agree).

Passives
--------

The passives' worker ran dac_codes, divider_codes and rc_frame at every
crossing (doc/blocks/cap_dac.rst, doc/blocks/tc_divider.rst and
doc/blocks/rc_network.rst have the tables). They hold at all six, except
the fine section's span, which is 1.23 coarse steps at ff_cold_low against
1.3, and rc_frame at ss_bcs_cold_low, whose supply spread is 0.139% against
0.1% and temperature spread 0.149% against 0.15%
(doc/failures/rc_supply_ss_bcs.rst). Both stand in signoff/pending.

Lock (lock bench)
-----------------

Run on the cells of commit 3cf36b1 (the OTA with its start-up follower and
feed-forward capacitor, C_INT 0.15 pF, the VCO's clamp on x), with the
15 us lock run (``signoff sim crossings/omega_crossings.toml lock --corner
C``, schematic).

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_lock_us
     - f_err_pct
     - overshoot_pct
     - fout_peak_pct
     - drift_pct_per_us
     - t_start_us
   * - ss_bcs_cold_low
     - 1.70
     - 20.71
     - 0.0085
     - 0.0039
     - 0.00031
     - 4.70
   * - ff_wcs_cold_low
     - 2.58
     - -17.46
     - 0.0040
     - 0.0040
     - 0.00035
     - 5.58

Both runs lock from below without overshoot and hold lock_drift, as they
did with the first OTA and C_INT of 1.09 pF (7.70 and 6.82 us then). With the
0.15 um input switches ss_bcs_cold_low had overshot by 21.4% and drifted
by 0.0147%/us, the same slow-switch memory as at slow_cold
(doc/failures/slow_cold_overshoot.rst). Neither crossing is a row of the
configuration; the remaining crossing misses stand in signoff/pending.
