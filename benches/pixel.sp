errcap pixel core alone: feedback capacitance from in to col and offset capacitance from vaux to in at every code
.param code=0 gain=1
.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

* supplies and bias levels as the bias cell sets them at tt
vvdd vdd 0 {vdd}
vvcn vcn 0 1.0
vvcp vcp 0 {vdd - 1.3}
vvbpix vbpix 0 {vdd - 1.05}
vvfb vfb 0 0.87
vvaux vaux 0 dc 0.6 ac {1 - gain}

* pins through 1 kOhm: integrating, connect gate on, cascodes idle so that only the feedback path joins
* in to col. The gain sweep sets the gain code with every offset plate on vss; the offset sweep holds
* gain code 0 and turns the offset code's plates onto vaux, as after the injection.
rrst rst_row 0 1k
rrst_b rst_row_b vdd 1k
rsel sel 0 1k
rsel_b sel_b vdd 1k
rcon con vdd 1k
rcon_b con_b 0 1k
vg0 g0 0 {vdd * gain * bit(code, 0)}
vg1 g1 0 {vdd * gain * bit(code, 1)}
vg2 g2 0 {vdd * gain * bit(code, 2)}
vg3 g3 0 {vdd * gain * bit(code, 3)}
vgb0 g_b0 0 {vdd * (1 - gain * bit(code, 0))}
vgb1 g_b1 0 {vdd * (1 - gain * bit(code, 1))}
vgb2 g_b2 0 {vdd * (1 - gain * bit(code, 2))}
vgb3 g_b3 0 {vdd * (1 - gain * bit(code, 3))}
vup0 up0 0 {vdd * (1 - gain) * bit(code, 0)}
vup1 up1 0 {vdd * (1 - gain) * bit(code, 1)}
vup2 up2 0 {vdd * (1 - gain) * bit(code, 2)}
vup3 up3 0 {vdd * (1 - gain) * bit(code, 3)}
vdn0 dn0 0 {vdd * (1 - (1 - gain) * bit(code, 0))}
vdn1 dn1 0 {vdd * (1 - (1 - gain) * bit(code, 1))}
vdn2 dn2 0 {vdd * (1 - (1 - gain) * bit(code, 2))}
vdn3 dn3 0 {vdd * (1 - (1 - gain) * bit(code, 3))}

* the input held at the trip point, the column driven at its start level
vin in 0 dc 0.6
vcol col 0 dc 0.9 ac {gain}
xpix in col rst_row rst_row_b sel sel_b con con_b g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd 0 pixel_core

.control
set num_threads=1

* capacitance into in at each code, gain array then offset array
let cf = vector(16)
let co = vector(16)
let sweep = 0
while sweep < 2
  alterparam gain = $&sweep
  let code = 0
  while code < 16
    alterparam code = $&code
    reset
    ac lin 1 1meg 1meg
    let measured = abs(imag(i(vin))) / (2 * pi * 1e6)
    if sweep = 0
      let co[code] = measured
    else
      let cf[code] = measured
    end
    destroy all
    let code = code + 1
  end
  let sweep = sweep + 1
end

* range, steps against the lower code's Cf, and each bit against its share of the full span
let cf_code0_ff = cf[0] * 1e15
let cf_code15_ff = cf[15] * 1e15
let cf_range = cf[15] / cf[0]
let step_pct = 100 * abs(cf[1] - cf[0]) / cf[0]
let gain_lsb = (cf[15] - cf[0]) / 15
let off_lsb = (co[15] - co[0]) / 15
let gain_binary_pct = 0
let offset_binary_pct = 0
let offset_dnl_lsb = 0
let code = 0
while code < 15
  let share = 100 * abs(cf[code + 1] - cf[code]) / cf[code]
  if share > step_pct
    let step_pct = share
  end
  let dnl = abs((co[code + 1] - co[code]) / off_lsb - 1)
  if dnl > offset_dnl_lsb
    let offset_dnl_lsb = dnl
  end
  let code = code + 1
end
let position = 0
while position < 4
  let weight = 2^position
  let gain_error = 100 * abs((cf[weight] - cf[0]) / (weight * gain_lsb) - 1)
  let offset_error = 100 * abs((co[weight] - co[0]) / (weight * off_lsb) - 1)
  if gain_error > gain_binary_pct
    let gain_binary_pct = gain_error
  end
  if offset_error > offset_binary_pct
    let offset_binary_pct = offset_error
  end
  let bit_ff = (cf[weight] - cf[0]) * 1e15
  let offset_bit_ff = (co[weight] - co[0]) * 1e15
  echo gain_bit{$&position}_ff = $&bit_ff
  echo offset_bit{$&position}_ff = $&offset_bit_ff
  let position = position + 1
end

let code = 0
while code < 16
  let value = cf[code] * 1e15
  let offset_value = co[code] * 1e15
  echo cf_code{$&code}_ff = $&value
  echo offset_code{$&code}_ff = $&offset_value
  let code = code + 1
end
let gain_lsb_ff = gain_lsb * 1e15
let offset_lsb_ff = off_lsb * 1e15
echo "cf_range = $&cf_range"
echo "gain_lsb_ff = $&gain_lsb_ff"
echo "gain_binary_pct = $&gain_binary_pct"
echo "gain_step_pct = $&step_pct"
echo "offset_lsb_ff = $&offset_lsb_ff"
echo "offset_binary_pct = $&offset_binary_pct"
echo "offset_dnl_lsb = $&offset_dnl_lsb"
.endc
.end
