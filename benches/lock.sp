Omega-Timebase lock from power-up, every node at 0 V
.include benches/loop_fixture.spice
.param t_en = 3u

* supply ramps from 0 in 2 us, the enable follows 1 us later
vsupply supply 0 pwl(0 0 2u {vdd})

.control
set num_threads=1
save v(fout) v(xdut.vctrl) v(en) v(vdd) v(supply)
tran 0.5n 15u 0 0.2n uic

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
