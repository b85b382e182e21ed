Omega-Timebase loop sign: VCTRL and FOUT rise from VCTRL at ground
.include benches/loop_fixture.spice
.param t_en = 0.1u

vsupply supply 0 {vdd}

.control
set num_threads=1
save v(fout) v(xdut.vctrl) v(en) v(vdd) v(supply)
tran 0.5n 3u 0 0.2n

set wr_singlescale
set wr_vecnames
let fout = v(fout)
let vctrl = v(xdut.vctrl)
let en = v(en)
let vdd = v(vdd)
let source = v(supply)
let isupply = (v(supply) - v(vdd)) / 10
wrdata loop_wave.txt fout vctrl en vdd source isupply
.endc
.end
