* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference with its source resistance
vref_src vref_src 0 0.3
rref vref_src vref 1k
cref vref 0 10p

* photodiode capacitance, its current is the bench's own
cpd iin 0 5p

* clock and reset
vclk clk 0 pulse(0 {vddd} 50n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 333n 0 335n {vddd})

* sequencer
* The always-on part and the header are transistors on vddd. The co-simulated sequencer takes its
* clock and reset from them and drives the isolation through kit buffers on the switched rail, so it
* reads as unpowered while the header is off. d_cosim takes the first node of a list as the top bit of
* its vector. One threshold in the input bridge keeps clk from passing through x, which Icarus would
* clock twice.
xpower clk rst_n wake seq_enable seq_preset seq_clamp seq_track seq_ready seq_live
+ seq_clk seq_rst_n enable preset clamp track ready vddd vddd_seq 0 lismon_power
.include $ROOT/cells/lismon_power.spice
aseq_in [long_settle wake seq_rst_n seq_clk] [long_d wake_d rst_d clk_d] seq_adc
.model seq_adc adc_bridge in_low={vddd / 2} in_high={vddd / 2}
aseq [long_d wake_d rst_d clk_d] [live_d seq_ready_d seq_track_d seq_clamp_d seq_preset_d seq_enable_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/lismon_seq_cosim.vvp"]
aseq_out [live_d seq_ready_d seq_track_d seq_clamp_d seq_preset_d seq_enable_d]
+ [live_i ready_i track_i clamp_i preset_i enable_i] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
xbuf_live seq_live live_i vddd_seq 0 sg13g2_buf_1
xbuf_enable seq_enable enable_i vddd_seq 0 sg13g2_buf_1
xbuf_preset seq_preset preset_i vddd_seq 0 sg13g2_buf_1
xbuf_clamp seq_clamp clamp_i vddd_seq 0 sg13g2_buf_1
xbuf_track seq_track track_i vddd_seq 0 sg13g2_buf_1
xbuf_ready seq_ready ready_i vddd_seq 0 sg13g2_buf_1

* Rail load of the routed sequencer's cells and wires: the charge that the routed netlist at
* transistor level took through the header as the rail rose (power gating characterisation, ff_hot),
* over the supply. The rail's own wiring and decoupling are in lismon_power.
xrail_load vddd_seq 0 cparasitic c=0.95p

* the receiver's controls as the adc switch below reads them
apins_in [enable preset track ready] [enable_d preset_d track_d ready_d] seq_adc

* trim code
vrtrim5 rtrim5 0 {vdd * floor(code / 32)}
vrtrim4 rtrim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vrtrim3 rtrim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vrtrim2 rtrim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vrtrim1 rtrim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vrtrim0 rtrim0 0 {vdd * (code - 2 * floor(code / 2))}

* adc sampling switch
* It closes with track and opens 2 us after ready, the latest sampling instant. With adc_mode
* high it opens at the hold edge instead, so vout is held on its own capacitor.
amode_in [adc_mode] [mode_d] seq_adc
aready_late ready_d ready_late_d late_2us
.model late_2us d_buffer rise_delay=2u fall_delay=1n
apreset_n preset_d preset_n_d gate_not
alate_n ready_late_d late_n_d gate_not
amode_n mode_d mode_n_d gate_not
ahold [enable_d preset_n_d] hold_d gate_and
aafter [ready_d late_n_d] after_d gate_and
akeep [hold_d after_d] keep_d gate_or
akept [keep_d mode_n_d] kept_d gate_and
aconnect [track_d kept_d] connect_d gate_or
aadc_out [connect_d] [adc_connect] seq_dac
.model gate_not d_inverter rise_delay=1n fall_delay=1n
.model gate_and d_and rise_delay=1n fall_delay=1n
.model gate_or d_or rise_delay=1n fall_delay=1n
sadc vout adc_top adc_connect 0 adc_switch
.model adc_switch sw vt={vddd / 2} vh=0.05 ron=10 roff=1e12
radc adc_top adc 1k
cadc adc 0 2p

* device under test
xdut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon
