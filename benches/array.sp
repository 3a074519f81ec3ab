* the channel with its electrodes and static pins, set by parameters
.param csol=150f selected_row=0 gain_code=8 offset_code=7
.func bit(code, position) {floor(code / pow(2, position)) - 2 * floor(code / pow(2, position + 1))}

xchannel el0 el1 el2 el3 el4 el5 el6 el7 el8 el9 el10 el11 el12 el13 el14 el15 el16 el17 el18 el19 el20 el21 el22 el23 el24 el25 el26 el27 el28 el29
+ exc out ibias vaux vref vpre rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ smp_ref smp_sig inj rd_ref rd_sig pre g0 g1 g2 g3 o0 o1 o2 o3 0 0
+ vdd_column vdd_read vdd_buffer vdd_bias 0 channel
cload out 0 2p

* the selected sensing row sees csol, every other electrode 80 fF
xel0 exc el0 electrode csol={selected_row == 0 ? csol : 80f}
xel1 exc el1 electrode csol={selected_row == 1 ? csol : 80f}
xel2 exc el2 electrode csol={selected_row == 2 ? csol : 80f}
xel3 exc el3 electrode csol={selected_row == 3 ? csol : 80f}
xel4 exc el4 electrode csol={selected_row == 4 ? csol : 80f}
xel5 exc el5 electrode csol={selected_row == 5 ? csol : 80f}
xel6 exc el6 electrode csol={selected_row == 6 ? csol : 80f}
xel7 exc el7 electrode csol={selected_row == 7 ? csol : 80f}
xel8 exc el8 electrode csol={selected_row == 8 ? csol : 80f}
xel9 exc el9 electrode csol={selected_row == 9 ? csol : 80f}
xel10 exc el10 electrode csol={selected_row == 10 ? csol : 80f}
xel11 exc el11 electrode csol={selected_row == 11 ? csol : 80f}
xel12 exc el12 electrode csol={selected_row == 12 ? csol : 80f}
xel13 exc el13 electrode csol={selected_row == 13 ? csol : 80f}
xel14 exc el14 electrode csol={selected_row == 14 ? csol : 80f}
xel15 exc el15 electrode csol={selected_row == 15 ? csol : 80f}
xel16 exc el16 electrode csol={selected_row == 16 ? csol : 80f}
xel17 exc el17 electrode csol={selected_row == 17 ? csol : 80f}
xel18 exc el18 electrode csol={selected_row == 18 ? csol : 80f}
xel19 exc el19 electrode csol={selected_row == 19 ? csol : 80f}
xel20 exc el20 electrode csol={selected_row == 20 ? csol : 80f}
xel21 exc el21 electrode csol={selected_row == 21 ? csol : 80f}
xel22 exc el22 electrode csol={selected_row == 22 ? csol : 80f}
xel23 exc el23 electrode csol={selected_row == 23 ? csol : 80f}
xel24 exc el24 electrode csol={selected_row == 24 ? csol : 80f}
xel25 exc el25 electrode csol={selected_row == 25 ? csol : 80f}
xel26 exc el26 electrode csol={selected_row == 26 ? csol : 80f}
xel27 exc el27 electrode csol={selected_row == 27 ? csol : 80f}
xel28 exc el28 electrode csol={selected_row == 28 ? csol : 80f}
xel29 exc el29 electrode csol={selected_row == 29 ? csol : 80f}

* codes, static, pins through 1 kohm
vg0 g0_pin 0 {vdd * bit(gain_code, 0)}
rg0 g0_pin g0 1k
vg1 g1_pin 0 {vdd * bit(gain_code, 1)}
rg1 g1_pin g1 1k
vg2 g2_pin 0 {vdd * bit(gain_code, 2)}
rg2 g2_pin g2 1k
vg3 g3_pin 0 {vdd * bit(gain_code, 3)}
rg3 g3_pin g3 1k
vo0 o0_pin 0 {vdd * bit(offset_code, 0)}
ro0 o0_pin o0 1k
vo1 o1_pin 0 {vdd * bit(offset_code, 1)}
ro1 o1_pin o1 1k
vo2 o2_pin 0 {vdd * bit(offset_code, 2)}
ro2 o2_pin o2 1k
vo3 o3_pin 0 {vdd * bit(offset_code, 3)}
ro3 o3_pin o3 1k
