Loop overshoot at slow_cold
===========================

What failed
-----------

In the lock run from power-up at slow_cold, FOUT sat at its floor (5.2 to
5.4 MHz) for about 4.5 us after EN, rose to 10.29 MHz 7.7 us after EN and
only then settled to 8.28 MHz, an overshoot of 24.2%, and it still moved by
-0.055%/us over the last 5 us (lock bench, schematic, commit c91759c). At
tt the same loop reached lock from below with 0.21% of overshoot, but FOUT
wandered by about 0.2% after lock (drift 0.0045%/us).

Cause
-----

First suspected: the OTA's slow start and recovery and the small loop gain.
A block run of the OTA alone (differential input of +0.3 V during each INT
for 6 us, then -10 mV; output held on a ramp; scratch deck) showed that it
keeps sourcing for only four to five frames after its input reverses at
slow_cold, some 14 fC, which moves VCTRL by about 11 mV: far too little
for the 0.1 V that VCTRL ran past lock.

Found in an 11.5 us lock run from power-up at slow_cold with the OTA's and
integrator's nodes saved (a scratch copy of the lock deck, schematic, the
cells of the commit with the thick-oxide clamp): INP sat 40 mV above V_R
when FOUT reached lock (0.581 V against 0.542 V at 8.9 us after power-up)
and relaxed towards V_R only over about 2 us, while INN did not reach V_C
within INT. With V_C already 12 mV above V_R, the OTA still saw
INN - INP = -40 mV and went on sourcing for some twelve frames. The input
switches were 0.15 um NMOS and PMOS pairs; at ss, -40 C and 1.08 V, with
both devices' gates only 0.54 V from the mid-rail signal, such a pair is
1.7 MOhm (0.17 MOhm at 1 um, 28 kOhm at tt; operating point of the single
pair, scratch deck). Against the OTA's 0.35 pF of input capacitance that is
a time constant of about 0.6 us, so INP and INN kept a memory of many
frames, and the large swings of INN during the slew pumped INP through the
input pair's gate capacitance.

Fix
---

Attempts: C_INT from 0.27 to 1.1 pF, which took the jump at tt from 37% to
0.2%; a faster OTA mirror, which came with a redesigned OTA that started
too slowly (doc/failures/ota_bias_startup.rst); the thick-oxide clamp in
place of the park buffer (doc/failures/park_buffer_swing.rst), which
removed the wander at tt but left slow_cold at 25.3%.

Landed: all eight input switches 1 um wide (equal NMOS and PMOS, minimum
L). The lock bench at slow_cold (``signoff sim signoff/omega_timebase.toml
lock --corner slow_cold``, schematic) then gave t_lock_us = 6.95,
overshoot_pct = 0.0047 and drift_pct_per_us = 0.00047, against 11.18 us,
25.3% and -0.097 with 0.15 um. 2 um switches also removed the overshoot
(8.48 us, 0.0049%, drift 0.0014%/us) but put 0.198 fC a frame into C_INT at
fast_hot against 0.063 fC at 1 um (integrator_park), so 1 um stays.
