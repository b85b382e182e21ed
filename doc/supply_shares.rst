Supply sensitivity by block
===========================

The supply bench (``signoff sim signoff/omega_timebase.toml supply --corner
C``) runs the loop at 1.08, 1.2 and 1.32 V side by side, each run from near
lock, and reads each run's frequency over its last 1.2 us. The row
supply_sensitivity is met at every corner in sign-off. The bench's slope is
not a figure of the loop, though. Its near-lock runs read a shallower slope
above 1.2 V than lock runs of the whole circuit that have settled, most
likely because they end before a slowly settling node has reached its steady
state, which FOUT's drift over the window does not show. So the bench's
figures are withdrawn from the README's results table and are not quoted
here.

The table below splits the supply dependence of the frequency into each block's share,
each measured in the loop's own conditions. Figures are the slope of f in
%/V over 1.08 to 1.2 V and over 1.2 to 1.32 V, at 27 C, at each process
corner, from the schematic netlists.

RC network
----------

``signoff sim signoff/omega_timebase.toml supply_share --corner CORNER``
runs the real phase generator (design/phase_gen.spice), clocked at 40 MHz
by a sg13g2_inv_1 with real edges and enabled 10 ns into the run, driving
rc_network, cap_dac and tc_divider at the nominal codes (coarse 22, fine
16, TC 8), behind the loop benches' 10 ohm and 100 pF supply. The
integrator's switches are being redesigned, so 10 fF stands in for the
load of its INN switch on VC (beside the 10 fF wire load). Each supply gets
five frames, and the last three are averaged. The held V_C is read 5 ns
into INT against V_R at the same time and turned into frequency as the loop
would, df/f = -(V_C/V_R - 1) / ln(VDD/V_R).

The total is split as follows, and the five shares in the upper rows add
up to it exactly:

* reset settling is V_C against VDD 0.3 ns before RST_B rises;
* the DCHG width is the time-integral of MDCH's gate over VDD, in % of the
  25 ns period, so it holds the phase generator and rc_network's own
  buffer together (the phase generator's pin alone is given below);
* the DAC's share is the difference from a second rc_network on the same
  phases with a plain 660 fF capacitor in place of cap_dac, so it holds its
  plates' junctions and the turn-off charge of its reset switches;
* the switch resistance is R_on/R0 - k R_on2/R2 from operating points of
  static copies, what the replica in R2 leaves;
* switch injection and the rest is what remains of the plain-capacitor
  copy: the turn-off charge of MRST and MDCH, the resistors' and MIM's
  voltage dependence and leakage.

.. list-table::
   :header-rows: 1

   * - Contribution
     - tt (%/V)
     - slow_cold process (%/V)
     - fast_hot process (%/V)
     - Run
   * - RC network, held V_C against V_R
     - -0.039 / -0.112
     - -0.014 / -0.035
     - -0.193 / -0.132
     - supply_share
   * - reset settling
     - 0.019 / 0.129
     - -0.006 / 0.013
     - 0.145 / 0.105
     - supply_share
   * - DCHG width at MDCH's gate
     - -0.071 / -0.040
     - -0.084 / -0.013
     - -0.094 / -0.047
     - supply_share
   * - DAC, plates and reset switches
     - -0.220 / -0.202
     - -0.263 / -0.212
     - -0.244 / -0.214
     - supply_share
   * - switch resistance left by the replica
     - 0.003 / 0.000
     - 0.003 / 0.001
     - -0.003 / -0.009
     - supply_share
   * - switch injection and the rest
     - 0.231 / 0.000
     - 0.335 / 0.177
     - 0.003 / 0.033
     - supply_share
   * - DCHG width at the phase generator's pin (part of the width row)
     - 0.072 / 0.048
     - 0.121 / 0.110
     - 0.011 / 0.023
     - supply_share

The RC network's share is 0.11 %/V at tt, 0.04 %/V at the slow process and
0.19 %/V at the fast one. Its pieces are larger than their sum. The DAC,
whose plates now sit at V_C with junctions that follow the supply, takes
about -0.2 %/V at every corner, and the rest of the network, mostly the
turn-off charge of MRST and MDCH, gives back between 0 and 0.3 %/V
(doc/failures/dac_fx_reset.rst).
rc_network's DCHG buffer turns the phase generator's width change of about
+0.07 %/V into -0.04 to -0.09 %/V at the switch, as designed
(doc/failures/dchg_edge_supply.rst). Each share moves by a few hundredths
of a %/V between runs from the time step alone, so only differences larger
than that mean anything. At the ss_bcs_cold_low crossing, where rc_frame
misses its supply budget (doc/blocks/rc_network.rst), the same deck gives
-0.060 / -0.131 %/V for the RC network (a scratch run with the crossing's
models, schematic).

OTA and VCO
-----------

These shares are not measured yet. The integrator's offset weight of about
five (doc/blocks/integrator.rst) means that every 0.1 mV/V of OTA offset
against VDD costs about 0.12 %/V of f, so that row comes first. The VCO's
own supply pulling drops out in lock, because C_INT integrates any error,
and matters only through the loop's settling. The table stays open until
the shares add up to the loop's slope from lock runs that have settled
(signoff/pending).
