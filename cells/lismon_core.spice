* lismon_core: bias and OTA of the transimpedance amplifier

.include lismon_bias.spice
.include lismon_ota.spice

.subckt lismon_core vdda vssa inp inn out enable

xbias vdda vssa enable vbp lismon_bias
xota vdda vssa inp inn out vbp enable lismon_ota

.ends lismon_core
