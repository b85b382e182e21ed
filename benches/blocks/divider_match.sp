* divider_match: R1/R2 ratio and the divider's temperature coefficient, one mismatch sample
.include design/nominal_codes.spice

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* divider, TC pins from the control block through 1 k
xdiv vdd 0 vr tc0 tc1 tc2 tc3 tc_divider
cvr vr 0 10f
vtc0 t0 0 0
vtc1 t1 0 0
vtc2 t2 0 0
vtc3 t3 0 0
rtc0 t0 tc0 1k
rtc1 t1 tc1 1k
rtc2 t2 tc2 1k
rtc3 t3 tc3 1k

* the lot's TC codes as voltages, so that the control block can read them
vctt ctt 0 {tc_tt}
vcts cts 0 {tc_ss}
vctf ctf 0 {tc_ff}

* copy of R1, which tells the resistor corner and so the lot's TC code
vr1 r1a 0 {vdd/2}
xr1 r1a 0 0 rppd w=1e-6 l=388.95e-6 m=1 b=0

.control
set num_threads=1
setplot new
set store = $curplot

* TC code of the corner: wcs resistors come with ss, bcs with ff
set temp = 27
op
set p = $curplot
setplot $store
let vd = {$p}.v(vsrc)
let r1 = -{$p}.v(r1a)/{$p}.vr1#branch
let code = {$p}.v(ctt)
if r1 > 105e3
  let code = {$p}.v(cts)
end
if r1 < 95e3
  let code = {$p}.v(ctf)
end
destroy $p
alter vtc0 dc = vd*(code - 2*floor(code/2))
alter vtc1 dc = vd*(floor(code/2) - 2*floor(code/4))
alter vtc2 dc = vd*(floor(code/4) - 2*floor(code/8))
alter vtc3 dc = vd*floor(code/8)

* R1 over R2 at 27 C, the replica's drop left out
op
set p = $curplot
setplot $store
let ratio = ({$p}.v(vdd) - {$p}.v(vr))/({$p}.v(vr) - {$p}.v(xdiv.tap0))
destroy $p

* ln(1 + x) at both ends of the range, replica included as the loop sees it
set temp = -40
op
set p = $curplot
setplot $store
let lcold = ln({$p}.v(vdd)/{$p}.v(vr))
destroy $p
set temp = 105
op
set p = $curplot
setplot $store
let lhot = ln({$p}.v(vdd)/{$p}.v(vr))
destroy $p

let err = 100*(ratio - 1)
let alpha = 1e6*ln(lhot/lcold)/145
echo "tc_code = $&code"
echo "ratio_err_pct = $&err"
echo "alpha_div_ppm = $&alpha"
.endc
.end
