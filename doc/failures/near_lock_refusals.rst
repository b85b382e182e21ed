Near-lock runs refused at tt and fast_hot
=========================================

What failed
-----------

In the .ci/run of commit 6bbd777 the trim bench gave no temp_err_pct at tt
and fast_hot, although the lock runs of the same circuit settled to 0.0003
to 0.0004 %/us at every corner.

* At tt the code run at 27 C (6.3 us, from 1.03% off) drifted +0.00215 %/us
  over its 1.5 us window, and its one continuation (5.8 us, from 1.10% off)
  drifted -0.00289 %/us. The settled gate of 0.002 %/us refused both. The
  sign changed between the two, so this is a wobble and not a tail that a
  longer run would have removed.
* At fast_hot the two-point VCO deck for the 60 C run stopped with
  "timestep too small" on the inner node of the EN buffer (xen.net1), so
  the bench stopped without a figure. The runs at -10 and -40 C needed one
  continuation each and then settled.

Cause
-----

The wobble is numerical. In a locked loop each FOUT cycle should repeat the
last, but with ngspice's default truncation tolerance the switching edges
land a picosecond or so off from frame to frame, and each frame's charge on
C_INT is off by an attocoulomb or so. VCTRL then wanders by about 10 uV and
FOUT by about 0.002% from cycle to cycle (correlation 0.91 between the two
in the 20 us lock run at tt). The slope of that wander over 15 cycles reads
0.0012 to 0.0022 %/us rms, as large as the gate. EN's kick on VCTRL (-10 mV
at tt, -22 to -27 mV at fast_hot) and the first frame, which starts from
reset and pushes VCTRL back up by about 5 mV, only lengthen the runs.

The VCO deck's stall at 60 C and fast_hot came back in a copy of that deck
with KLU, and went with ``rshunt=1e12`` (with or without KLU), as the loop
runs' operating point had done.

Fix
---

The near-lock runs add trtol = 1, which cuts the wander two to twenty
times for about 1.5 times the run time, and trapezoidal integration, which
takes a fifth of that time back (doc/simulator_settings.rst). They read
their figures over 1.2 us windows, and a continuation over 2 us. Their lengths follow the decay per frame read from
these runs (omega/loop.py), with the settled error at 1e-5. The VCO deck
adds ``rshunt=1e12``.
