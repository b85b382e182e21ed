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

Not found yet. Two things stand out in the logs. EN's rise kicks VCTRL by
-10 mV at tt and -22 to -27 mV at fast_hot with C_INT of 0.15 pF, five to
ten times what it was with 1.1 pF, so every run starts 0.7 to 1.8% off even
where it resumes from an earlier run's VCTRL less that kick. And the window
of 1.5 us holds only 15 FOUT cycles, so a slow ripple of a few ppm reads as
a drift near the gate. The VCO deck's stall is the simulator's, on a
standard cell's inner node, at one temperature only.

Fix
---

Open (signoff/pending, temp_error). Next steps are a window of 2 to 2.5 us
for the trim runs, a start that allows for the larger kick, and the VCO
deck at fast_hot with a capped time step or its EN edge moved.
