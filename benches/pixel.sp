errcap pixel core alone: feedback capacitance from in to col at gain codes 0 and 15
.param code=0
.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

* supplies and bias levels as the bias cell sets them at tt
vvdd vdd 0 {vdd}
vvcn vcn 0 1.0
vvcp vcp 0 {vdd - 1.3}
vvbpix vbpix 0 {vdd - 1.05}
vvfb vfb 0 0.87
vvaux vaux 0 0.6

* pins through 1 kOhm: integrating, connect gate on, cascodes idle so that only the feedback path joins
* in to col, offset plates to vss
rrst rst_row 0 1k
rrst_b rst_row_b vdd 1k
rsel sel 0 1k
rsel_b sel_b vdd 1k
rcon con vdd 1k
rcon_b con_b 0 1k
vg0 g0 0 {vdd * bit(code, 0)}
vg1 g1 0 {vdd * bit(code, 1)}
vg2 g2 0 {vdd * bit(code, 2)}
vg3 g3 0 {vdd * bit(code, 3)}
vgb0 g_b0 0 {vdd * (1 - bit(code, 0))}
vgb1 g_b1 0 {vdd * (1 - bit(code, 1))}
vgb2 g_b2 0 {vdd * (1 - bit(code, 2))}
vgb3 g_b3 0 {vdd * (1 - bit(code, 3))}
rup0 up0 0 1k
rup1 up1 0 1k
rup2 up2 0 1k
rup3 up3 0 1k
rdn0 dn0 vdd 1k
rdn1 dn1 vdd 1k
rdn2 dn2 vdd 1k
rdn3 dn3 vdd 1k

* the input held at the trip point, the column driven at its start level
vin in 0 dc 0.6
vcol col 0 dc 0.9 ac 1
xpix in col rst_row rst_row_b sel sel_b con con_b g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3
+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd 0 pixel_core

.control
set num_threads=1
ac lin 1 1meg 1meg
let cf0 = abs(imag(i(vin)))/(2*pi*1e6)
alterparam code = 15
reset
ac lin 1 1meg 1meg
let cf15 = abs(imag(i(vin)))/(2*pi*1e6)
let cf_code0_ff = ac1.cf0*1e15
let cf_code15_ff = cf15*1e15
let cf_range = cf15/ac1.cf0
echo "cf_code0_ff = $&cf_code0_ff"
echo "cf_code15_ff = $&cf_code15_ff"
echo "cf_range = $&cf_range"
.endc
.end
