CI over its CPU budget
======================

What failed
-----------

The .ci/run of commit 3cf36b1 on a clean clone with an empty HOME took
1836 s of wall time and 12312 s of CPU (3.4 CPU-hours) on this 8-core
machine, that of commit 91747ff 1810 s and 11487 s (3.2 CPU-hours), and
that of commit 1ed13ef, the same tree but for documents, 1618 s and
10581 s (2.9 CPU-hours), against 30 minutes and 2.5 CPU-hours before the
core is drawn (3 at most). Two runs of one tree thus differ by about 8%.
The run of commit 0c6beaf, whose cells and benches are those of 1ed13ef,
took 2085 s and 13636 s (3.8 CPU-hours) in a later session, with the same
figures, so the machine's speed alone moves the cost by up to 29%.
The runs before them took 4.1 to 4.9 CPU-hours (commits 6bbd777 and
f3a4160).

Cause
-----

The architecture's System budgets count 40 s of one core per microsecond
of loop, at 12,000 to 14,000 time points per microsecond. Here a
microsecond costs about 60 s at ngspice's default truncation tolerance
(about 8,000 time points), 80 to 90 s with gear and trtol = 1 (about
12,000) and about 60 s with trapezoidal integration and trtol = 1, so each
time point costs 5 to 7 ms against the 3 ms that figure implies (runs A and
C and the trapezoidal table in doc/simulator_settings.rst, and the trim
bench's logs). We have not traced
how much of that comes from the devices added since (the OTA's start-up
and bias branches, the VCO's clamp and replica) and how much from the
machine.

The near-lock runs then set the bill. Each one starts from an operating
point with EN low, and the first frame after EN starts from reset and
pushes VCTRL up by 2 to 9 mV, 0.5 to 2% of f, whatever the start. From
there FOUT's error falls by 1 - g per frame, with g of 0.17 to 0.36 at
10 MHz, and the settled gate of 0.002 %/us needs it below about 1.5e-5
before the window opens. That takes 2.2 to 3.3 us, and the window of
1.2 us comes on top, so a run costs 250 to 400 s. The benches need 25 of
them (five per corner for trim, three per corner for supply and one for
current), about 8,000 to 9,000 s in all, and the three lock runs from
power-up another 2,000 s.

Attempts
--------

1. Shorter runs from a loop gain that was read off the runs rather than
   taken at 0.6 of the formula, with continuations only where a window
   still drifts (commit 917dd02). The default tolerance's numerical wander
   (about 0.002% of f per cycle) then tripped the gate at random, and the
   fix, trtol = 1, costs about 1.5 times per microsecond, so the runs cost about
   what they did.
2. One trim run fewer per corner: the first run sits at the code that the
   RC network's lock period predicts, and the trimmed code follows from
   that run by the capacitance ratio (commit 9d6087f). This saves
   one run per corner, at the price of a predicted f0 at the trimmed code.
3. The lock run cut from 20 to 15 us once the OTA's sink bias settled
   within 5 us of power-up and lock took 3.2 us or less (commit 3cf36b1).
   EN's kick is also read at each new supply and temperature (commit
   d4102d8), so those runs start nearer lock.

4. Trapezoidal integration with trtol = 1 in the near-lock runs, a fifth
   cheaper per microsecond than gear with the same wander at tt, slow_cold
   and fast_hot (doc/simulator_settings.rst). It took the .ci/run from
   12312 to 11487 s (commit 91747ff), and to 10581 s in a second run of the
   same tree (commit 1ed13ef), under 3 CPU-hours but not yet 2.5.

Fix
---

Open (signoff/pending, ci-budget). What is left is either cheaper
microseconds or fewer of them. A start that also allows for the first
frame's push reached 1.5e-5 about 0.4 us sooner in a scratch run at tt,
some 15% of a run. The wall time is set by the order in which signoff
starts the runs: two of the three lock runs started 7 and 11 minutes in,
behind the supply and current benches, and each took 16 to 17 minutes. The
2-core machine's 120 minutes hold about 3.5 CPU-hours.
