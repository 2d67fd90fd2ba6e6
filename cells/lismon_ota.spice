* lismon_ota: two-stage Miller OTA, weak-inversion pmos pair, nmos mirror load

.subckt lismon_ota vdda vssa inp inn out vbp enable

* enable complement
xinv enable_b enable vdda vssa sg13g2_inv_1

* tail, 2 uA from vbp
* Two bias units, each behind a 0.5/0.3 um switch like the bias mirror, so the ratio holds.
xmswt tailsource enable_b vdda vdda sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtail tail vbp tailsource vdda sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair, gm/ID 24 at L = 1.5 um, W*L = 24 um2 each
xmin1 mirror inn tail tail sg13_lv_pmos w=16u l=1.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmin2 first inp tail tail sg13_lv_pmos w=16u l=1.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror load, gm/ID 13 at L = 8 um, W*L = 20 um2 for matching
xmld1 mirror mirror vssa vssa sg13_lv_nmos w=2.5u l=8u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmld2 first mirror vssa vssa sg13_lv_nmos w=2.5u l=8u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* second-stage source, 20 uA from vbp
* Twenty bias units with twenty units of switch. At 6.5 uA out and 0.95 V at ss_cold the source
* and switch keep 0.13 V, where 2 um units left 58.4 dB of open-loop gain and 4 um units 60.8 dB.
xmsws outsource enable_b vdda vdda sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsrc out vbp outsource vdda sg13_lv_pmos w=80u l=0.5u ng=20 as=27.2p ad=27.2p ps=160.68u pd=160.68u

* common source, gm/ID 21 at 12 uA (6 uA out) and L = 1 um
xmcs out first vssa vssa sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* miller compensation
* Design and Comparative analysis of a Two-Stage Ultra-Low-Power Subthreshold Operational Amplifier
* in 180nm, 90nm, and 45nm technology, Section II.C, sized at ss_cold where the loop is slowest.
* eq. 5, Cc = gm1/(2 pi UGB) with gm1 = 19.2 uS at ss_cold (0.69 uA a side) for 6.0 MHz, so
* 0.51 pF at cap_wcs and 0.46 pF drawn. The first stage then slews at 2.7 V/us there.
* eq. 6 at 6 uA out at ss_cold (gm2 = 183 uS, C1 = 110 fF, CL = 6.3 pF, 60 degrees) asks 100 kOhm
* at wcs and 0 C, 74 kOhm of rhigh drawn.
xcc ccmid out cap_cmim w=17.5u l=17.5u
xrc first ccmid vssa rhigh w=0.5u l=25u b=0

* power-down clamp, output nmos off
xmoff first enable_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends lismon_ota
