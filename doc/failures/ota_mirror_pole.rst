OTA too slow for the loop
=========================

What failed
-----------

With the redesigned OTA in the loop, FOUT ran 25% past lock about 1 us
after EN and then fell back by only about 0.2 MHz per 100 ns
(loop_sign at tt, schematic, 3 us from VCTRL at ground). VCTRL kept rising
for some 0.5 us after FOUT had passed its final value.

Cause
-----

The PMOS mirror above OUT was 12 um by 30 um (four fingers) for DC gain.
Its gates and the X node carry several picofarads at 0.2 uA, so the OTA's
transconductance fell by 3 dB at 155 kHz (a small-signal sweep of Gm into
a shorted output at tt). That is a lag of about 1 us inside a loop that
updates every 100 ns, and the loop rang.

Fix
---

The mirror is 4 um by 8 um. Gm's 3 dB point moved to 2.3 MHz, and the DC
gain is 66.1 dB at tt, 65.4 dB at slow_cold and 66.3 dB at fast_hot
(ota_dc, schematic), against 73 dB before. At 4 um by 4 um Gm reached
4.9 MHz but the gain fell to 62 dB, which costs about 0.3% of f over the
VCTRL range through the finite gain.
