VCO
===

The VCO is a three-stage current-starved ring whose frequency rises with
VCTRL. A floor current taken from IBIAS keeps it running at VCTRL = 0, so
FOUT starts at about a quarter of 20 MHz after EN and rises to lock from
below (design review R13). The cell is design/vco.sch, with ports
VDD VSS VCTRL EN IBIAS CK.

Design
------

IBIAS is the gate of the OTA's bench-fed diode XMB (5 um by 10 um, 1 uA).
The VCO adds no DC load to it: five XMB-sized NMOS in series copy 0.2 uA
into a PMOS diode, which biases the rest of the cell. Series stacks of unit
devices are used for every ratio, because narrower copies of the same L
drifted by 20 to 35% over the corners in weak inversion.

VCTRL drives the transconductor MT. MD, matched to MT and diode-connected,
carries the same current, so node b sits at VCTRL and the rppd resistor R
(900 kohm) carries VCTRL / R. The V_GS of MT is cancelled, so the 40 MHz
point moves neither with VDD nor much with threshold. A fixed current of
0.51 uA into b makes a knee: the control PMOS stays off until VCTRL passes
about 0.34 V at tt. The knee keeps the lowest lock point of every corner
above 0.35 V, and because it scales with R it follows the passives, as the
lock points do. A PMOS copy (MPC, 0.23 of the current in R) and the floor
current (0.044 uA) are summed into the ring's NMOS reference nb, which a
copy turns into the PMOS reference pb. R sets K_VCO, and being rppd it
tracks R0 over the passives' corners. A 20 fF Miller capacitor keeps the
loop around MT from overshooting on fast VCTRL steps.

The ring's starving devices sit next to each stage's output, and the
first stage is a NAND with EN, so EN low holds the ring in a fixed state
and a real EN edge starts it (doc/failures/vco_ring_stable_dc.rst). A
restoring buffer drives CK, the phase generator and 10 fF of wire.

Results
-------

vco_tune at each corner (``signoff sim signoff/omega_timebase.toml
vco_tune --corner C``, schematic, with the phase generator as the load and
the real OTA supplying IBIAS). The code-0 lock points are those of the
cap DAC at each corner (four times FOUT at coarse and fine code 0).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Budget
   * - f at VCTRL = 0
     - 20.3 MHz
     - 20.9 MHz
     - 17.7 MHz
     - 15 to 25 MHz
   * - VCTRL at 40 MHz
     - 0.539 V
     - 0.613 V
     - 0.541 V
     - 0.35 V to VDD - 0.35 V
   * - K_VCO at 40 MHz
     - 82.1 MHz/V
     - 69.0 MHz/V
     - 75.5 MHz/V
     - 120 MHz/V or less
   * - f at VCTRL = VDD - 0.25 V
     - 69.9 MHz
     - 54.1 MHz
     - 76.5 MHz
     - 55.0, 45.6 and 66.9 MHz (5% above code 0's lock)
   * - f at VCTRL = VDD
     - 80.8 MHz
     - 63.7 MHz
     - 91.0 MHz
     - the phase generator must follow
   * - supply current at 40 MHz
     - 4.01 uA
     - 3.35 uA
     - 5.48 uA
     - 6 uA

The loop's own lock runs put VCTRL at 0.533 V at tt and 0.513 V at
slow_cold (lock bench, schematic), inside the OTA's saturated range at
those corners. The same bench at the crossings is in doc/crossings.rst.
