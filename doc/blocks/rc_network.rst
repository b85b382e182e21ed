RC network
==========

The RC network holds C0 and R0, the timing pair of the loop. Each frame the
reset PMOS charges C0 to VDD, the discharge switch then lets C0 run down
through R0 for one VCO period, and C0 holds the result (V_C) for the
integrator. The cap DAC (cap_dac) is the other part of C0.

Design
------

MRST is a 1.5 um minimum-L PMOS from VDD to VC, gated by RST_B. Its on
resistance gives a reset time constant of about 2 ns at slow_cold, so C0
reaches VDD within 10 ppm in the 25 ns reset phase. It is kept small because
it is also the largest leakage path into VC during the hold.

R0 is an rppd resistor 1 um wide and 139.85 um long (36.0 kohm at 27 C). Its
top end is VC and its bottom end (rbot) goes to VSS through MDCH, a 2 um
minimum-L NMOS in four fingers. MDCH has an on resistance of about 372 ohm
at tt (1.03% of R0). The resistance and its drift over supply and
temperature are cancelled by MREP in tc_divider, a 0.52 um copy with its gate
on VDD.

MDCH is driven through a local buffer of two inverters (MB1N/MB1P, then
MB2N/MB2P). The switch turns on and off where its gate crosses the threshold
rather than VDD/2, so with the slow edge of a sg13g2_buf_1 the on-time moved
by about 30 ps over 1.08 to 1.32 V. The buffer gives MDCH a sharp edge, and
its first stage has a weak PMOS (1 um against 1 um NMOS) on purpose, which
shifts its trip point just enough to cancel what is left of the effect. See
doc/failures/dchg_edge_supply.rst.

C0's fixed part is one cap_cmim of 15.13 um square (about 346 fF). With the
nominal codes (coarse 22, fine 16, TC 8) the VC node is about 1026 fF in the
hold at tt, of which 13 fF sits on rbot.

RST_B also drives the reset devices of cap_dac (about 15 um of minimum-L
PMOS gate), which short the DAC's off cells and tie its coupling node to VC
during the reset phase (doc/blocks/cap_dac.rst). They turn off together with
MRST and their channel charge lifts the held V_C, by about 1.4% at tt. This
moves the lock point but hardly its spreads: the held V_C reaches V_R after
25.29 ns at tt (rc_frame), which is 9.89 MHz at the nominal codes, about 2%
below what dac_codes computes from capacitance alone. The injection's share
of the supply and temperature spreads is inside the rc_frame figures below
(doc/failures/dac_fx_reset.rst).

Charge sharing with rbot
~~~~~~~~~~~~~~~~~~~~~~~~

The capacitance on R0's ground end (R0's own body capacitance, MDCH's drain
and the 2 fF wire load, 13.1 fF in all) is at ground when DCHG opens. Within
about 0.5 ns it charges from VC through R0, so the held V_C ends up about
1.3% below the value at the end of DCHG. The loop then locks about 2% faster
than R0 C0 ln(1 + R1/R2) would predict. The share is a fixed fraction of
V_C, so it moves the trim centre but not the spreads. The DAC design and
dac_codes include it (doc/failures/rbot_charge_sharing.rst).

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
   * - VC
     - inout
     - C0 top plate, V_C to the integrator, cap_dac on the same net
   * - RST_B
     - input
     - low charges C0 to VDD
   * - DCHG
     - input
     - high connects R0's ground end to VSS

Results
-------

All figures are from the schematic netlist with ``signoff sim
signoff/omega_timebase.toml rc_frame --corner CORNER``, with cap_dac at
coarse 22 and fine 16 and tc_divider at TC 8. RST_B and DCHG come from
sg13g2_buf_1 drivers. Every corner is run at 1.08, 1.2 and 1.32 V and at
-40, 27 and 105 C, at the corner's process (about 1 to 2 min per corner).

ferr is the loop's own figure. T_lock = T + R0 C0 ln(V_C/V_R) is the
period at which the held V_C would equal V_R, and ferr compares
1/T_lock with 1/(R0 C0 ln(1 + R1/R2)) built from copies of the kit's
resistors and the VC capacitance (AC at 10 MHz, DCHG on, VC at 0.9 V, the
DAC's floating nets tied to VC through 100 Mohm) at that temperature.
T is the DCHG width measured at the pin. The ratio is the held V_C against
VDD exp(-T/(R0 C0)).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - ferr_supply_spread_pct
     - 0.032
     - 0.073
     - 0.089
     - 0.1 or less
   * - ferr_temp_spread_pct
     - 0.045
     - 0.038
     - 0.068
     - 0.15 or less
   * - ratio_supply_spread_pct
     - 0.253
     - 0.240
     - 0.264
     - see below
   * - ratio_temp_spread_pct
     - 0.134
     - 0.111
     - 0.137
     - see below
   * - reset_error_ppm
     - 14.7
     - 46.7
     - 65.2
     - 100 or less
   * - leak_na (largest of the nine points)
     - 2.34
     - 0.24
     - 14.8
     - 20 or less
   * - T_lock at the corner's own supply and temperature (ns)
     - 25.29
     - 30.27
     - 20.88
     -
   * - ferr at the corner's own supply and temperature (%)
     - -0.05
     - 0.23
     - -0.22
     -
   * - DCHG width error at the pin (ps)
     - -1.4 to 0.9
     - -1.2 to 1.3
     - -1.0 to 0.6
     -

The ratio spreads are larger than the ferr spreads because the held V_C
carries MDCH's resistance, which moves by about a quarter over 1.08 to
1.32 V. That drift is cancelled in the loop by MREP in V_R, which is the
point of the replica, and ferr shows what remains. The 0.1% and 0.15%
budgets are met by ferr at every corner and are not met by the bare ratio.
ferr no longer carries the 2% of the rbot charge sharing alone, because
the DAC's reset charge lifts V_C by about as much in the other direction.

The leakage at fast_hot is the net of MRST, which leaks into VC, and the
off NMOS of MDCH and the DAC, which leak out of it. The DAC's off plates
now sit near V_C, so their switches leak with the full V_C across them.

The supply current is not measured by this bench. From C0 (1.03 pF) and a
0.6 V swing each 100 ns frame, it is about 6.2 uA at tt.

Mismatch
--------

Two plain decks are run with ``signoff sim signoff/omega_timebase.toml
BENCH --corner CORNER --samples 30`` (fixed seeds, schematic). The
population bench takes its spreads from these.

rc_match computes f0 = 1/(4 (R0 + R_on) C0 ln(1 + x)) as dac_codes does,
with rc_network and cap_dac at the nominal codes and tc_divider at the lot's
TC code (from design/nominal_codes.spice, chosen by the resistor corner),
and prints its error against 10 MHz. switch_match prints the period error
that the discharge switch leaves against its replica in R2,
R_on/R0 - k R_on2/R2 with k = x/((1 + x) ln(1 + x)).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt mean / sigma
     - slow_cold mean / sigma
     - fast_hot mean / sigma
     - Row
   * - rc_match.f0_err_pct
     - 0.80 / 0.217
     - -16.08 / 0.185
     - 22.66 / 0.262
     - rc_f0_match, 3 sigma within -30 to 30%
   * - rc_match.c0_ff
     - 993.7 / 0.357
     - 1085.2 / 0.391
     - 902.7 / 0.325
     -
   * - switch_match.switch_err_pct
     - 0.0004 / 0.0314
     - -0.017 / 0.0552
     - 0.007 / 0.0293
     - switch_match, sigma 0.06% or less
   * - switch_match.ron_ohm
     - 370.9 / 4.77
     - 466.2 / 9.87
     - 378.0 / 4.12
     -
   * - switch_match.ron2_ohm
     - 1422 / 37.4
     - 1793 / 71.2
     - 1446 / 29.9
     -

The switch row's limit follows from the supply budget. The trim removes the
switch pair's offset at 27 C and 1.2 V, but the offset scales with R_on,
which moves by about 27% over 1.08 to 1.32 V. So 3 sigma (0.18%) may move
by 0.05%, half of the rc_network's 0.1%. slow_cold, where the replica's
0.52 um device is least matched, has 8% of margin.

Crossings
---------

``signoff sim crossings/omega_crossings.toml rc_frame --corner CROSSING``
(schematic). The bench sweeps supply and temperature itself, so
ss_hot_low and ff_cold_low repeat slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ferr_supply_spread_pct
     - ferr_temp_spread_pct
     - reset_error_ppm
     - leak_na
   * - ss_hot_low
     - 0.073
     - 0.038
     - 46.7
     - 0.24
   * - ff_cold_low
     - 0.089
     - 0.068
     - 65.2
     - 14.8
   * - sf_typ
     - 0.043
     - 0.063
     - 11.4
     - 1.81
   * - fs_typ
     - 0.049
     - 0.053
     - 32.8
     - 8.66
   * - ss_bcs_cold_low
     - **0.139**
     - 0.149
     - 13.6
     - 0.16
   * - ff_wcs_cold_low
     - 0.067
     - 0.127
     - 65.5
     - 18.4

Open items
----------

With slow transistors and bcs passives (ss_bcs_cold_low) the supply spread
is 0.139% against 0.1%, and the temperature spread 0.149% against 0.15%.
There the loop period is shortest and the DCHG edges slowest, and the
balance between the DAC and the rest of the network no longer holds: at
105 C ferr rises from -0.347% at 1.08 V to -0.208% at 1.32 V. A weaker
PMOS in the DCHG buffer's first stage helps there (MB1P of 0.8 um gives
0.107%, 0.6 um gives 0.062%), but then slow_cold misses (0.127% and
0.167%), so this knob cannot serve both passive corners of the slow
process, and 1.25 um made ss_bcs_cold_low worse (0.215%). These were
scratch runs of rc_frame in the passives run folder (schematic). MB1P
stays at 1 um, and this crossing is not mended yet
(doc/failures/rc_supply_ss_bcs.rst).

At ff_wcs_cold_low the leakage (18.4 nA) comes within 9% of the 20 nA
budget.

ferr_supply_spread_pct at fast_hot (0.089%) leaves 11% of margin, and it
rests on the balance described in doc/failures/dac_fx_reset.rst, which has
to be checked after extraction. It depends on the edge of the DCHG driver,
so the phase generator should drive DCHG with at least a sg13g2_buf_1 and a
load near the 10 fF assumed here.
