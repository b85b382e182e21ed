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

C0's fixed part is one cap_cmim of 15.795 um by 15.8 um (about 377 fF). It
is sized so that the loop runs at 10 MHz at tt with the nominal codes
(coarse 22, fine 16, TC 8). The whole VC node is then 1036 fF in the hold,
of which 13 fF sits on rbot.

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
-40, 27 and 105 C, at the corner's process. The bench takes about 30 s alone
(52 s and 89 s were seen with two runs sharing the machine).

ferr is the loop's own figure. T_lock = T + R0 C0 ln(V_C/V_R) is the
period at which the held V_C would equal V_R, and ferr compares
1/T_lock with 1/(R0 C0 ln(1 + R1/R2)) built from copies of the kit's
resistors and the VC capacitance (AC at 10 MHz, DCHG on) at that temperature.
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
     - 0.029
     - 0.046
     - 0.088
     - 0.1 or less
   * - ferr_temp_spread_pct
     - 0.018
     - 0.047
     - 0.060
     - 0.15 or less
   * - ratio_supply_spread_pct
     - 0.278
     - 0.267
     - 0.273
     - see below
   * - ratio_temp_spread_pct
     - 0.151
     - 0.123
     - 0.156
     - see below
   * - reset_error_ppm
     - 6.1
     - 8.1
     - 30.8
     - 100 or less
   * - leak_na (largest of the nine points)
     - 1.98
     - 0.13
     - 12.4
     - 20 or less
   * - T_lock at the corner's own supply and temperature (ns)
     - 25.03
     - 30.10
     - 20.54
     -
   * - ferr at the corner's own supply and temperature (%)
     - 2.00
     - 1.97
     - 2.12
     -
   * - DCHG width error at the pin (ps)
     - -1.2 to 1.8
     - -1.1 to 0.3
     - -0.8 to 0.1
     -

The ratio spreads are larger than the ferr spreads because the held V_C
carries MDCH's resistance, which moves by about a third over 1.08 to
1.32 V. That drift is cancelled in the loop by MREP in V_R, which is the
point of the replica, and ferr shows what remains. The 0.1% and 0.15%
budgets are met by ferr at every corner and are not met by the bare ratio.
The 2% offset of ferr is the rbot charge sharing above.

The supply current is not measured by this bench. From C0 (1.04 pF) and a
0.6 V swing each 100 ns frame, it is about 6.2 uA at tt.

Open items
----------

ferr_supply_spread_pct at fast_hot (0.088%) leaves little margin. It depends
on the edge of the DCHG driver, so the phase generator should drive DCHG
with at least a sg13g2_buf_1 and a load near the 10 fF assumed here.
