lismon switch on-resistance: track-and-hold over the output range, preset and clamp near vref
.include ../cells/lismon_feedback.spice
.include ../cells/lismon_th.spice

* supplies
vdda vdda 0 {vdd}
vhigh high 0 {vdd}

* track-and-hold, tracking, hold 1 mV below its input
xth vdda 0 th_in th_hold high lismon_th
vth_in th_in 0 dc 0.3
vth_drop th_in th_sense dc 1m
vth_sense th_sense th_hold dc 0

* preset closed, clamp open, iin 1 mV below vref
* out is tied to iin, so neither rf nor the clamp carries current.
xpreset vdda 0 pr_iin pr_iin pr_vref 0 high 0 0 0 0 0 0 0 lismon_feedback
vpr_vref pr_vref 0 dc 0.3
vpr_drop pr_vref pr_sense dc 1m
vpr_sense pr_sense pr_iin dc 0

* preset closed in sleep, the full-scale photocurrent drawn through it
xsleep vdda 0 sl_iin sl_iin sl_vref 0 high 0 0 0 0 0 0 0 lismon_feedback
vsl_vref sl_vref 0 dc 0.3
isl_photo sl_iin 0 dc 6u

* clamp closed, preset open, out 1 mV above iin at vref
* Enabled as in start, so the park switch is open. rf at code 0 (about 73 kOhm) is in parallel
* with the clamp and adds 0.4% or less.
xclamp vdda 0 cl_iin cl_out cl_vref high 0 high 0 0 0 0 0 0 lismon_feedback
vcl_vref cl_vref 0 dc 0.3
vcl_iin cl_iin 0 dc 0.3
vcl_drop cl_out_src cl_iin dc 1m
vcl_sense cl_out_src cl_out dc 0

.control
set num_threads=1
dc vth_in 0.3 0.95 0.01
let th_ron = 1m / abs(i(vth_sense))
let th_ron_max_kohm = vecmax(th_ron) / 1e3
let th_ron_min_kohm = vecmin(th_ron) / 1e3
let th_tau_ns = vecmax(th_ron) * 4p * 1e9
echo th_ron_max_kohm = $&th_ron_max_kohm
echo th_ron_min_kohm = $&th_ron_min_kohm
echo th_tau_ns = $&th_tau_ns

op
let preset_ron_kohm = 1m / abs(i(vpr_sense)) / 1e3
let clamp_ron_ohm = 1m / abs(i(vcl_sense))
let preset_drop_mv = (v(sl_vref) - v(sl_iin)) * 1e3
echo preset_ron_kohm = $&preset_ron_kohm
echo preset_drop_mv = $&preset_drop_mv
echo clamp_ron_ohm = $&clamp_ron_ohm
.endc
.end
