lismon output noise while tracking at 3 uA
.include static.spice
.include ../cells/lismon.spice
xdut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon

* Rbias is probed by the extracted core's flat names (xbias_source2), because signoff renames
* inner nodes only below a drawn cell that the deck instantiates itself.

* noise input reference, apart from the circuit: only the output noise is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k
.include trim_static.control

.control
set num_threads=1
alterparam iph=3u
alterparam iph2=3u
reset

* the operating point decides whether the bias is alive
op
let vrbias = v(xdut.xcore.xbias_source2) - v(xdut.xcore.xbias_rbottom)
write noise_op.raw vrbias v(vout) v(vref)

* the integrated noise is the current plot after noise; its name counts every plot before it
noise v(vout) vnoise_ref dec 20 1 400k
write noise_total.raw onoise_total
.endc
.end
