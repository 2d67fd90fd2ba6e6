lismon transimpedance loop gain at 0, 3 and 6 uA
.include static.spice
.include ../cells/lismon.spice

* lismon opened at the amplifier output: ota_drive is the driver side, ota_out the load side
xcore vdda 0 vref iin ota_drive enable lismon_core
xfb vdda 0 iin ota_out vref enable preset clamp rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon_feedback
xth vdda 0 ota_out vout track lismon_th
xcw_ota ota_out 0 cparasitic c=20f
xcw_iin iin 0 cparasitic c=15f
xcw_vout vout 0 cparasitic c=10f
vinject ota_out ota_drive dc 0 ac 0
iinject 0 ota_drive dc 0 ac 0

* the trim drives the whole loop through its dc path
.include trim_static.control

.control
set num_threads=1

* cases 0 to 2: the transimpedance loop at 0, 3 and 6 uA
* case 3: the start follower at 3 uA, preset and clamp closed
setplot const
let case_index = 0
foreach current 0 3u 6u 3u
  if const.case_index = 3
    alterparam pre=1
    alterparam clp=1
  end
  alterparam iph=$current
  alterparam iph2=$current
  reset
  op
  let vrbias = v(xcore.xbias.source2) - v(xcore.xbias.rbottom)
  write loop_op_{$&const.case_index}.raw vrbias v(ota_out)

  alter vinject acmag=1
  alter iinject acmag=0
  ac dec 40 100 1g
  let tv = -v(ota_drive) / v(ota_out)
  set voltage_plot = $curplot

  alter vinject acmag=0
  alter iinject acmag=1
  ac dec 40 100 1g
  let ti = -(1 + i(vinject)) / i(vinject)
  let tv = {$voltage_plot}.tv
  write loop_ac_{$&const.case_index}.raw tv ti
  let const.case_index = const.case_index + 1
end
.endc
.end
