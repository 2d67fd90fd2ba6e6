* lismon_ota: two-stage Miller OTA, weak-inversion pmos pair, nmos mirror load

.subckt lismon_ota vdda vssa inp inn out vbp enable

* enable complement
xinv enable_b enable vdda vssa sg13g2_inv_1

* tail, 2 uA from vbp
* Two bias units, each behind a 0.5/0.3 um switch like the bias mirror, so the ratio holds.
xmswt tailsource enable_b vdda vdda sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtail tail vbp tailsource vdda sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, gm/ID 24 at L = 1.5 um, W*L = 24 um2 each
xmin1 mirror inn tail tail sg13_lv_pmos w=16u l=1.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmin2 first inp tail tail sg13_lv_pmos w=16u l=1.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror load, gm/ID 13 at L = 8 um, W*L = 20 um2 for matching
xmld1 mirror mirror vssa vssa sg13_lv_nmos w=2.5u l=8u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmld2 first mirror vssa vssa sg13_lv_nmos w=2.5u l=8u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* second-stage source, 20 uA from vbp
* Twenty bias units (gm/ID 19 at L = 0.5 um) with twenty units of switch. Saturation
* voltage 0.11 V at ss and 0 C, so the output reaches 0.94 V from 1.08 V.
xmsws outsource enable_b vdda vdda sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsrc out vbp outsource vdda sg13_lv_pmos w=40u l=0.5u ng=20 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* common source, gm/ID 21 at 12 uA (6 uA out) and L = 1 um
xmcs out first vssa vssa sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* miller compensation
* Design and Comparative analysis of a Two-Stage Ultra-Low-Power Subthreshold Operational Amplifier
* in 180nm, 90nm, and 45nm technology. Section II.A eq. 3, gm1 = ID/(m VT) = 25 uS at 1 uA.
* Section II.C eq. 5, Cc = gm1/(2 pi UGB) = 0.8 pF for 5 MHz.
* Section II.C eq. 6 at 6 uA out (typical, gm2 = 250 uS, C1 = 110 fF, CL = 6.3 pF with the
* feedback network and the track-and-hold, 60 degrees), Rc = 78 kOhm.
xcc ccmid out cap_cmim w=23u l=23u
xrc first ccmid vssa rhigh w=0.5u l=26u b=0

* power-down clamp, output nmos off
xmoff first enable_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends lismon_ota
