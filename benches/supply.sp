lismon supply current, active at zero photocurrent and asleep after a wake
.param code=8
.include sequenced.spice
.include ../cells/lismon.spice
ipd iin 0 0
vwake wake 0 pwl(0 0 1.017u 0 1.019u {vddd} 7u {vddd} 7.002u 0)
vlong long_settle 0 0
vadc_mode adc_mode 0 0

.control
set num_threads=1
save i(vdda) v(enable) v(preset) v(xdut.xcore.xbias.source2) v(xdut.xcore.xbias.rbottom)
tran 10n 14u
let vrbias = v(xdut.xcore.xbias.source2) - v(xdut.xcore.xbias.rbottom)
let isupply = -i(vdda)
write supply.raw isupply vrbias v(enable) v(preset)
.endc
.end
