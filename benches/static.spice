.param en=1 en0=1 ten=10n pre=0 clp=0 trk=1 code=32 iph=0 iph2=0 tstep=1u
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

* controls through kit buffers on vddd
* The default edges of release, hold and ready lie far beyond every run. The trim moves them to run
* one product cycle: preset and clamp fall at trelease, track at thold, and at tready enable falls
* and preset rises.
ven en_drive 0 dc {vddd * en0} pwl(0 {vddd * en0} {ten} {vddd * en0} {ten + 2n} {vddd * en} {tready} {vddd * en}
+ {tready + 2n} 0)
vpreset preset_drive 0 dc {vddd * pre} pwl(0 {vddd * pre} {trelease} {vddd * pre} {trelease + 2n} 0 {tready} 0
+ {tready + 2n} {vddd})
vclamp clamp_drive 0 dc {vddd * clp} pwl(0 {vddd * clp} {trelease} {vddd * clp} {trelease + 2n} 0)
vtrack track_drive 0 dc {vddd * trk} pwl(0 {vddd * trk} {thold} {vddd * trk} {thold + 2n} 0)
xbuf_en enable en_drive vddd 0 sg13g2_buf_1
xbuf_preset preset preset_drive vddd 0 sg13g2_buf_1
xbuf_clamp clamp clamp_drive vddd 0 sg13g2_buf_1
xbuf_track track track_drive vddd 0 sg13g2_buf_1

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
