Supply sensitivity by block
===========================

The first loop's supply bench read 1.34 %/V at tt and 2.02 %/V at
slow_cold, while the rc_frame bench, which drives the RC network from plain
buffers at fixed temperatures, explained only about 0.12 %/V.

Most of that was the bench, not the circuit. It stepped the supply within
one loop run, and a 0.24 V step pushes the VCO by about 6%, which the loop
(time constant about 0.8 us at tt) had not settled within a few
microseconds; on top of it the park buffer made FOUT wander by 0.4%
(doc/failures/park_buffer_swing.rst). On the circuit with the thick-oxide
clamp the stepped bench read 3.22 %/V at tt, with the 1.32 V plateau still
moving by 0.33%/us. The supply bench now makes three 4 us runs side by
side, one at each supply, each starting at the VCTRL of its own lock
frequency, and reads the frequency over the last 2 us of each (``signoff
sim signoff/omega_timebase.toml supply --corner C``, schematic, the cells
of commit 8394fa0, 27 C):

.. list-table::
   :header-rows: 1

   * - Corner's process
     - f at 1.08 / 1.2 / 1.32 V (MHz)
     - Drift over the last 2 us (%/us)
     - sens_pct_per_v
   * - tt
     - 9.9176 / 9.9144 / 9.9099
     - -0.071 / -0.057 / -0.040
     - 0.376
   * - slow_cold
     - 8.2962 / 8.2924 / 8.2873
     - -0.107 / -0.092 / -0.061
     - 0.511
   * - fast_hot
     - 12.071 / 12.066 / 12.063
     - -0.023 / -0.020 / -0.010
     - 0.299

Each run starts 0.3 to 0.9% from its final frequency, since the start
ignores the loop's offset, and all three settle along nearly the same path,
so the differences between them are better known than the frequencies: at
tt the largest slope is 0.376 %/V from the 2 us means and 0.30 %/V from the
last 0.5 us of each run. The figures are below the specification's
1.5 %/V, and below the 1.0 %/V aimed at, at every corner. The .ci/run of commit dd1db86,
on the same cells with the VCO sweeps for the starts cut to five points,
gave 0.334, 0.470 and 0.259 %/V at tt, slow_cold and fast_hot.

Those runs had not settled. Each supply run now gives no figure unless its
1.2 us window drifts 0.002 %/us or less (doc/omega_timebase.rst, Near-lock
runs), and the .ci/run of commit 3cf36b1 (OTA with the start-up follower
and feed-forward capacitor, gear integration) read as below. The .ci/run of
commit 91747ff, whose near-lock runs use trapezoidal integration, gave
0.245, 0.259 and 0.274 %/V.

.. list-table::
   :header-rows: 1

   * - Corner's process
     - f at 1.08 / 1.2 / 1.32 V (MHz)
     - sens_pct_per_v
   * - tt
     - 9.91352 / 9.91066 / 9.90775
     - 0.245
   * - slow_cold
     - 8.28929 / 8.28697 / 8.28452
     - 0.247
   * - fast_hot
     - 12.07009 / 12.06620 / 12.06195
     - 0.293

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
0.19 %/V at the fast one, far below the 1.34 and 2.02 %/V of the first
loop. Its pieces are larger than their sum. The DAC, whose plates now sit
at V_C with junctions that follow the supply, takes about -0.2 %/V at every
corner, and the rest of the network, mostly the turn-off charge of MRST and
MDCH, gives back between 0 and 0.3 %/V (doc/failures/dac_fx_reset.rst).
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
and matters only through the loop's settling, which the supply bench's
drift per plateau shows. The table stays open until the shares add up to
the supply bench's figure (signoff/pending).
