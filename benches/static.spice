.param en=1 en0=1 ten=10n pre=0 clp=0 trk=1 slp=0 code=32 iph=0 iph2=0 tstep=1u
+ trelease=1 thold=1 tready=2

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference with its source resistance
vref_src vref_src 0 0.3
rref vref_src vref 1k
cref vref 0 10p

* photodiode
ipd iin 0 dc {iph} pwl(0 {iph} {tstep} {iph} {tstep + 50n} {iph2})
cpd iin 0 5p

* controls through the product's drivers
* Each control passes a kit buffer, as the sequencer's outputs do, then its isolation gate and
* driver of the always-on part with isolation released, so the edges and the pedestal they leave
* on the held output are the product's. The default edges lie far beyond every run. With slp=1
* the run starts asleep and ten starts a product cycle: enable, clamp and track rise at ten,
* preset and clamp fall at trelease, track at thold, and at tready enable falls and preset rises.
.include ../cells/lismon_power.spice
ven en_drive 0 dc {vddd * en0} pwl(0 {vddd * en0} {ten} {vddd * en0} {ten + 2n} {vddd * en} {tready} {vddd * en}
+ {tready + 2n} 0)
vpreset preset_drive 0 dc {vddd * pre} pwl(0 {vddd * pre} {trelease} {vddd * pre} {trelease + 2n} 0 {tready} 0
+ {tready + 2n} {vddd})
vclamp clamp_drive 0 dc {vddd * clp} pwl(0 {vddd * clp * (1 - slp)} {ten} {vddd * clp * (1 - slp)} {ten + 2n} {vddd * clp}
+ {trelease} {vddd * clp} {trelease + 2n} 0)
vtrack track_drive 0 dc {vddd * trk} pwl(0 {vddd * trk * (1 - slp)} {ten} {vddd * trk * (1 - slp)} {ten + 2n} {vddd * trk}
+ {thold} {vddd * trk} {thold + 2n} 0)
xbuf_enable seq_enable en_drive vddd 0 sg13g2_buf_1
xbuf_preset seq_preset preset_drive vddd 0 sg13g2_buf_1
xbuf_clamp seq_clamp clamp_drive vddd 0 sg13g2_buf_1
xbuf_track seq_track track_drive vddd 0 sg13g2_buf_1
xenable_gate enable_n seq_enable vddd vddd 0 lismon_nand2
xenable_drive enable enable_n vddd 0 lismon_inv
xclamp_gate clamp_n seq_clamp vddd vddd 0 lismon_nand2
xclamp_drive clamp clamp_n vddd 0 lismon_inv
xtrack_gate track_n seq_track vddd vddd 0 lismon_nand2
xtrack_drive track track_n vddd 0 lismon_inv
xpreset_gate preset_n seq_preset 0 vddd 0 lismon_nor2
xpreset_drive preset preset_n vddd 0 lismon_inv

* trim code
vrtrim5 rtrim5 0 {vdd * floor(code / 32)}
vrtrim4 rtrim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vrtrim3 rtrim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vrtrim2 rtrim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vrtrim1 rtrim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vrtrim0 rtrim0 0 {vdd * (code - 2 * floor(code / 2))}

* adc sampling load, connected while tracking
radc vout adc 1k
cadc adc 0 2p
