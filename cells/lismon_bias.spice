* lismon_bias: constant-gm beta multiplier with start-up and power-down

.subckt lismon_bias vdda vssa enable vbp

* enable complement
xinv enable_b enable vdda vssa sg13g2_inv_1

* pmos mirror, 1:1
* one 4 um finger at L = 0.5 um per uA, the same unit as the OTA sources
xmp1 vbp vbp psource1 vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 vbn vbp psource2 vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pmos series switches
* Every pmos source of vbp, here and in the OTA, sits behind a 0.5/0.3 um switch per uA. The
* drops then match, because a few mV of source degeneration at gm/ID 19 moves the current by 10%.
xmsp1 psource1 enable_b vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2 psource2 enable_b vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nmos pair, K = 4
* Self-biased reference after A Versatile Design of Low Power and High-Speed Operational Amplifier
* using Nano Scale Transistors, Section III.A (bias circuitry), with I = n VT ln(K) / Rbias.
* mn1 gm/ID 25 and mn2 gm/ID 30 at L = 2 um, both in weak inversion
xmn1 vbn vbn source1 vssa sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn2 vbp vbn source2 vssa sg13_lv_nmos w=32u l=2u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* Rbias, 62 kOhm of rppd in eight straight segments
* rppd spreads 0.9 to 1.1 and rhigh 0.75 to 1.25, so the bias runs 0.75 of typical at ss_cold
* and 1.36 at ff_hot, where rhigh gave 0.62 and 1.87. The body effect on mn2 lifts the current
* about 20% above n VT ln(K) / Rbias, hence 62 kOhm for 0.93 uA at typical.
xrbias1 source2 rbias1 vssa rppd w=0.5u l=14.85u b=0
xrbias2 rbias1 rbias2 vssa rppd w=0.5u l=14.85u b=0
xrbias3 rbias2 rbias3 vssa rppd w=0.5u l=14.85u b=0
xrbias4 rbias3 rbias4 vssa rppd w=0.5u l=14.85u b=0
xrbias5 rbias4 rbias5 vssa rppd w=0.5u l=14.85u b=0
xrbias6 rbias5 rbias6 vssa rppd w=0.5u l=14.85u b=0
xrbias7 rbias6 rbias7 vssa rppd w=0.5u l=14.85u b=0
xrbias8 rbias7 rbottom vssa rppd w=0.5u l=14.85u b=0

* nmos series switches, equal size so their drops cancel in the loop
* minimum length, lowest nmos off leakage
xms1 source1 enable vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 rbottom enable vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down clamps
xmpu vbp enable vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpd vbn enable_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* start-up
* kick stays low from power-down or from a supply ramp until the bias runs, and xmsi injects
* into vbn meanwhile. xmsa then lifts kick against the much weaker xmsb (15 nA).
xmsa kick vbp vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsb kick vbn vssa vssa sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsw inject enable_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsi vbn kick inject vdda sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsc kick enable_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends lismon_bias
