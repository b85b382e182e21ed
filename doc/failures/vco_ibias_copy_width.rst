VCO floor current from a narrow copy of IBIAS
=============================================

What failed
-----------

The PMOS bias pbias, which sets the floor, the knee and the transconductor's
load, was first fed by a 1/10 um NMOS copy of the OTA's IBIAS diode XMB
(5/10 um at 1 uA). Instead of 0.2 uA it carried 0.126 uA at slow_cold and
0.179 uA at fast_hot, so the floor would have fallen to about 13 MHz at
slow_cold.

Cause
-----

Narrow-width effect of the long NMOS. With its drain held at XMB's gate
voltage the 1 um copy still gave 0.63 to 0.90 of the nominal ratio, so the
drain voltage is not the cause. A 2 um copy gave 0.84 to 1.01.

Fix
---

MBN1 to MBN5 are five units of XMB's own size in series, which carry 0.198 to
0.210 uA over the corners and crossings. They add gate area (250 um2) but
no DC load on IBIAS. The tail of the transconductor does not need that
precision and uses two 2/10 um devices in series.

Runs: scratch deck ib (tt, slow_cold, fast_hot and the crossings) in the VCO
run folder.
