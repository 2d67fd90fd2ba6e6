.subckt lismon_feedback vdda vssa iin out vref enable preset clamp rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0

* fixed part of rf
xfixed out coarse0 vssa rhigh w=1u l=48.95u b=0 ; 0.728 R0 with both tap switches, 1478 ohm/um plus 160 ohm of heads

* coarse string
* Each coarse step is eight units in series, so it matches eight fine steps including the units' heads.
xcoarse0_0 coarse0 coarse0_1 vssa rhigh w=2u l=1.44u b=0 ; unit of 1.1 kOhm, 1.1% of R0, 2.9 um2 for 2.3% unit mismatch
xcoarse0_1 coarse0_1 coarse0_2 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse0_2 coarse0_2 coarse0_3 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse0_3 coarse0_3 coarse0_4 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse0_4 coarse0_4 coarse0_5 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse0_5 coarse0_5 coarse0_6 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse0_6 coarse0_6 coarse0_7 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse0_7 coarse0_7 coarse1 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse1_0 coarse1 coarse1_1 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse1_1 coarse1_1 coarse1_2 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse1_2 coarse1_2 coarse1_3 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse1_3 coarse1_3 coarse1_4 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse1_4 coarse1_4 coarse1_5 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse1_5 coarse1_5 coarse1_6 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse1_6 coarse1_6 coarse1_7 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse1_7 coarse1_7 coarse2 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse2_0 coarse2 coarse2_1 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse2_1 coarse2_1 coarse2_2 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse2_2 coarse2_2 coarse2_3 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse2_3 coarse2_3 coarse2_4 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse2_4 coarse2_4 coarse2_5 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse2_5 coarse2_5 coarse2_6 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse2_6 coarse2_6 coarse2_7 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse2_7 coarse2_7 coarse3 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse3_0 coarse3 coarse3_1 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse3_1 coarse3_1 coarse3_2 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse3_2 coarse3_2 coarse3_3 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse3_3 coarse3_3 coarse3_4 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse3_4 coarse3_4 coarse3_5 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse3_5 coarse3_5 coarse3_6 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse3_6 coarse3_6 coarse3_7 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse3_7 coarse3_7 coarse4 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse4_0 coarse4 coarse4_1 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse4_1 coarse4_1 coarse4_2 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse4_2 coarse4_2 coarse4_3 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse4_3 coarse4_3 coarse4_4 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse4_4 coarse4_4 coarse4_5 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse4_5 coarse4_5 coarse4_6 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse4_6 coarse4_6 coarse4_7 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse4_7 coarse4_7 coarse5 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse5_0 coarse5 coarse5_1 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse5_1 coarse5_1 coarse5_2 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse5_2 coarse5_2 coarse5_3 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse5_3 coarse5_3 coarse5_4 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse5_4 coarse5_4 coarse5_5 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse5_5 coarse5_5 coarse5_6 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse5_6 coarse5_6 coarse5_7 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse5_7 coarse5_7 coarse6 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse6_0 coarse6 coarse6_1 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse6_1 coarse6_1 coarse6_2 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse6_2 coarse6_2 coarse6_3 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse6_3 coarse6_3 coarse6_4 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse6_4 coarse6_4 coarse6_5 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse6_5 coarse6_5 coarse6_6 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse6_6 coarse6_6 coarse6_7 vssa rhigh w=2u l=1.44u b=0 ; unit
xcoarse6_7 coarse6_7 coarse7 vssa rhigh w=2u l=1.44u b=0 ; unit

* fine string
xfine0 middle fine1 vssa rhigh w=2u l=1.44u b=0 ; unit
xfine1 fine1 fine2 vssa rhigh w=2u l=1.44u b=0 ; unit
xfine2 fine2 fine3 vssa rhigh w=2u l=1.44u b=0 ; unit
xfine3 fine3 fine4 vssa rhigh w=2u l=1.44u b=0 ; unit
xfine4 fine4 fine5 vssa rhigh w=2u l=1.44u b=0 ; unit
xfine5 fine5 fine6 vssa rhigh w=2u l=1.44u b=0 ; unit
xfine6 fine6 fine7 vssa rhigh w=2u l=1.44u b=0 ; unit

* tap switches
* The fine switches close onto iin, which sits at vref. The coarse switches close onto middle, which
* rises above vref by up to seven units times 6 uA, so they are wide to keep their resistance, and
* with it rf, from moving with the signal.
xcoarse_switch0 coarse0 coarse_select0 middle vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 100 ohm at ss_cold, wide because middle moves with the signal
xcoarse_switch1 coarse1 coarse_select1 middle vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as coarse 0
xcoarse_switch2 coarse2 coarse_select2 middle vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as coarse 0
xcoarse_switch3 coarse3 coarse_select3 middle vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as coarse 0
xcoarse_switch4 coarse4 coarse_select4 middle vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as coarse 0
xcoarse_switch5 coarse5 coarse_select5 middle vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as coarse 0
xcoarse_switch6 coarse6 coarse_select6 middle vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as coarse 0
xcoarse_switch7 coarse7 coarse_select7 middle vssa sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as coarse 0
xfine_switch0 middle fine_select0 iin vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 400 ohm at ss_cold, narrow for its leakage into iin
xfine_switch1 fine1 fine_select1 iin vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as fine 0
xfine_switch2 fine2 fine_select2 iin vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as fine 0
xfine_switch3 fine3 fine_select3 iin vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as fine 0
xfine_switch4 fine4 fine_select4 iin vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as fine 0
xfine_switch5 fine5 fine_select5 iin vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as fine 0
xfine_switch6 fine6 fine_select6 iin vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as fine 0
xfine_switch7 fine7 fine_select7 iin vssa sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as fine 0

* decoder rail
* The decoder is powered only while enable is high, and its rail is pulled down otherwise, so in
* sleep no static gate leaks from vdda and every tap switch is open.
xenable_n_p enable_n enable vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives three gates only
xenable_n_n enable_n enable vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow, off in sleep, 0.3 nA at ff_hot
xheader rail enable_n vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, 0.1 nA off at ff_hot, charges the select gates in tens of ns
xrail_down rail enable_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; empties the rail, so no charge hides the header's leakage

* coarse decoder, rtrim5 to rtrim3
xinvert5 rtrim5_n rtrim5 rail vssa sg13g2_inv_1 ; smallest kit inverter, static load
xinvert4 rtrim4_n rtrim4 rail vssa sg13g2_inv_1 ; as rtrim5
xinvert3 rtrim3_n rtrim3 rail vssa sg13g2_inv_1 ; as rtrim5
xdecode_coarse0 coarse_select0 rtrim3 rtrim4 rtrim5 rail vssa sg13g2_nor3_1 ; smallest kit nor3, static gate load
xdecode_coarse1 coarse_select1 rtrim3_n rtrim4 rtrim5 rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_coarse2 coarse_select2 rtrim3 rtrim4_n rtrim5 rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_coarse3 coarse_select3 rtrim3_n rtrim4_n rtrim5 rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_coarse4 coarse_select4 rtrim3 rtrim4 rtrim5_n rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_coarse5 coarse_select5 rtrim3_n rtrim4 rtrim5_n rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_coarse6 coarse_select6 rtrim3 rtrim4_n rtrim5_n rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_coarse7 coarse_select7 rtrim3_n rtrim4_n rtrim5_n rail vssa sg13g2_nor3_1 ; as coarse 0

* fine decoder, rtrim2 to rtrim0
xinvert2 rtrim2_n rtrim2 rail vssa sg13g2_inv_1 ; as rtrim5
xinvert1 rtrim1_n rtrim1 rail vssa sg13g2_inv_1 ; as rtrim5
xinvert0 rtrim0_n rtrim0 rail vssa sg13g2_inv_1 ; as rtrim5
xdecode_fine0 fine_select0 rtrim0 rtrim1 rtrim2 rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_fine1 fine_select1 rtrim0_n rtrim1 rtrim2 rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_fine2 fine_select2 rtrim0 rtrim1_n rtrim2 rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_fine3 fine_select3 rtrim0_n rtrim1_n rtrim2 rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_fine4 fine_select4 rtrim0 rtrim1 rtrim2_n rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_fine5 fine_select5 rtrim0_n rtrim1 rtrim2_n rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_fine6 fine_select6 rtrim0 rtrim1_n rtrim2_n rail vssa sg13g2_nor3_1 ; as coarse 0
xdecode_fine7 fine_select7 rtrim0_n rtrim1_n rtrim2_n rail vssa sg13g2_nor3_1 ; as coarse 0

* cf
* The bottom plate (MINUS) goes to out, so its substrate capacitance loads the driven node instead of iin.
xcf iin out cap_cmim w=38.3u l=38.3u ; 2.2 pF, rf cf 0.22 us, sized for settling at ss_cold once the amplifier is fast

* preset, clamp and park
* Every switch here has a terminal at iin or vref, near 0.3 V, so a single NMOS is enough and needs no complement.
* The preset stays closed through start while the amplifier follows vref, so its resistance is kept
* high (about 5 kOhm at typical, 7 kOhm at ss_cold). The amplifier's offset then drives only a fraction of a uA into vref.
xpreset iin preset vref vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 30 mV at 6 uA in sleep at typical, 40 mV at ss_cold
xclamp out clamp iin vssa sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 260 ohm at ss_cold, 1.6 mV at 6 uA
* With the taps open in sleep and ready, the park switch holds out at iin. It shorts the plates of cf,
* so cf's charge cancels locally instead of flowing into vref.
xpark out enable_n iin vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no dc current, small for its load on iin

* wire loads
xwire_iin iin vssa cparasitic c=50f ; input route and fine switch bus, estimate
xwire_middle middle vssa cparasitic c=40f ; coarse switch bus, estimate
xwire_out out vssa cparasitic c=80f ; cf bottom plate and output route, estimate
xwire_rail rail vssa cparasitic c=30f ; decoder rail, estimate

.ends lismon_feedback
