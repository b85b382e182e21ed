ota_dc: folded-cascode OTA operating point, gain and output range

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
save v(out1) v(inn1) v(inp) v(sup3) i(vsup1) i(vamm) v(out3)
save @n.x3.xmb.nsg13_lv_nmos[vds] @n.x3.xmb.nsg13_lv_nmos[vdss]
save @n.x3.xmpb.nsg13_lv_pmos[vds] @n.x3.xmpb.nsg13_lv_pmos[vdss]
save @n.x3.xmpcp.nsg13_lv_pmos[vds] @n.x3.xmpcp.nsg13_lv_pmos[vdss]
save @n.x3.xmn3.nsg13_lv_nmos[vds] @n.x3.xmn3.nsg13_lv_nmos[vdss]
save @n.x3.xmn1.nsg13_lv_nmos[vds] @n.x3.xmn1.nsg13_lv_nmos[vdss]
save @n.x3.xmt.nsg13_lv_nmos[vds] @n.x3.xmt.nsg13_lv_nmos[vdss]
save @n.x3.xmnpb.nsg13_lv_nmos[vds] @n.x3.xmnpb.nsg13_lv_nmos[vdss]
save @n.x3.xmncp.nsg13_lv_nmos[vds] @n.x3.xmncp.nsg13_lv_nmos[vdss]
save @n.x3.xm1.nsg13_lv_nmos[vds] @n.x3.xm1.nsg13_lv_nmos[vdss]
save @n.x3.xm2.nsg13_lv_nmos[vds] @n.x3.xm2.nsg13_lv_nmos[vdss]
save @n.x3.xmn4.nsg13_lv_nmos[vds] @n.x3.xmn4.nsg13_lv_nmos[vdss]
save @n.x3.xmn2.nsg13_lv_nmos[vds] @n.x3.xmn2.nsg13_lv_nmos[vdss]
save @n.x3.xmp1.nsg13_lv_pmos[vds] @n.x3.xmp1.nsg13_lv_pmos[vdss]
save @n.x3.xmp2.nsg13_lv_pmos[vds] @n.x3.xmp2.nsg13_lv_pmos[vdss]
save @n.x3.xmc1.nsg13_lv_pmos[vds] @n.x3.xmc1.nsg13_lv_pmos[vdss]
save @n.x3.xmc2.nsg13_lv_pmos[vds] @n.x3.xmc2.nsg13_lv_pmos[vdss]

* operating point
op
let vos = (v(inn1) - v(inp)) * 1000
let idd = -i(vsup1) * 1e6
let supply_now = v(sup3)
set supply = $&supply_now
echo "vos_mv = $&vos"
echo "idd_ua = $&idd"

* gain and gm well below the output pole
ac dec 1 0.01 0.01
let gain = db(v(out1) / v(inp))
let gm = mag(i(vamm) / v(inp)) * 1e6
echo "gain_db = $&gain"
echo "gm_us = $&gm"

* saturation margins against the forced output
* Diodes are tracked apart because their Vds follows their own Vgs, not OUT.
dc vforce 0 1.4 0.005
let margin_mt = abs(@n.x3.xmt.nsg13_lv_nmos[vds]) - @n.x3.xmt.nsg13_lv_nmos[vdss]
let margin = margin_mt
let margin_mnpb = abs(@n.x3.xmnpb.nsg13_lv_nmos[vds]) - @n.x3.xmnpb.nsg13_lv_nmos[vdss]
let margin = margin - (margin - margin_mnpb) * (margin_mnpb lt margin)
let margin_mncp = abs(@n.x3.xmncp.nsg13_lv_nmos[vds]) - @n.x3.xmncp.nsg13_lv_nmos[vdss]
let margin = margin - (margin - margin_mncp) * (margin_mncp lt margin)
let margin_m1 = abs(@n.x3.xm1.nsg13_lv_nmos[vds]) - @n.x3.xm1.nsg13_lv_nmos[vdss]
let margin = margin - (margin - margin_m1) * (margin_m1 lt margin)
let margin_m2 = abs(@n.x3.xm2.nsg13_lv_nmos[vds]) - @n.x3.xm2.nsg13_lv_nmos[vdss]
let margin = margin - (margin - margin_m2) * (margin_m2 lt margin)
let margin_mn4 = abs(@n.x3.xmn4.nsg13_lv_nmos[vds]) - @n.x3.xmn4.nsg13_lv_nmos[vdss]
let margin = margin - (margin - margin_mn4) * (margin_mn4 lt margin)
let margin_mn2 = abs(@n.x3.xmn2.nsg13_lv_nmos[vds]) - @n.x3.xmn2.nsg13_lv_nmos[vdss]
let margin = margin - (margin - margin_mn2) * (margin_mn2 lt margin)
let margin_mp1 = abs(@n.x3.xmp1.nsg13_lv_pmos[vds]) - @n.x3.xmp1.nsg13_lv_pmos[vdss]
let margin = margin - (margin - margin_mp1) * (margin_mp1 lt margin)
let margin_mp2 = abs(@n.x3.xmp2.nsg13_lv_pmos[vds]) - @n.x3.xmp2.nsg13_lv_pmos[vdss]
let margin = margin - (margin - margin_mp2) * (margin_mp2 lt margin)
let margin_mc1 = abs(@n.x3.xmc1.nsg13_lv_pmos[vds]) - @n.x3.xmc1.nsg13_lv_pmos[vdss]
let margin = margin - (margin - margin_mc1) * (margin_mc1 lt margin)
let margin_mc2 = abs(@n.x3.xmc2.nsg13_lv_pmos[vds]) - @n.x3.xmc2.nsg13_lv_pmos[vdss]
let margin = margin - (margin - margin_mc2) * (margin_mc2 lt margin)
let margin_mb = abs(@n.x3.xmb.nsg13_lv_nmos[vds]) - @n.x3.xmb.nsg13_lv_nmos[vdss]
let diode = margin_mb
let margin_mpb = abs(@n.x3.xmpb.nsg13_lv_pmos[vds]) - @n.x3.xmpb.nsg13_lv_pmos[vdss]
let diode = diode - (diode - margin_mpb) * (margin_mpb lt diode)
let margin_mpcp = abs(@n.x3.xmpcp.nsg13_lv_pmos[vds]) - @n.x3.xmpcp.nsg13_lv_pmos[vdss]
let diode = diode - (diode - margin_mpcp) * (margin_mpcp lt diode)
let margin_mn3 = abs(@n.x3.xmn3.nsg13_lv_nmos[vds]) - @n.x3.xmn3.nsg13_lv_nmos[vdss]
let diode = diode - (diode - margin_mn3) * (margin_mn3 lt diode)
let margin_mn1 = abs(@n.x3.xmn1.nsg13_lv_nmos[vds]) - @n.x3.xmn1.nsg13_lv_nmos[vdss]
let diode = diode - (diode - margin_mn1) * (margin_mn1 lt diode)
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
