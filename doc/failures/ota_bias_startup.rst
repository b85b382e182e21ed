Redesigned OTA too slow to start
================================

What failed
-----------

A redesigned OTA (PMOS input pair, one PMOS above OUT, regulated NMOS
cascode, commit 0bccc18) met the output range at the top and Gm, gain and
offset at every corner (ota_dc, ota_offset), but in the lock run from
power-up FOUT sat at its floor for about 9 us after EN at tt and about
12 us at slow_cold before VCTRL moved, and slow_cold then overshot by 12%
(lock bench, schematic). From an operating point with EN low the same loop
rose in 1 us (loop_sign at tt), so the fault lay in start-up.

Cause
-----

The OTA's bias chain runs on tens of nanoamps into large long-L gates. VNB
is set by 62 nA into the gates of the two 14 um by 20 um current sinks
(about 4 pF), so it reached 95% of its value 6 us after the supply ramp in
a power-up run of the OTA alone at tt. Quadrupling that branch brought VNB
to 2 us, but the tail's replica loop and the regulated cascode's amplifier
still took more than 6 us, and the output did not slew until 8.2 us.

Fix
---

Not fixed in that design. The loop went back to the first OTA (NMOS pair
with rppd degeneration), whose output slewed 4 us after the ramp in the
same test and which settled the first loop from power-up. Its output range
at fast_hot stays open (signoff/pending). The slow Gm of the redesign's
first mirror (doc/failures/ota_mirror_pole.rst) belongs to the same
attempt. A redesign must start up within about 1 us of the supply, for
example with bias branches of a few hundred nanoamps and smaller gates.
