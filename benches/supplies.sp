* supplies, bias and references from the tester
vvdd vdd 0 dc {vdd} pwl(0 0 2n {vdd})

* meters for each block's share of the supply current
vcolumn_supply vdd vdd_column 0
vread_supply vdd vdd_read 0
vbuffer_supply vdd vdd_buffer 0
vbias_supply vdd vdd_bias 0
ibias vdd_bias ibias 20u
vreference vref_source 0 0.35
rref vref_source vref 100
vauxiliary vaux_source 0 0.6
raux vaux_source vaux 50
vprecharge vpre_source 0 0.6
rpre vpre_source vpre 50

* excitation: 10 MHz, 200 mV, 1 ns edges through 50 ohm, falling at 80 ns of each read; a bench whose
* reads start later than 0 sets first_read after this file. A start-level read skips the falling edge
* at excitation_held: the second source rises as the first falls, so the plate stays high for that half
* period and the read keeps the level of its hold before the edge.
.param excitation=0.2 first_read=0 excitation_held=-1
vexc exc_source exc_held dc 0 ac 1 pulse(0 {excitation} {first_read + 30n} 1n 1n 49n 100n)
vexc_held exc_held 0 pulse(0 {excitation_held < 0 ? 0 : excitation} {max(excitation_held, 0)} 1n 1n 49n 1)
rexc exc_source exc 50
