lismon bias start-up, enable step and supply ramp

.include ../cells/lismon_core.spice

* enable step with the supply up
VDD vdda 0 {vdd}
Venable enable_in 0 pwl(0 0 1u 0 1.002u {vdd})
xbufa enable_a enable_in vdda 0 sg13g2_buf_1
Vref vref_src 0 0.3
Rref vref_src vref 1k
xdut vdda 0 vref out_a out_a enable_a lismon_core
Cloada out_a 0 2p

* supply ramp with enable tied high
VDDRAMP vdda_ramp 0 pwl(0 0 10u {vdd})
xbufb enable_b vdda_ramp vdda_ramp 0 sg13g2_buf_1
xramp vdda_ramp 0 vref out_b out_b enable_b lismon_core
Cloadb out_b 0 2p

* Rbias in ohms as volts: eight 0.5/14.85 um segments of rppd, 236.3 squares with their heads, at this
* corner's sheet resistance and temperature
* The bias current is read as the drop across Rbias, since the extracted core renumbers its devices.
Brbias rbias_ohm 0 V=rsh_rppd*236.3*(1+1.7e-4*(temper-27)+0.4e-6*(temper-27)*(temper-27))

* half of n VT ln(K) / Rbias, n = 1.3, in amperes as volts
Bthreshold threshold 0 V=0.5*1.3*8.617e-5*(temper+273.15)*1.3863/v(rbias_ohm)

.control
set num_threads=1
save v(xdut.xbias.source2) v(xdut.xbias.rbottom) v(xramp.xbias.source2) v(xramp.xbias.rbottom) v(rbias_ohm) v(threshold) v(vdda_ramp)
tran 5n 40u 0 10n

let ia = (v(xdut.xbias.source2) - v(xdut.xbias.rbottom)) / v(rbias_ohm)
let ib = (v(xramp.xbias.source2) - v(xramp.xbias.rbottom)) / v(rbias_ohm)
meas tran final_a avg ia from=30u to=40u
meas tran final_b avg ib from=30u to=40u
meas tran limit_a find v(threshold) at=20u

* last excursion beyond 5% of final after the edge or after the supply passes 90%
let out_a = (abs(ia - final_a) gt 0.05*final_a) * (time gt 1u)
let out_b = (abs(ib - final_b) gt 0.05*final_b) * (time gt 9u)
let start_a = vecmax(out_a*time) - 1u
let start_b = vecmax(out_b*time) - 9u
let start_a = start_a * (start_a gt 0) + 0
let start_b = start_b * (start_b gt 0) + 0
let start = start_a
if start_b > start_a
  let start = start_b
end
let ibias = final_a
if final_b < final_a
  let ibias = final_b
end

let ibias_ua = ibias*1e6
let limit_ua = limit_a*1e6
let start_a_us = start_a*1e6
let start_b_us = start_b*1e6
echo limit_ua = $&limit_ua
echo start_a_us = $&start_a_us
echo start_b_us = $&start_b_us
echo ibias_ua = $&ibias_ua
if ibias > limit_a
  let start_us = start*1e6
  echo start_us = $&start_us
else
  * a bias that never starts reads as the whole window after the enable edge
  echo bias below the limit, start-up time is the window end
  echo start_us = 39
end
.endc

.end
