Phase generator
===============

The phase generator turns the VCO clock into the three phases of the RC
frame and into FOUT. It is a hand-written netlist of sg13g2 standard cells
(design/phase_gen.spice) with no devices of its own. A frame is four CK
periods, so FOUT is CK/4, 10 MHz at the 40 MHz lock point.

Design
------

A 2-bit Johnson counter (q1 q0) on the rising edge of CK steps through
00, 01, 11 and 10. Every one of the four states is part of the cycle, so the
counter needs no reset to find the frame after power-up, and only one bit
changes per step, so the decodes below cannot glitch.

.. list-table::
   :header-rows: 1

   * - State (q1 q0)
     - Phase
     - Edges
   * - 00
     - RST (RST_B low)
     - RST_B falls at the rising CK edge, after INT has fallen
   * - 01
     - (DCHG rises at the falling CK edge of this state)
     - RST_B rises at the rising CK edge
   * - 11
     - (DCHG falls at the falling CK edge of this state)
     - FOUT rises
   * - 10
     - INT (INT high, INT_B low)
     - INT rises at the rising CK edge

DCHG is the Q output of a single flip-flop (XDCHG) clocked on the falling
edge of CK. Both of its edges come from the same clock edge type and the
same cell, so its width is one CK period plus the difference between the
flop's rise and fall delays. The clock of this flop passes through a NOR
with q0_n, which lets through only the two falling edges it needs (states
01 and 11) and halves its clock power. q0_n only changes while CK is high,
so the gated clock cannot glitch.

RST and INT switch on the rising edge, so each is half a CK period away
from the DCHG edges. That gap is 12.5 ns at 40 MHz and 2.5 ns at 200 MHz, at
every corner, without delay cells. Note that INT lasts one CK period (state
10) rather than two, because the half-period gap after DCHG takes the first
half of period 3. The loop gain of the integrator scales with the INT width.

RST_B is OR(q0, q1, INT). INT holds RST_B high until INT has fallen, so reset
never overlaps integration (0.13 to 0.29 ns of gap). q1 keeps RST_B from
glitching at the 11 to 10 step, where q0 falls just before INT rises.

FOUT is q1 through sg13g2_buf_1, 50% duty by construction.

EN low resets all three flops through RESET_B. The outputs then sit in the
idle state (RST_B low, DCHG low, INT low, INT_B high, FOUT low), which keeps
C0 charged. The first frame after EN rises is complete whichever CK edge
comes first, because the counter leaves 00 on the first rising edge and DCHG
cannot rise before that.

Cells
~~~~~

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Use
   * - XQ0, XQ1
     - sg13g2_dfrbp_1
     - Johnson counter
   * - XCKG
     - sg13g2_nor2_1
     - gated falling-edge clock for XDCHG
   * - XDCHGD
     - sg13g2_nor2_1
     - DCHG next state (01)
   * - XDCHG
     - sg13g2_dfrbpq_1
     - DCHG retiming flop
   * - XINTB, XINT
     - sg13g2_nand2_1, sg13g2_inv_1
     - INT_B and INT decode (10)
   * - XRST
     - sg13g2_or3_1
     - RST_B with the INT interlock
   * - XFOUT
     - sg13g2_buf_1
     - FOUT driver

The six internal nets carry 2 fF wire loads (CW...), grouped at the end of
the subcircuit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CK
     - input
     - VCO clock, two flop clock pins and one NOR input
   * - EN
     - input
     - high runs, low resets to the idle state
   * - RST_B
     - output
     - low during RST, drives the C0 precharge PMOS
   * - DCHG
     - output
     - high for one CK period, drives the R0 switch
   * - INT, INT_B
     - output
     - integrator switches
   * - FOUT
     - output
     - CK/4, 50% duty, drives 100 fF

Results
-------

All figures come from ``signoff sim signoff/omega_timebase.toml
phase_timing --corner CORNER`` on the netlist above. The bench drives two
copies of the block, one at 40 MHz and one at 200 MHz, from a pulse source
through sg13g2_buf_1, with 10 fF on every port, a 4 um PMOS gate on RST_B, a
1 um NMOS gate on DCHG, 5 fF on INT and INT_B and 100 fF on FOUT. Edges are
taken at VDD/2 in the third frame (40 MHz) and the fifteenth (200 MHz).
idd_ua is the block's mean supply current at 40 MHz over two frames, less
the 100 fF FOUT load (100 fF x VDD x 10 MHz). One run takes 59 to 76 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - dchg_skew_ps (40 MHz)
     - -6.7
     - -11.3
     - -0.8
     - within 50
   * - dchg_skew_200mhz_ps
     - -6.8
     - -8.1
     - -0.2
     - within 50
   * - gap_rst_dchg_ns (40 MHz)
     - 12.44
     - 12.41
     - 12.46
     - 0.3 or more
   * - gap_dchg_int_ns (40 MHz)
     - 12.65
     - 12.76
     - 12.61
     - 0.3 or more
   * - gap_rst_dchg_200mhz_ns
     - 2.44
     - 2.41
     - 2.46
     - 0.3 or more
   * - gap_dchg_int_200mhz_ns
     - 2.65
     - 2.75
     - 2.61
     - 0.3 or more
   * - gap_int_rst_ns
     - 0.18
     - 0.29
     - 0.13
     - above 0
   * - int_skew_ps (INT_B fall to INT rise)
     - -116
     - -195
     - -80
     -
   * - fout_duty_pct (40 MHz)
     - 49.92
     - 49.88
     - 49.97
     - 50
   * - fout_mhz (40 MHz)
     - 10.00
     - 10.00
     - 10.00
     - 10
   * - fout_rise_ns (10 to 90%, 110 fF)
     - 0.67
     - 0.95
     - 0.49
     -
   * - idd_ua (40 MHz, without the FOUT load)
     - 4.86
     - 4.26
     - 5.92
     - 5 or less
   * - idd_total_ua (with the FOUT load)
     - 6.06
     - 5.34
     - 7.24
     -
   * - works_200mhz
     - 1
     - 1
     - 1
     - 1
   * - idle_ok (EN low)
     - 1
     - 1
     - 1
     - 1

works_200mhz is 1 when, at 200 MHz, the DCHG width is within 50 ps of a
period, both gaps exceed 0.3 ns, INT and RST do not overlap, FOUT runs at
CK/4 within 0.1% with 45 to 55% duty, and INT and INT_B are one period
wide within 5%.

Open items
----------

The current is over the 5 uA target at fast_hot (5.92 uA). Of that, 0.20 uA
is leakage at 105 C (an operating point with CK stopped), and the rest is the
10% higher supply and faster edges. The three flops account for about two
thirds of the dynamic current at tt, mostly in their internal clock
inverters, so a further cut would need fewer flops on the full-rate clock.

INT_B leads INT by 80 to 195 ps, because INT is INT_B through one more
inverter. If the integrator needs them closer, INT can come from its own
gate on the counter.
