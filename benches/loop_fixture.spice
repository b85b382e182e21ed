* Loop fixture: Omega-Timebase with its codes, bias, enable and output load
.include design/omega_timebase.spice
.include design/nominal_codes.spice

.param code_tc = tc_nominal
.param code_coarse = coarse_nominal
.param code_fine = fine_nominal
.param t_en = 1u
.func bit(n, b) {floor(n / 2 ** b) - 2 * floor(n / 2 ** (b + 1))}

* KLU for the loop transients, whose decks also cap the step at 0.2 ns (doc/simulator_settings.rst)
.option klu

* supply pin behind the source's 10 ohm, with the host chip's decoupling
rsupply supply vdd 10
cdecouple vdd 0 100p

xdut vdd 0 ibias en tc0 tc1 tc2 tc3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 fout omega_timebase
cfout fout 0 100f

* enable, 1 ns edge through 1 kohm, at the supply's level
ben en_drive 0 v = v(vdd) * min(max((time - t_en) / 1n, 0), 1)
ren en_drive en 1k

* 1 uA bias with 100 Mohm source resistance, ramping with a low supply
bbias 0 ibias i = 1u * min(v(vdd) / 1.08, 1)
rbias ibias 0 100meg

* code pins at the supply's level through 1 kohm
etc0 tc0_drive 0 vdd 0 {bit(code_tc, 0)}
etc1 tc1_drive 0 vdd 0 {bit(code_tc, 1)}
etc2 tc2_drive 0 vdd 0 {bit(code_tc, 2)}
etc3 tc3_drive 0 vdd 0 {bit(code_tc, 3)}
rtc0 tc0_drive tc0 1k
rtc1 tc1_drive tc1 1k
rtc2 tc2_drive tc2 1k
rtc3 tc3_drive tc3 1k
ef0 f0_drive 0 vdd 0 {bit(code_fine, 0)}
ef1 f1_drive 0 vdd 0 {bit(code_fine, 1)}
ef2 f2_drive 0 vdd 0 {bit(code_fine, 2)}
ef3 f3_drive 0 vdd 0 {bit(code_fine, 3)}
ef4 f4_drive 0 vdd 0 {bit(code_fine, 4)}
ef5 f5_drive 0 vdd 0 {bit(code_coarse, 0)}
ef6 f6_drive 0 vdd 0 {bit(code_coarse, 1)}
ef7 f7_drive 0 vdd 0 {bit(code_coarse, 2)}
ef8 f8_drive 0 vdd 0 {bit(code_coarse, 3)}
ef9 f9_drive 0 vdd 0 {bit(code_coarse, 4)}
ef10 f10_drive 0 vdd 0 {bit(code_coarse, 5)}
rf0 f0_drive f0 1k
rf1 f1_drive f1 1k
rf2 f2_drive f2 1k
rf3 f3_drive f3 1k
rf4 f4_drive f4 1k
rf5 f5_drive f5 1k
rf6 f6_drive f6 1k
rf7 f7_drive f7 1k
rf8 f8_drive f8 1k
rf9 f9_drive f9 1k
rf10 f10_drive f10 1k
