* Omega-Timebase top level
.subckt omega_timebase VDD VSS IBIAS EN TC0 TC1 TC2 TC3 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 FOUT

* reference, RC network and trim
xrc VDD VSS VC RST_B DCHG rc_network
xdac VC VSS F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 RST_B cap_dac
xdiv VDD VSS VR TC0 TC1 TC2 TC3 tc_divider

* integrator
xota VDD VSS INP INN OUT IBIAS ota
xint VDD VSS VC VR INT INT_B EN INP INN OUT VCTRL integrator

* oscillator and phases
xvco VDD VSS VCTRL EN IBIAS CK vco
xphase VDD VSS CK EN RST_B DCHG INT INT_B FOUT phase_gen

* estimated wire loads, dropped once the core is extracted
cw_vc VC VSS 10f
cw_vr VR VSS 10f
cw_vctrl VCTRL VSS 10f
cw_ck CK VSS 10f
cw_rst RST_B VSS 10f
cw_dchg DCHG VSS 10f
cw_int INT VSS 10f
cw_int_b INT_B VSS 10f
cw_inp INP VSS 2f
cw_inn INN VSS 2f
cw_out OUT VSS 2f

.ends omega_timebase
