lismon trim network: current asleep, current into iin beside rf, rf of every code and capacitance at iin
.param code=32 en=1 pre=0 out_dc=0.3

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 0.3
vout out 0 dc {out_dc} ac 0
viin iin 0 dc 0.3 ac 0

* controls through kit buffers on vddd
ven enable_drive 0 {vddd * en}
vpreset preset_drive 0 {vddd * pre}
vclamp clamp_drive 0 0
xbuf_enable enable enable_drive vddd 0 sg13g2_buf_1
xbuf_preset preset preset_drive vddd 0 sg13g2_buf_1
xbuf_clamp clamp clamp_drive vddd 0 sg13g2_buf_1

* trim code
vrtrim5 rtrim5 0 {vdd * floor(code / 32)}
vrtrim4 rtrim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vrtrim3 rtrim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vrtrim2 rtrim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vrtrim1 rtrim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vrtrim0 rtrim0 0 {vdd * (code - 2 * floor(code / 2))}

xfb vdda 0 iin out vref enable preset clamp rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 lismon_feedback

.control
set num_threads=1
setplot const
let sleep_worst = 0
let extra_zero_worst = 0
let extra_full_worst = 0

* asleep, preset closed: the vdda current of the whole network
alterparam en=0
alterparam pre=1
foreach trial_code 0 31 32 63
  alterparam code=$trial_code
  reset
  op
  set sleep_plot = $curplot
  setplot const
  let sleep_now = -{$sleep_plot}.i(vdda)
  if sleep_now > sleep_worst
    let sleep_worst = sleep_now
  end
end
let trim_sleep_na = sleep_worst * 1e9
echo "trim_sleep_na = $&trim_sleep_na"

* enabled: current into iin that did not come through rf, with out at vref and at 0.9 V
alterparam en=1
alterparam pre=0
foreach trial_code 0 63
  alterparam code=$trial_code
  alterparam out_dc=0.3
  reset
  op
  set zero_plot = $curplot
  alterparam out_dc=0.9
  reset
  op
  set full_plot = $curplot
  setplot const
  let extra_zero = abs({$zero_plot}.i(viin) + {$zero_plot}.i(vout))
  let extra_full = abs({$full_plot}.i(viin) + {$full_plot}.i(vout))
  if extra_zero > extra_zero_worst
    let extra_zero_worst = extra_zero
  end
  if extra_full > extra_full_worst
    let extra_full_worst = extra_full
  end
end
let iin_extra_zero_na = extra_zero_worst * 1e9
let iin_extra_full_na = extra_full_worst * 1e9
echo "iin_extra_zero_na = $&iin_extra_zero_na"
echo "iin_extra_full_na = $&iin_extra_full_na"

* rf of every code at the trim's 27 C, out 0.3 V above iin as at 3 uA, steps in % of the drawn 100 kOhm
alterparam out_dc=0.6
let rf_codes = vector(64)
let step_index = 0
while step_index < 64
  alterparam code=$&step_index
  reset
  option temp=27
  op
  set rf_plot = $curplot
  setplot const
  let rf_codes[step_index] = 0.3 / {$rf_plot}.i(viin)
  let step_index = step_index + 1
end
let rf_steps = rf_codes[1,63] - rf_codes[0,62]
let rf_code0_kohm = rf_codes[0] / 1e3
let rf_code63_kohm = rf_codes[63] / 1e3
let step_max_pct = maximum(rf_steps) / 1e3
let step_min_pct = minimum(rf_steps) / 1e3
echo "rf_code0_kohm = $&rf_code0_kohm"
echo "rf_code63_kohm = $&rf_code63_kohm"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"

* capacitance at iin besides cf at 1 MHz, mid code
alterparam code=32
reset
alter vout acmag=1
ac lin 1 1meg 1meg
set cf_plot = $curplot
alter vout acmag=0
alter viin acmag=1
ac lin 1 1meg 1meg
set iin_plot = $curplot
setplot const
let omega = 2 * pi * 1e6
let cf_pf = imag({$cf_plot}.i(viin)) / omega * 1e12
let iin_ff = (imag(-{$iin_plot}.i(viin)) / omega - cf_pf * 1e-12) * 1e15
let cf_pf = real(cf_pf)
let iin_ff = real(iin_ff)
echo "cf_pf = $&cf_pf"
echo "iin_capacitance_ff = $&iin_ff"
.endc
.end
