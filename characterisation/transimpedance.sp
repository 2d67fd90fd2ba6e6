lismon absolute transimpedance while tracking, untrimmed and trimmed, and its drift from 0 to 70 C
.include ../benches/static.spice
.include ../cells/lismon.spice
xdut vdda 0 iin vref vout enable preset clamp track rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon
.include ../benches/trim_static.control

* The trim leaves its code set and the corner's supply restored. A reset brings back the corner's
* temperature, so every option temp below comes after its reset.
.control
set num_threads=1
set trimmed = $&trim_code

* 60 nA to 3 uA only, because the mid code at ss_cold takes vout to the rail at 6 uA
alterparam iph=60n
alterparam iph2=3u
alterparam tstep=4u

* bias at the corner, read by the post script
* Rbias is probed by the extracted core's flat names, as in the offset bench.
alterparam code=$trimmed
reset
save v(xdut.xcore.xbias_source2) v(xdut.xcore.xbias_rbottom)
tran 10n 3u
let vrbias = v(xdut.xcore.xbias_source2) - v(xdut.xcore.xbias_rbottom)
write transimpedance_bias.raw vrbias

* mid code 32, the untrimmed reference, and the trimmed code at both ends of the temperature range
* and at the trim's
foreach temperature 0 27 70
  alterparam code=32
  reset
  option temp=$temperature
  save v(vout)
  tran 10n 9u
  meas tran rf_low find v(vout) at=3.9u
  meas tran rf_high find v(vout) at=8.9u
  let rf_kohm = (rf_high - rf_low) / (3u - 60n) / 1k
  echo "rf_untrimmed_{$temperature}c_kohm = $&rf_kohm"

  alterparam code=$trimmed
  reset
  option temp=$temperature
  save v(vout)
  tran 10n 9u
  meas tran rf_low find v(vout) at=3.9u
  meas tran rf_high find v(vout) at=8.9u
  let rf_kohm = (rf_high - rf_low) / (3u - 60n) / 1k
  echo "rf_trimmed_{$temperature}c_kohm = $&rf_kohm"
end
.endc
.end
