* always-on gates, same functions as the modules of rtl/lismon_power.sv

.subckt lismon_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short and narrow: gate leakage of an on pmos costs as much as channel leakage of an off one
xn1 y a stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stacked, the upper device sees a small vds when off
xn2 stack a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lismon_inv

.subckt lismon_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in lismon_inv
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna y a stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb stack b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lismon_nand2

* a is next to the output: the clock goes there, so its pmos never charges the stack from vdd
.subckt lismon_nor2 y a b vdd vss
xpb stack_p b vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa y a stack_p vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna1 y a stack_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; each leg stacked, as in lismon_inv
xna2 stack_a a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb1 y b stack_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb2 stack_b b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lismon_nor2

* header of the sequencer's rail
* The pull-down empties the rail while the header is off, so every wake starts from 0 V and the rail
* sense never rests at mid-supply.
.subckt lismon_header vddd vddd_seq header_off vssa
xheader vddd_seq header_off vddd vddd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1.7 nA off at ff_hot, sized for the rail's drop at ss_cold
xcw_rail vddd_seq vssa cparasitic c=50f ; estimated wiring of the rail over the sequencer's rows
* Decoupling on the switched rail. The clock edges draw up to 0.5 mA for a fraction of a nanosecond,
* which dipped the rail by 312 mV at ff_hot with the sequencer's own 1 pF. The capacitors leak only
* while the rail is up.
xdecap1 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 10 of 40 um2, about 6 pF
xdecap2 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdecap3 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdecap4 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdecap5 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdecap6 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdecap7 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdecap8 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdecap9 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdecap10 vssa vddd_seq vssa vssa sg13_lv_nmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrail_down vddd_seq header_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; off only while powered
.ends lismon_header

.subckt lismon_power_gates clk rst_n wake rail seq_enable seq_preset seq_clamp seq_track seq_ready seq_live
+ header_off seq_clk seq_rst_n enable preset clamp track ready vddd vssa

* request and ready hold
xrequest_gate request_n wake rst_n vddd vssa lismon_nand2
xhold_gate hold request_n hold_n vddd vssa lismon_nor2
xhold_keep hold_n hold hold_set vddd vssa lismon_nor2

* header
xon_gate on request_n hold vddd vssa lismon_nor2
xheader_gate header_off on vddd vssa lismon_inv

* rail sense, reset and clock
xrail_sense rail_n rail vddd vssa lismon_inv
xrun_gate seq_rst_n header_off rail_n vddd vssa lismon_nor2
xrun_invert run_n seq_rst_n vddd vssa lismon_inv
xclock_gate clk_n clk run_n vddd vssa lismon_nor2
xclock_drive seq_clk clk_n vddd vssa lismon_inv

* isolation
xiso_gate iso seq_rst_n seq_live vddd vssa lismon_nand2
xiso_invert iso_n iso vddd vssa lismon_inv
xenable_gate enable_n seq_enable iso_n vddd vssa lismon_nand2
xenable_drive enable enable_n vddd vssa lismon_inv
xclamp_gate clamp_n seq_clamp iso_n vddd vssa lismon_nand2
xclamp_drive clamp clamp_n vddd vssa lismon_inv
xtrack_gate track_n seq_track iso_n vddd vssa lismon_nand2
xtrack_drive track track_n vddd vssa lismon_inv
xready_gate hold_set_n seq_ready iso_n vddd vssa lismon_nand2
xready_drive hold_set hold_set_n vddd vssa lismon_inv
xpreset_gate preset_n seq_preset iso vddd vssa lismon_nor2
xpreset_drive preset preset_n vddd vssa lismon_inv
xready_invert ready_n hold vddd vssa lismon_inv
xready_out ready ready_n vddd vssa lismon_inv
.ends lismon_power_gates

.subckt lismon_power clk rst_n wake seq_enable seq_preset seq_clamp seq_track seq_ready seq_live
+ seq_clk seq_rst_n enable preset clamp track ready vddd vddd_seq vssa
xgates clk rst_n wake vddd_seq seq_enable seq_preset seq_clamp seq_track seq_ready seq_live
+ header_off seq_clk seq_rst_n enable preset clamp track ready vddd vssa lismon_power_gates
xheader vddd vddd_seq header_off vssa lismon_header
.ends lismon_power
