errcap integrator loop gain while integrating and in reset, and start-up, row 0 of a full column
.include $ROOT/benches/electrode.sp
.include $ROOT/build/xschem/integrator.spice
.include $ROOT/build/xschem/gain_trim.spice
.include $ROOT/build/xschem/offset_trim.spice
.param csol=10f

* supply and pins: dc values for the loop gain, ramps for the start-up transient
vvdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ibias vdd ibias 20u
vreference vref_source 0 0.35
rref vref_source vref 100
vauxiliary vaux_source 0 0.6
raux vaux_source vaux 50
vexcitation exc_source 0 0
rexc exc_source exc 50
.param resetting=0
vrst_row rst_row_pin 0 dc {resetting * vdd} pwl(0 0 100n {vdd})
vrst_row_b rst_row_b_pin 0 dc {(1 - resetting) * vdd} pwl(0 0 1 0)
vcon con_pin 0 dc {(1 - resetting) * vdd} pwl(0 0 1 0)
vcon_b con_b_pin 0 dc {resetting * vdd} pwl(0 0 100n {vdd})
rrst_row rst_row_pin rst_row 1k
rrst_row_b rst_row_b_pin rst_row_b 1k
rcon con_pin con 1k
rcon_b con_b_pin con_b 1k
rsel sel vdd 1k
rsel_b sel_b 0 1k
rhigh high vdd 1k
rlow low 0 1k

xbias ibias vref vbp vcn vcp vbpix vfb vdd 0 bias

* row 0 from its leaves, with one probe between the amplifier and its feedback network and one
* between the amplifier and its reset gate
xel0 exc in electrode csol={csol}
xintegrator in col rst_row rst_row_b sel sel_b vcn vcp vbpix vdd 0 reset_side integrator
xgain in fb feedback con con_b high high high high low low low low rst_row rst_row_b vfb vdd 0 gain_trim
xoffset in low low low low high high high high rst_row vaux 0 offset_trim
vprobe feedback col dc 0 ac 0
iprobe 0 feedback dc 0 ac 0
vprobe_reset reset_side col dc 0 ac 0
iprobe_reset 0 reset_side dc 0 ac 0
* the input and the pfet gate hold what reset and the signal left; 1 GH paths set that operating
* point (col a level above the trip point) and are open at every frequency of the loop gain
.param level=0.4
vlevel col col_level {level}
lhold_in col_level in 1g
lhold_gate xintegrator.gp vbpix 1g

* idle rows and the column wire
xpix1 in1 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel1 exc in1 electrode csol=80f
xpix2 in2 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel2 exc in2 electrode csol=80f
xpix3 in3 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel3 exc in3 electrode csol=80f
xpix4 in4 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel4 exc in4 electrode csol=80f
xpix5 in5 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel5 exc in5 electrode csol=80f
xpix6 in6 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel6 exc in6 electrode csol=80f
xpix7 in7 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel7 exc in7 electrode csol=80f
xpix8 in8 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel8 exc in8 electrode csol=80f
xpix9 in9 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel9 exc in9 electrode csol=80f
xpix10 in10 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel10 exc in10 electrode csol=80f
xpix11 in11 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel11 exc in11 electrode csol=80f
xpix12 in12 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel12 exc in12 electrode csol=80f
xpix13 in13 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel13 exc in13 electrode csol=80f
xpix14 in14 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel14 exc in14 electrode csol=80f
xpix15 in15 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel15 exc in15 electrode csol=80f
xpix16 in16 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel16 exc in16 electrode csol=80f
xpix17 in17 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel17 exc in17 electrode csol=80f
xpix18 in18 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel18 exc in18 electrode csol=80f
xpix19 in19 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel19 exc in19 electrode csol=80f
xpix20 in20 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel20 exc in20 electrode csol=80f
xpix21 in21 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel21 exc in21 electrode csol=80f
xpix22 in22 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel22 exc in22 electrode csol=80f
xpix23 in23 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel23 exc in23 electrode csol=80f
xpix24 in24 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel24 exc in24 electrode csol=80f
xpix25 in25 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel25 exc in25 electrode csol=80f
xpix26 in26 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel26 exc in26 electrode csol=80f
xpix27 in27 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel27 exc in27 electrode csol=80f
xpix28 in28 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel28 exc in28 electrode csol=80f
xpix29 in29 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xel29 exc in29 electrode csol=80f
xpix30 in30 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xpix31 in31 col low high low high low high high high high high low low low low
+ low low low low high high high high vcn vcp vbpix vfb vaux vdd 0 pixel_core
xrefcaps exc in30 in31 0 0 refcaps
cwire0 col 0 8f
cwire1 col 0 8f
cwire2 col 0 8f
cwire3 col 0 8f
cwire4 col 0 8f
cwire5 col 0 8f
cwire6 col 0 8f
cwire7 col 0 8f
cwire8 col 0 8f
cwire9 col 0 8f
cwire10 col 0 8f
cwire11 col 0 8f
cwire12 col 0 8f
cwire13 col 0 8f
cwire14 col 0 8f
cwire15 col 0 8f
cwire16 col 0 8f
cwire17 col 0 8f
cwire18 col 0 8f
cwire19 col 0 8f
cwire20 col 0 8f
cwire21 col 0 8f
cwire22 col 0 8f
cwire23 col 0 8f
cwire24 col 0 8f
cwire25 col 0 8f
cwire26 col 0 8f
cwire27 col 0 8f
cwire28 col 0 8f
cwire29 col 0 8f
cwire30 col 0 8f
cwire31 col 0 8f
xfollower col fol ibias vdd 0 follower
xhold fol bufin high low vdd 0 sample_hold
cbuffer bufin 0 20f

.control
set num_threads=1
let pm_worst = 180
let crossover_worst = 0
let lf_gain_worst = 1000

* integrating: the worse of both column levels and both ends of the Csol range
foreach csol_value 10f 150f
foreach col_level 0.2 0.65
alterparam csol = $csol_value
alterparam level = $col_level
reset
alter vprobe ac = 1
ac dec 40 10k 10g
let voltage_loop = -v(col)/v(feedback)
set first = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10k 10g
let through = i(vprobe)
let forward = {$first}.voltage_loop
let loop = (forward*through + through - 1)/(forward*(1 - through) + 2 - through)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_phase when loop_db=0
meas ac gain_100k find loop_db at=100k
let pm = 180 + phase_at_crossover
if pm < pm_worst
  let pm_worst = pm
end
if crossover > crossover_worst
  let crossover_worst = crossover
end
if gain_100k < lf_gain_worst
  let lf_gain_worst = gain_100k
end
alter iprobe ac = 0
end
end
set integrate_pm = "$&pm_worst"

* reset: in tied to col through the reset gate, fb to vfb, the pfet gate to vbpix
alterparam csol = 10f
alterparam level = 0
alterparam resetting = 1
reset
alter vprobe_reset ac = 1
ac dec 40 10k 10g
let voltage_loop = -v(col)/v(reset_side)
set first = $curplot
alter vprobe_reset ac = 0
alter iprobe_reset ac = 1
ac dec 40 10k 10g
let through = i(vprobe_reset)
let forward = {$first}.voltage_loop
let loop = (forward*through + through - 1)/(forward*(1 - through) + 2 - through)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac reset_crossover when loop_db=0
meas ac reset_phase find loop_phase when loop_db=0
let reset_pm = 180 + reset_phase
alter iprobe_reset ac = 0
if reset_pm < pm_worst
  let pm_worst = reset_pm
end

echo "pm_deg = $&pm_worst"
echo "integrate_pm_deg = $integrate_pm"
echo "reset_pm_deg = $&reset_pm"
let crossover_mhz = crossover_worst/1e6
echo "crossover_mhz = $&crossover_mhz"
let reset_crossover_mhz = reset_crossover/1e6
echo "reset_crossover_mhz = $&reset_crossover_mhz"
echo "lf_loop_gain_db = $&lf_gain_worst"

* start-up: the supply ramps in 100 ns with row 0 in reset, which ties in to col, so the
* operating-point path carries no level. Steps of up to 10 ns are allowed on the settled tail, so
* start-up is taken at the first point after which col stays within 5 mV of its final level.
reset
tran 1n 2u 0 10n
meas tran final find v(col) at=1.99u
let error = abs(v(col) - final)
let k = length(error) - 1
dowhile error[k] < 5m
  let k = k - 1
end
let startup_ns = time[k + 1]*1e9
echo "startup_ns = $&startup_ns"
echo "reset_level_v = $&final"
.endc
.end
