Halved tail with the NMOS mirror kept
=====================================

What failed
-----------

The first OTA with its tail halved against Gm and its folding sources just
above the tail (MT 1.7 um by 10 um, 0.28 uA; folds 0.42 uA; branches 0.28 uA;
mirror widened 3.2 times to keep its V_GS) lost the offset and the gain at tt
(schematic, scratch copies of ota_dc, ota_offset with seeds 1 to 30, and
ota_slew):

.. list-table::
   :header-rows: 1

   * - Figure
     - First OTA
     - Halved tail, mirror kept
   * - gm_us
     - 6.05
     - 3.32
   * - gain_db
     - 77.1
     - 60.5
   * - sigma(Vos), mV
     - 0.84
     - 2.10
   * - sigma of the drift, mV
     - 0.068
     - 0.29
   * - memory_fc
     - 20.8
     - 1.85
   * - charge_late_pct
     - 47
     - 36

No output voltage kept every device saturated (49 mV at mid-rail).

Cause
-----

The mirror passes half the signal, and its offset and its speed pull against
each other. Its share of the input offset is sigma(dVt) x gm_m / Gm, and its
pole is C_gate / gm_m. With the area that holds the offset at 0.5 mV the gates
take over 100 ns to settle, which is memory again, and with gates that settle
in 20 ns the share is 1.5 to 1.8 mV. Halving Gm doubled the share, and the
branches, which must carry at least half the tail, put 3.2 times more current
through the mirror. A pole of 20 ns with 0.5 mV needs gm_m of about 0.13 uS,
about 5 nA in weak inversion, which the branch current rules out. The gain
fell because the NMOS side (gm/gds of 28 for the cascode) sets the output
resistance and its current tripled.

A replica variant (output from the INN side only, folds servoed on a replica
half with its own tail) removed the mirror from the signal path and gave
charge_late_pct of 0 and memory_fc of 0.02 at tt, but 1.5 mV of offset with
70 to 85 um2 devices: the tail ratio alone gave 1.0 mV, because every static
device carries currents of 90 to 180 mV times Gm.

Fix
---

The INP side now servoes the tail instead of driving a mirror
(doc/blocks/ota.rst). Only static sources (MP1/MP2, MN1/MN2) and the pair set
the offset, so they can be large, and the devices inside the servo loop need
no matching.
