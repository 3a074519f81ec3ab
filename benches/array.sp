* the channel with its electrodes and static pins, set by parameters
.param gain_code=6 offset_code=5
.func bit(code, position) {floor(code / pow(2, position)) - 2 * floor(code / pow(2, position + 1))}

xchannel el0 el1 el2 el3 el4 el5 el6 el7 el8 el9 el10 el11 el12 el13 el14 el15 el16 el17 el18 el19 el20 el21 el22 el23 el24 el25 el26 el27 el28 el29
+ exc out ibias vaux vref vpre rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ smp_ref smp_sig inj rd_ref rd_sig pre g0 g1 g2 g3 o0 o1 o2 o3 0 0
+ vdd_column vdd_read vdd_buffer vdd_bias 0 channel
cload out 0 2p

* each electrode's Csol is a parameter of its own; a bench sets those of the rows it reads
.param csol_row0=80f csol_row1=80f csol_row2=80f csol_row3=80f csol_row4=80f csol_row5=80f csol_row6=80f csol_row7=80f csol_row8=80f csol_row9=80f
.param csol_row10=80f csol_row11=80f csol_row12=80f csol_row13=80f csol_row14=80f csol_row15=80f csol_row16=80f csol_row17=80f csol_row18=80f csol_row19=80f
.param csol_row20=80f csol_row21=80f csol_row22=80f csol_row23=80f csol_row24=80f csol_row25=80f csol_row26=80f csol_row27=80f csol_row28=80f csol_row29=80f
xel0 exc el0 electrode csol={csol_row0}
xel1 exc el1 electrode csol={csol_row1}
xel2 exc el2 electrode csol={csol_row2}
xel3 exc el3 electrode csol={csol_row3}
xel4 exc el4 electrode csol={csol_row4}
xel5 exc el5 electrode csol={csol_row5}
xel6 exc el6 electrode csol={csol_row6}
xel7 exc el7 electrode csol={csol_row7}
xel8 exc el8 electrode csol={csol_row8}
xel9 exc el9 electrode csol={csol_row9}
xel10 exc el10 electrode csol={csol_row10}
xel11 exc el11 electrode csol={csol_row11}
xel12 exc el12 electrode csol={csol_row12}
xel13 exc el13 electrode csol={csol_row13}
xel14 exc el14 electrode csol={csol_row14}
xel15 exc el15 electrode csol={csol_row15}
xel16 exc el16 electrode csol={csol_row16}
xel17 exc el17 electrode csol={csol_row17}
xel18 exc el18 electrode csol={csol_row18}
xel19 exc el19 electrode csol={csol_row19}
xel20 exc el20 electrode csol={csol_row20}
xel21 exc el21 electrode csol={csol_row21}
xel22 exc el22 electrode csol={csol_row22}
xel23 exc el23 electrode csol={csol_row23}
xel24 exc el24 electrode csol={csol_row24}
xel25 exc el25 electrode csol={csol_row25}
xel26 exc el26 electrode csol={csol_row26}
xel27 exc el27 electrode csol={csol_row27}
xel28 exc el28 electrode csol={csol_row28}
xel29 exc el29 electrode csol={csol_row29}
* gain code, static, pins through 1 kohm
vg0 g0_pin 0 {vdd * bit(gain_code, 0)}
rg0 g0_pin g0 1k
vg1 g1_pin 0 {vdd * bit(gain_code, 1)}
rg1 g1_pin g1 1k
vg2 g2_pin 0 {vdd * bit(gain_code, 2)}
rg2 g2_pin g2 1k
vg3 g3_pin 0 {vdd * bit(gain_code, 3)}
rg3 g3_pin g3 1k

* offset code pins; in a code sweep each bit also takes a square wave, so that the code counts up by one
* a read, changing 10 ns into each read's reset; otherwise the square waves start after the run
.param offset_sweep=0 sweep_start=210n
vo0 o0_pin o0_sweep {vdd * bit(offset_code, 0)}
vo0_sweep o0_sweep 0 pulse(0 {offset_sweep * vdd} {offset_sweep ? sweep_start + 200n : 1} 0.2n 0.2n 199.8n 400n)
ro0 o0_pin o0 1k
vo1 o1_pin o1_sweep {vdd * bit(offset_code, 1)}
vo1_sweep o1_sweep 0 pulse(0 {offset_sweep * vdd} {offset_sweep ? sweep_start + 400n : 1} 0.2n 0.2n 399.8n 800n)
ro1 o1_pin o1 1k
vo2 o2_pin o2_sweep {vdd * bit(offset_code, 2)}
vo2_sweep o2_sweep 0 pulse(0 {offset_sweep * vdd} {offset_sweep ? sweep_start + 800n : 1} 0.2n 0.2n 799.8n 1600n)
ro2 o2_pin o2 1k
vo3 o3_pin o3_sweep {vdd * bit(offset_code, 3)}
vo3_sweep o3_sweep 0 pulse(0 {offset_sweep * vdd} {offset_sweep ? sweep_start + 1600n : 1} 0.2n 0.2n 1599.8n 3200n)
ro3 o3_pin o3 1k
