* switch_match: discharge switch against its replica in R2, one mismatch sample

* supplies, the divider on its own so that its current is read
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
vsd vdd vdiv 0

* R0 and the discharge switch, DCHG on and VC held at V_R's level
xrc vdd 0 vc rst dchg rc_network
vc vc 0 {vdd/2}
rrst vdd rst 1k
rdchg vdd dchg 1k

* divider at TC 8 with the replica at its foot
xdiv vdiv 0 vr 0 0 0 vdd tc_divider
cvr vr 0 10f

.control
set num_threads=1
op
let i0 = -vc#branch
let ron = v(xrc.rbot)/i0
let r0 = (v(vc) - v(xrc.rbot))/i0
let i2 = vsd#branch
let ron2 = v(xdiv.tap0)/i2
let r2 = (v(vr) - v(xdiv.tap0))/i2
let x = (v(vdd) - v(vr))/v(vr)
let k = x/((1 + x)*ln(1 + x))

* period error that the pair leaves, dT/T = R_on/R0 - k R_on2/R2
let err = 100*(ron/r0 - k*ron2/r2)
echo "ron_ohm = $&ron"
echo "ron2_ohm = $&ron2"
echo "switch_err_pct = $&err"
.endc
.end
