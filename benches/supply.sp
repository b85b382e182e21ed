Omega-Timebase frequency against supply at 27 C
.include benches/loop_fixture.spice

* lock at 1.2 V, then 1.08 V and 1.32 V, each held long enough to settle
vsupply supply 0 pwl(0 1.2 16u 1.2 17u 1.08 24u 1.08 25u 1.32 32u 1.32)

.control
set num_threads=1
save v(fout) v(xdut.vctrl) v(en) v(vdd) v(supply)
tran 0.5n 32u 0 0.2n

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
