lismon supply current of vdda and vddd, routed sequencer as kit cells, active at zero photocurrent and asleep
.param code=32
.include ../cells/lismon.spice
.include ../build/seq/lismon_seq_routed.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference with its source resistance
vref_src vref_src 0 0.3
rref vref_src vref 1k
cref vref 0 10p

* photodiode, dark
ipd iin 0 0
cpd iin 0 5p

* clock, reset and wake (lismon/clock.py), each through a kit buffer on the bench's own supply
* wake is held high for 3 us in Ready, where the amplifier is asleep, then falls.
vbench vbench 0 {vddd}
.include ../build/seq/clock.spice
xclk clk clk_src vbench 0 sg13g2_buf_1
xrst rst_n rst_src vbench 0 sg13g2_buf_1
xwake wake wake_src vbench 0 sg13g2_buf_1

* trim code
vrtrim5 rtrim5 0 {vdd * floor(code / 32)}
vrtrim4 rtrim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vrtrim3 rtrim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vrtrim2 rtrim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vrtrim1 rtrim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vrtrim0 rtrim0 0 {vdd * (code - 2 * floor(code / 2))}

* adc sampling capacitor, connected throughout
radc vout adc 1k
cadc adc 0 2p

* device under test
xseq clk rst_n wake enable preset clamp track ready vddd 0 lismon_seq
xdut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon

.ic v(vout)=0 v(adc)=0

* The kit's cells as transistors stall the transient at clock edges (timestep too small): the
* charge truncation test rejects every step down to the minimum. A 1 pC charge floor turns that
* test off, and corners every 0.1 ns on the clock, reset and wake edges keep the steps at or
* below 0.1 ns where the flops switch (design notes, supply bench).
.option chgtol=1e-12

* Rbias is probed by the extracted core's flat names (xbias_source2), because signoff renames
* inner nodes only below a drawn cell that the deck instantiates itself.

.control
set num_threads=1
save i(vdda) i(vddd) v(clk) v(wake) v(enable) v(preset) v(track) v(ready) v(xdut.xcore.xbias_source2) v(xdut.xcore.xbias_rbottom)
tran 10n 12u
let vrbias = v(xdut.xcore.xbias_source2) - v(xdut.xcore.xbias_rbottom)
let ianalog = -i(vdda)
let ilogic = -i(vddd)
write supply.raw ianalog ilogic vrbias v(clk) v(wake) v(enable) v(preset) v(track) v(ready)
.endc
.end
