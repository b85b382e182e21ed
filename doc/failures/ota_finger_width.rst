OTA mirror ratios set by finger width
=====================================

What failed
-----------

In an early version of the folded cascode the sinks, 14 um wide against a
3.5 um reference at the same L, carried 7.5 times the reference current
instead of 4 (operating point of the ota_dc saturation copy, tt, schematic).
The output branches then carried twice their design current. In the same
version a single-finger 40 um PMOS input pair needed 0.48 V of
source-gate voltage at slow_cold, which left the tail with 1 mV over its
vdss at 1.08 V.

Cause
-----

In weak inversion the kit's models give a current per micrometre of width
that depends on the finger width. At equal gate voltage a 14 um NMOS finger
carries 1.9 times the current density of a 3.5 um finger at tt and 3.3
times at slow_cold. The PMOS effect is smaller (about 20%) for density, but
a single wide finger shifts the threshold: 40 um in one finger needs 90 mV
more than the same width in 5 um fingers.

Fix
---

Every ratioed device now uses one finger width and one L, and ng sets the
ratio: 4/10 um for the PMOS bias copies, 2/20 um for the sinks and their
references, 2/2 um for the cascodes and their replicas. The input pair uses
5 um fingers (ng = 8), which brings its source-gate voltage at slow_cold to
0.38 V and the tail to 68 mV over its vdss.
