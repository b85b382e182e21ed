Simulator settings of the loop transients
=========================================

Every loop bench spends nearly all its time in ngspice's transient, at
about 5,000 to 8,000 time points per microsecond of loop, each costing some
10 ms of PSP device evaluation. We settled the settings once on the first
loop's schematic netlists (commit afa6583), at tt, in a 4 us run from
VCTRL = 0.6 V with EN rising at 0.1 ns and the nominal codes. The four long
runs ran side by side on an 8-core machine that was busy with other
simulations, so their times compare with each other and not with the
figures in the tool notes.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings (all method = gear)
     - Time points
     - CPU time
     - FOUT, 1 to 2 us
     - FOUT, 3 to 4 us
   * - A
     - reltol = 1e-4, step capped at 0.2 ns (the first loop's setting)
     - 32,683
     - 326 s
     - 10.26091 MHz
     - 10.11255 MHz
   * - B
     - reltol = 1e-3, trtol = 1, step capped at 0.2 ns
     - 30,556
     - 315 s
     - 10.25757 MHz
     - 10.11102 MHz
   * - C
     - reltol = 1e-3, trtol = 1, no cap
     - 20,865
     - 258 s
     - 10.25008 MHz
     - 10.11060 MHz
   * - D
     - reltol = 1e-4, no cap
     - 23,262
     - 292 s
     - 10.25407 MHz
     - 10.11148 MHz

The loop was still settling in these runs, so the 1 to 2 us column mostly
shows how the trajectory moves with the step. Between 3 and 4 us, near
lock, the settings moved FOUT by 0.02% at most. A 2 us run of C took 127 s
with the default sparse solver and 111 s with KLU, with the same FOUT to
five digits, so KLU stays.

Settings that failed, each in a 2 us run of the same deck: reltol = 1e-3
with trtol = 3 stopped at 45 ns with "timestep too small ... node vdd",
trapezoidal integration at reltol = 1e-3 and trtol = 1 at 130 ns, and
reltol = 2e-3 with trtol = 1 at 348 ns.

That choice did not survive the second loop. With the redesigned blocks,
reltol = 1e-3 with trtol = 1 and KLU stopped at EN's edge (100 ns) with
"timestep too small ... node vdd", both with KLU and with the sparse
solver. The same 3 us loop_sign run at tt then finished with each of these
(run time side by side on the same busy machine):

.. list-table::
   :header-rows: 1

   * - Settings (all method = gear, KLU)
     - Time points
     - Run time
   * - reltol = 1e-4, no cap (the step is at most the 0.5 ns print step)
     - 16,441
     - 197 s
   * - reltol = 1e-3, trtol = 1, step capped at 0.2 ns
     - 22,085
     - 209 s
   * - reltol = 1e-4, step capped at 0.2 ns
     - 23,628
     - 248 s

trtol = 1 tightens the truncation error seven times over the default, which
costs more time points than the looser reltol saves. Without a cap,
though, the lock run at fast_hot stopped at 6.5 us with "timestep too
small ... node vdd", as the first loop had done at 4.4 us
(doc/failures/fast_hot_timestep.rst). The loop decks therefore keep the
configuration's reltol = 1e-4 and the 0.2 ns cap, which ran every corner
of the first loop to the end, and add ``klu``. They set it with their own
``.option`` line (benches/loop_fixture.spice and the loop runs of
omega/loop.py): a 0.5 us run gave the same 2,759 time points whether a
setting came on the first ``.option`` line, on a second one or from an
``option`` command in ``.control``.

The loop runs of omega/loop.py take an operating point with EN low before
their transient. With KLU that operating point failed at -10 C at tt
("singular matrix" at the held V_C node, then "timestep too small ... node
vdd" at the first time point), both with the thick-oxide clamp and with the
integrator before it, while the sparse solver found it (a 20 ns copy of the
trim bench's -10 C run, scratch). ``rshunt=1e12`` on the same ``.option``
line, 1 TOhm from every node to ground, cleared it; 1e15 did not. It puts
about 0.6 pA on VCTRL, against the OTA's 0.1 to 0.4 nA of systematic
output current. The lock and loop-sign decks start with ``uic`` and take no
operating point, so they keep their settings.

Near-lock runs
--------------

A locked loop is periodic, so each FOUT cycle should repeat the last. In the
near-lock runs of omega/loop.py it did not: FOUT wandered by about 0.002%
from cycle to cycle, and VCTRL by about 10 uV with it (correlation 0.91 at
tt in the 20 us lock run of the .ci/run of f3a4160). That is numerical. The
switching edges land a picosecond or so off from frame to frame, and each
frame's charge on C_INT is off by an attocoulomb or so. Over the 1.5 us
window the settled gate read the slope of that wander as 0.0012 to 0.0022
%/us rms, against its 0.002 %/us, so it refused settled runs at random
(doc/failures/near_lock_refusals.rst).

We reran the trim bench's 27 C code run at tt (the deck of that .ci/run,
5 us, scratch copies run side by side) with one setting changed at a time
and read the cycles from 2.5 to 5 us:

.. list-table::
   :header-rows: 1

   * - Run
     - Setting added to reltol = 1e-4, gear, KLU, 0.2 ns cap
     - Time points
     - CPU time
     - FOUT cycle rms
     - FOUT, 3 to 5 us
   * - A
     - none (the loop runs until now)
     - 40,098
     - 301 s
     - 0.0018%
     - 10.012890 MHz
   * - B
     - chgtol = 1e-16
     - 95,241
     - 692 s
     - 0.00008%
     - 10.012808 MHz
   * - C
     - trtol = 1
     - 61,246
     - 464 s
     - 0.00023%
     - 10.013442 MHz
   * - D
     - step capped at 0.1 ns
     - 62,012
     - 384 s
     - 0.0015%
     - 10.013674 MHz
   * - E
     - trtol = 3
     - 47,966
     - 364 s
     - 0.0014%
     - 10.013191 MHz
   * - F
     - trtol = 1, step capped at 0.5 ns
     - 53,328
     - 470 s
     - 0.0041%
     - 10.015552 MHz

The near-lock runs take trtol = 1 (run C). Its wander is eight times
smaller at this condition, and the runs cost about 1.5 times as much per
microsecond. The wander is not that small everywhere, though. In the trim
bench's runs with trtol = 1 (commit 917dd02, scratch runs at tt and
slow_cold) it ranged from 0.00007% rms (tt, 27 C) to 0.0011% rms (tt,
-40 C) and 0.0012% rms (slow_cold, 27 C), and the slope over a 0.8 us
window then read up to 0.0023 %/us on runs that had settled. The windows
are therefore 1.2 us, where that slope reads about 0.0008 %/us rms, and a
continuation reads 2 us. A window of 0.8 us with more continuations would
have cost the same on average, with a longer tail.

Trapezoidal integration with trtol = 1 ran through at tt and fast_hot
(3.2 us runs at -40 and 105 C, on the OTA before its feed-forward
capacitor) in 15 to 18% less time than gear with the same wander, but at
slow_cold and -40 C its last cycles wandered by up to 0.003%. Rerun on the
decks of the .ci/run of commit 3cf36b1 (scratch copies, same lengths, side
by side), it held the wander at every one:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time, gear / trap
     - FOUT wander rms, gear / trap
     - Settled FOUT, gear / trap (MHz)
   * - tt, 27 C, first code, 3.9 us
     - 288 / 234 s
     - 0.00054 / 0.00057%
     - 9.942146 / 9.941410
   * - slow_cold, -40 C, 4.0 us
     - 306 / 241 s
     - 0.00051 / 0.00046%
     - 9.990794 / 9.990780
   * - slow_cold, 105 C, 5.6 us
     - 405 / 318 s
     - 0.00053 / 0.00034%
     - 9.984185 / 9.984272
   * - fast_hot, -40 C, 2.9 us
     - 232 / 190 s
     - 0.00113 / 0.00115%
     - 9.972489 / 9.973135

So the near-lock runs take trapezoidal integration with trtol = 1, a fifth
cheaper than gear. The two methods settle up to 0.0074% apart, as the
truncation settings do below, far inside every row's limit.

The settings move the settled FOUT by up to 0.006% (0.027% for F), far
below any row's limit, so figures compare only between runs of the same
settings. The lock and loop-sign decks keep the default, because their 5 us
windows average the wander well enough.
