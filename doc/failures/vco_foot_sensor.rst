VCO ring fed from a sensor at R1's foot
=======================================

What failed
-----------

The third try at keeping b's charging current out of the ring (design
review R37) fed the ring from R1's own current. R1's foot went to a node f
held near VSS by a regulated sensor, MK was moved from b to a sink at f, and
MPC copied the sensor instead of MP. On a 50 mV step at the 40 MHz point the
ring then overshot by 0.4 to 3.7% and the servo by 7 to 9%, but the tuning
curve did not hold over the corners. At slow_cold V40 moved from 0.612 to
0.69 V and K_VCO fell from 68.8 to 42 MHz/V, or rose to 148 MHz/V in another
sizing, and the cell drew 0.9 uA more at tt.

The circuit was as follows.

* MA (NMOS, 8/1 um, gate vr, source f, drain g) with a 0.2 uA PMOS load MAL
  from pbias, and a replica MAR (0.5/2 um) at 32 times MA's current
  density, so that f sits at V_GS(MAR) - V_GS(MA), about 0.1 V.
* MS (NMOS, 10/0.5 um, drain f, gate g) sinks R1's current plus MA's
  0.2 uA, less the knee sink MKS.
* MKS (10/1 um) copies the diode MKD, fed with 0.56 uA by MKP from pbias.
  Below the knee MKS takes all of R1's current, f falls and MS is off, so
  the ring sees nothing of b at all there.
* MSC (2.3/0.5 um) copies 0.23 of MS into a PMOS diode MSP, and MPC copies
  MSP into nb.

With MK gone from b, MP carries all of R1's current and the servo stays in
regulation across the knee without help.

.. list-table::
   :header-rows: 1

   * - Figure
     - v1, tt
     - v1, slow_cold
     - v3, tt
     - v5, slow_cold
     - v7, slow_cold
     - Today, tt / slow_cold
   * - f at VCTRL = 0 (MHz, vco_tune)
     - 20.4
     - 20.9
     - 20.8
     - 20.9
     - 20.9
     - 20.8 / 21.1
   * - V40 (V, vco_tune)
     - 0.380
     - 0.500
     - 0.549
     - 0.692
     - 0.416
     - 0.538 / 0.612
   * - K_VCO at 40 MHz (MHz/V, vco_tune)
     - 135
     - 66.8
     - 75.5
     - 42.1
     - 148
     - 81.5 / 68.8
   * - f at VDD - 0.25 V (MHz, vco_tune)
     - 93.4
     - 59.2
     - 67.0
     - 45.6
     - 84.2
     - 70.0 / 54.2
   * - supply current at 40 MHz (uA, vco_tune)
     - 4.73
     - 4.09
     - 4.92
     - 4.16
     - 4.07
     - 4.02 / 3.36
   * - ring_overshoot_pct (vco_step)
     - 
     - 0.94
     - 1.01
     - 0.36
     - 3.7
     - 76 / 94
   * - servo_overshoot_pct (vco_step)
     - 
     - 8.2
     - 9.2
     - 7.3
     - 9.3
     - 14.2 / 13.1
   * - push_pct_per_v (vco_step)
     - 
     - +54
     - -14
     - +66
     - +63
     - -48 / +21

v1 had MS at 2/1 um, MSC at 0.44/1 um, MA at 4/2 um, MAR at 0.5/2 um and
MKD and MKS at 4/2 um. v3 is the circuit above. v5 is v3 with MAR's bias
cut to 0.067 uA (three 2/4 um PMOS and three MAR units in series), and v7
is described below. At slow_cold f at VDD - 0.25 V must reach 45.6 MHz
(1.05 x 43.4 MHz), which v5 just meets. The last column is the committed
design as doc/blocks/vco.rst gives it, not rerun here.

Cause
-----

The step rows were met from the first variant on, so the idea works. What
failed is the copy of the sensor current at low V_DS and in narrow devices.

* MS runs at V_DS = f, about 0.1 V, and MSC at 0.4 to 0.8 V. In v1 (W/L of
  2) MS was in moderate inversion at tt and MSC copied 0.39 of it instead of
  0.23, hence 135 MHz/V. The wide MS of v3 fixed tt.
* At slow_cold the narrow MSC (2.3 um) of the wide MS (10 um) copied 0.15
  instead of 0.23 (operating point at VCTRL = 0.5 V: MS 0.199 uA, MSC
  0.030 uA), which is what lowered K_VCO and raised V40, the narrow-copy
  drift of doc/failures/vco_ibias_copy_width.rst.
* The knee sink MKS also runs at V_DS = f while its diode MKD sits at its
  V_GS. It delivered 0.49 uA at tt and 0.42 uA at slow_cold from the same
  0.56 uA, so the knee moves with the corner. A stack of four MKD units fed
  with a quarter of the current gave 0.60 uA at tt for 0.5 expected, and
  with its feed trimmed for tt it put V40 at 0.718 V and K_VCO at 42.1 MHz/V
  at slow_cold (v4, vco_tune), with a ring overshoot of 0.48% (vco_step).
* With MSC equal to MS (10/0.5 um) and the ratio taken in the PMOS mirror
  (MSP 8/1 um, MPC 1.84/1 um, as MP to MPC today), slow_cold went the other
  way: K_VCO 148 MHz/V, V40 0.416 V, ring overshoot 3.7%, servo 9.3% (v7).
  At -40 C in ss, f of about 0.1 V leaves MS in triode, so a saturated copy
  of its gate carries more than MS does. In v5 the narrow MSC happened to
  offset part of that. MS as four units equal to MSC (v6) showed the same
  thing in the operating point, MSC carrying twice one MS unit.

A working version needs the sensor and its copies at the same V_DS, for
example a cascode on MSC and MKD held at f by the same replica, or f raised
to 0.2 V or more with an rppd so that MS and MKS saturate at every corner.
The extra 0.4 uA of MA's bias and the knee diode would then have to come out
of the ring's share to stay under 6 uA at fast_hot.

Fix
---

None yet. The schematic was returned to the clamp design and the R37 fault
is open (vco_copy_charges_b.rst).

Runs: vco_tune with ``signoff sim signoff/omega_timebase.toml vco_tune
--corner C``. The checked-in signoff configuration has no vco_step stanza, so
vco_step ran in ngspice on the same deck under the run.sp header (models,
temperature, supply and options) that signoff wrote for vco_tune at that
corner. fast_hot and vco_ramp were not run on any variant. Run folder:
build/vco37 (variants v1 and v3 to v7, generated by gen.py there, and
operating points op_tt* and op_sc*).
