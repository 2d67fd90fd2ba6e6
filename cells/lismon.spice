.include lismon_core.spice
.include lismon_feedback.spice
.include lismon_th.spice

.subckt lismon vdda vssa iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
xcore vdda vssa vref iin ota_out enable lismon_core
xfb vdda vssa iin ota_out vref enable preset clamp rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon_feedback
xth vdda vssa ota_out vout track lismon_th

* routing between the blocks
xcw_ota ota_out vssa cparasitic c=20f
xcw_iin iin vssa cparasitic c=15f
xcw_vout vout vssa cparasitic c=10f
.ends lismon
