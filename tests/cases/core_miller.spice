* core in the extracted style, flat inner nets, written for the model tests
.subckt lismon_core vdda vssa inp inn out enable
X5 xota_ccmid out cap_cmim l=23u w=23u
X9 xota_first inp xota_tail xota_tail sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1.5u
X13 out xota_first vssa vssa sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u
X27 xbias_source2 xbias_rbottom vssa rhigh l=19u w=0.5u b=0
X49 xota_first xota_ccmid vssa rhigh l=26u w=0.5u b=0
.ends
