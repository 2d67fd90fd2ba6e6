lismon input offset, tracking at zero photocurrent
.include static.spice
.include ../cells/lismon.spice
xdut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon

* Rbias is probed by the extracted core's flat names (xbias_source2), because signoff renames
* inner nodes only below a drawn cell that the deck instantiates itself.

.control
set num_threads=1
alterparam en0=0
alterparam ten=0.5u
reset
save v(vout) v(vref) v(xdut.xcore.xbias_source2) v(xdut.xcore.xbias_rbottom)
tran 10n 8u
let vrbias = v(xdut.xcore.xbias_source2) - v(xdut.xcore.xbias_rbottom)
let vos = v(vout) - v(vref)
write offset.raw vos vrbias
.endc
.end
