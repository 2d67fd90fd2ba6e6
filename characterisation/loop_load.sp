lismon transimpedance loop gain over the adc load and the photocurrent
.include ../benches/static.spice
.include ../cells/lismon.spice

* lismon opened at the amplifier output as in the loop bench: ota_drive is the driver side, ota_out the load side
xcore vdda 0 vref iin ota_drive enable lismon_core
xfb vdda 0 iin ota_out vref enable preset clamp rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon_feedback
xth vdda 0 ota_out vout track lismon_th
xcw_ota ota_out 0 cparasitic c=20f
xcw_iin iin 0 cparasitic c=15f
xcw_vout vout 0 cparasitic c=10f
vinject ota_out ota_drive dc 0 ac 0
iinject 0 ota_drive dc 0 ac 0

.include ../benches/trim_static.control

.control
set num_threads=1

* adc sampling capacitor of 1 fF (no adc), 2 pF (specified) and 4 pF, each at 0 to 6 uA
setplot const
let case_index = 0
foreach load 1f 2p 4p
  foreach current 0 1.5u 3u 4.5u 6u
    alterparam iph=$current
    alterparam iph2=$current
    reset
    alter cadc $load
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
end
.endc
.end
