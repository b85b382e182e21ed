Supply spread at slow transistors with bcs passives
===================================================

What failed
-----------

At the ss_bcs_cold_low crossing rc_frame reads ferr_supply_spread_pct =
0.139 against the rc_network's 0.1% budget, and ferr_temp_spread_pct =
0.149 against 0.15% (``signoff sim crossings/omega_crossings.toml rc_frame
--corner ss_bcs_cold_low``, schematic). The three main corners meet both.

Cause
-----

The held V_C's supply dependence is the sum of parts that pull in
opposite directions: the DAC's plates and leakage, the reset switches'
turn-off charge and the DCHG edge at the discharge switch
(doc/supply_shares.rst). With slow transistors the edges are slowest, and
with bcs passives the period is shortest (20.9 ns), so the edge's share is
largest here and the sum no longer cancels. ferr rises by 0.139% from
1.08 to 1.32 V at 105 C.

Fix
---

Open. The trip point of the DCHG buffer's first stage is the obvious knob,
but a weaker MB1P that mends this crossing breaks slow_cold (MB1P of
0.8 um: 0.107% here, 0.127% at slow_cold; 0.6 um: 0.062% and 0.167%),
from scratch runs of rc_frame in the passives run folder. A buffer whose
edge is fast enough at the slow process to leave no share to cancel is the
next thing to try.
