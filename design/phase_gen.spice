* phase_gen: frame phases and FOUT from the VCO clock, sg13g2 standard cells only
.subckt phase_gen VDD VSS CK EN RST_B DCHG INT INT_B FOUT

* johnson counter, 00 01 11 10
XQ0 q0 q0_n CK q1_n EN VDD VSS sg13g2_dfrbp_1
XQ1 q1 q1_n CK q0 EN VDD VSS sg13g2_dfrbp_1

* discharge, both edges from one flop on the falling edge
* The NOR passes only the two falling edges of states 01 and 11, which halves the
* flop's clock power. q0_n changes while CK is high, so the gated clock cannot glitch.
XCKG ck_g CK q0_n VDD VSS sg13g2_nor2_1
XDCHGD dchg_d q1 q0_n VDD VSS sg13g2_nor2_1
XDCHG DCHG ck_g dchg_d EN VDD VSS sg13g2_dfrbpq_1

* integrate in state 10
XINTB INT_B q1 q0_n VDD VSS sg13g2_nand2_1
XINT INT INT_B VDD VSS sg13g2_inv_1

* reset in state 00
* INT joins the OR so that RST_B falls only after INT has fallen, and q1 keeps RST_B
* from glitching when q0 falls just before INT rises.
XRST RST_B q0 q1 INT VDD VSS sg13g2_or3_1

* output
XFOUT FOUT q1 VDD VSS sg13g2_buf_1

* wire loads
CWCKG ck_g VSS 2f
CWQ0 q0 VSS 2f
CWQ0N q0_n VSS 2f
CWQ1 q1 VSS 2f
CWQ1N q1_n VSS 2f
CWDCHGD dchg_d VSS 2f
.ends
