ota_offset: input offset of one mismatch sample at 27 C and its drift from -40 to 105 C

* supply and 1 uA bias
Vsup sup 0 {vdd}
Rsup sup vdd 10
Ib vdd ib 1u
Rib vdd ib 100Meg

* inputs at VDD/2 with a step source on INN, OUT held at VDD/2 through an ammeter
Vcm cm 0 {vdd/2}
Rinp cm inp 1k
Vstep inm cm 0
Rinn inm inn 1k
Xota vdd 0 inp inn out ib ota
Vamm out mid 0
Vmid mid 0 {vdd/2}

.control
set num_threads=1
save i(vamm)

* The offset is the INN step that nulls the output current, found from two
* operating points 1 mV apart; the OTA is linear over a few mV.
foreach celsius 27 -40 105
  set temp = $celsius
  alter vstep dc = 0
  op
  let zero = i(vamm)
  set nulled = $&zero
  alter vstep dc = 1m
  op
  let offset = $nulled / ($nulled - i(vamm))
  if $celsius lt 0
    set cold = $&offset
  else
    set vos_$celsius = $&offset
  end
end
let drift = $vos_105 - $cold
echo "vos_mv = $vos_27"
echo "vos_drift_mv = $&drift"
.endc
.end
