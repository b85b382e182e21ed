ota_dc: folded-cascode OTA operating point, gain, output range and tail current against Gm

.param vcm={vdd/2}

* supply and 1 uA bias, one set per copy
Vsup1 sup1 0 {vdd}
Rsup1 sup1 vdd1 10
Ib1 vdd1 ib1 1u
Rib1 vdd1 ib1 100Meg
Vsup2 sup2 0 {vdd}
Rsup2 sup2 vdd2 10
Ib2 vdd2 ib2 1u
Rib2 vdd2 ib2 100Meg
Vsup3 sup3 0 {vdd}
Rsup3 sup3 vdd3 10
Ib3 vdd3 ib3 1u
Rib3 vdd3 ib3 100Meg

* input common mode at VDD/2, ac on the non-inverting input
Vcm cm 0 {vcm} ac 1
Rcm cm inp 1k
Vcmq cmq 0 {vcm}
Rcmq cmq inq 1k

* gain copy with 1.5 pF load
* The servo is buffered because the pair's gate leakage (tens of pA) would
* shift a 1 Gohm servo by millivolts.
X1 vdd1 0 inp inn1 out1 ib1 ota
Cload1 out1 0 1.5p
Ebuf1 buf1 0 out1 0 1
Rservo1 buf1 inn1 1Meg
Cservo1 inn1 0 1

* gm copy, output at AC ground through an ammeter
X2 vdd2 0 inp inn2 out2 ib2 ota
Ebuf2 buf2 0 out2 0 1
Rservo2 buf2 inn2 1Meg
Cservo2 inn2 0 1
Cshort out2 shorted 1
Vamm shorted 0 0

* saturation copy, output forced with equal inputs
X3 vdd3 0 inq inq out3 ib3 ota
Vforce out3 0 {vcm}

.control
set num_threads=1

* devices whose drain moves with OUT or the bias, and diode-connected ones
* The start-up follower MSU and its stack MKD, MKR only act at power-up and are left out.
set sat = ( xms.nsg13_hv_nmos xm1.nsg13_lv_nmos xm2.nsg13_lv_nmos xmp1.nsg13_lv_pmos xmp2.nsg13_lv_pmos )
set sat = ( $sat xmc1.nsg13_lv_pmos xmc2.nsg13_lv_pmos xmn3.nsg13_lv_nmos xmn4.nsg13_lv_nmos )
set sat = ( $sat xmn1.nsg13_lv_nmos xmn2.nsg13_lv_nmos xmnpb.nsg13_lv_nmos xmncp.nsg13_lv_nmos )
set sat = ( $sat xmpcn.nsg13_lv_pmos xmpx.nsg13_lv_pmos xmkp.nsg13_lv_pmos )
set diodes = ( xmb.nsg13_lv_nmos xmpb.nsg13_lv_pmos xmpcp.nsg13_lv_pmos xmncn.nsg13_lv_nmos xmnx.nsg13_lv_nmos )

save v(out1) v(inn1) v(inp) v(sup3) i(vsup1) i(vamm) v(out3)
save @n.x1.xms.nsg13_hv_nmos[ids] @n.x1.xmp2.nsg13_lv_pmos[ids] @n.x1.xmn2.nsg13_lv_nmos[ids]
save @n.x1.xm2.nsg13_lv_nmos[cgg]
foreach dev $sat $diodes
  save @n.x3.{$dev}[vds] @n.x3.{$dev}[vdss]
end

* operating point
op
let vos = (v(inn1) - v(inp)) * 1000
let idd = -i(vsup1) * 1e6
let tail = @n.x1.xms.nsg13_hv_nmos[ids] * 1e9
let fold = abs(@n.x1.xmp2.nsg13_lv_pmos[ids]) * 1e9
let sink = @n.x1.xmn2.nsg13_lv_nmos[ids] * 1e9
let cin = @n.x1.xm2.nsg13_lv_nmos[cgg] * 1e15
let supply_now = v(sup3)
set supply = $&supply_now
set tail = $&tail
echo "vos_mv = $&vos"
echo "idd_ua = $&idd"
echo "i_tail_na = $&tail"
echo "i_fold_na = $&fold"
echo "i_sink_na = $&sink"
echo "cin_ff = $&cin"

* gain and gm well below the output pole
ac dec 1 0.01 0.01
let gain = db(v(out1) / v(inp))
let gm = mag(i(vamm) / v(inp)) * 1e6
let tail_over_gm = $tail / gm
echo "gain_db = $&gain"
echo "gm_us = $&gm"
echo "i_tail_over_gm_mv = $&tail_over_gm"

* saturation margins against the forced output
* Diodes are tracked apart because their Vds follows their own Vgs, not OUT.
dc vforce 0 1.4 0.005
let margin = vector(length(v(out3))) + 1
foreach dev $sat
  let margin_dev = abs(@n.x3.{$dev}[vds]) - @n.x3.{$dev}[vdss]
  let margin = margin - (margin - margin_dev) * (margin_dev lt margin)
end
let diode = vector(length(v(out3))) + 1
foreach dev $diodes
  let margin_dev = abs(@n.x3.{$dev}[vds]) - @n.x3.{$dev}[vdss]
  let diode = diode - (diode - margin_dev) * (margin_dev lt diode)
end
let out = v(out3)
let low = -1
let high = -1
let target = 1
let middle = 1
let k = 0
while k < length(out)
  if out[k] le $supply
    if margin[k] ge 0.05
      if low lt 0
        let low = out[k]
      end
      let high = out[k]
    end
    if abs(out[k] - $supply / 2) lt 0.0026
      let middle = margin[k]
    end
    if out[k] ge 0.25
      if out[k] le $supply - 0.25
        if margin[k] lt target
          let target = margin[k]
        end
      end
    end
  end
  let k = k + 1
end
let target_mv = target * 1000
let middle_mv = middle * 1000
let diode_mv = diode[0] * 1000
echo "out_low_v = $&low"
echo "out_high_v = $&high"
echo "sat_margin_target_mv = $&target_mv"
echo "sat_margin_mid_mv = $&middle_mv"
echo "diode_margin_mv = $&diode_mv"
.endc
.end
