.subckt lismon_th vdda vssa in hold track

* phases
* track_late drives the pmos dummy, so that dummy turns on only after the pmos switch is off.
xinvert track_n track vdda vssa sg13g2_inv_1 ; smallest kit inverter, drives the pmos and nmos dummy gates
* The delay inverter's input is high in sleep and ready, so a kit inverter would leak 2.8 nA at
* ff_hot through its minimum-length pmos. Its pmos is long instead, and only its nmos edge is timed.
xdelay_p track_late track_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.06 nA off at ff_hot, gate area of the kit's pmos so track_n keeps its edge
xdelay_n track_late track_n vssa vssa sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; as the kit inverter, turns the dummy on one gate delay after track_n

* switch
* At 1.08 V and 0 C neither device is strongly on near 0.55 V, which sets the widths.
xnmos in track hold vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; with the pmos, 13.5 kOhm at ss_cold, 54 ns on 4 pF
xpmos in track_n hold vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; minimum length, its gate is reverse biased in hold

* dummies
xnmos_dummy hold track_n hold vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half of the nmos
xpmos_dummy hold track_late hold vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; half of the pmos

* hold capacitor
xhold hold vssa cap_cmim w=36.5u l=36.5u ; 2.0 pF
xwire_hold hold vssa cparasitic c=20f ; route to the pin, estimate

.ends lismon_th
