lismon supply current of vdda and vddd, power-gated routed sequencer as kit cells, from a discharged start through one wake
.param code=32
.include ../cells/lismon.spice
.include ../build/seq/lismon_logic.spice

* reference with its source resistance
vref_src vref_src 0 0.3
rref vref_src vref 1k
cref vref 0 10p

* photodiode, dark
ipd iin 0 0
cpd iin 0 5p

* supplies ramped up from zero, so the run starts with every node discharged, then the clock, reset,
* wake and pacing (lismon/clock.py), each logic level through a kit buffer on the bench's own supply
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
xlogic clk rst_n wake enable preset clamp track ready vddd 0 lismon_logic
xdut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon

* The kit's cells as transistors stall the transient at clock edges (timestep too small). A 1 pC
* charge floor turns the charge truncation test off, so the step is set by the corners of the sources
* instead: every 0.1 ns through the active window and the edge that raises ready, every 0.5 ns
* elsewhere while the sequencer's rail is up and where the always-on gates switch, and only at the
* ends of each edge while the rail is off (design notes, supply bench timeline and pacing).
.option chgtol=1e-12 klu
.csparam tstop={tstop}

* Rbias is probed by the extracted core's flat names (xbias_source2), because signoff renames
* inner nodes only below a drawn cell that the deck instantiates itself.

.control
set num_threads=1
save i(vdda) i(vddd) v(xlogic.vddd_seq) v(clk) v(rst_n) v(wake) v(enable) v(preset) v(track) v(ready) v(pacing) v(xdut.xcore.xbias_source2) v(xdut.xcore.xbias_rbottom)
tran 10n $&tstop
let vrbias = v(xdut.xcore.xbias_source2) - v(xdut.xcore.xbias_rbottom)
let ianalog = -i(vdda)
let ilogic = -i(vddd)
write supply.raw ianalog ilogic vrbias v(xlogic.vddd_seq) v(clk) v(rst_n) v(wake) v(enable) v(preset) v(track) v(ready) v(pacing)
.endc
.end
