* the channel with its electrodes and static pins, set by parameters
.param csol=150f selected_row=0 previous_row=31 next_row=-1 row_change=200n gain_code=8 offset_code=7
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

* A bench read comes within 0.5 us of power-up, while in a running array an idle input holds the trip
* point of its last reset and Rsol has long since emptied Csol (50 us through the two 10 pF capacitors).
* Row 0's input therefore starts at a typical trip point. Started at 0 V, its rise at the first reset
* would leave about 0.4 V on Csol, and Rsol would feed 40 nA into the virtual ground through the read.
.ic v(el0)=0.6

* row select: the previous row in scan order until the read starts, then the selected row, and the
* next row one read later if next_row is set; codes are static; pins through 1 kohm
vsel0 sel0_pin 0 pwl(0 {previous_row == 0 ? vdd : 0} {row_change} {previous_row == 0 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 0 ? vdd : 0} {row_change + 200n} {selected_row == 0 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 0 ? vdd : 0})
rsel0 sel0_pin sel0 1k
vsel1 sel1_pin 0 pwl(0 {previous_row == 1 ? vdd : 0} {row_change} {previous_row == 1 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 1 ? vdd : 0} {row_change + 200n} {selected_row == 1 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 1 ? vdd : 0})
rsel1 sel1_pin sel1 1k
vsel2 sel2_pin 0 pwl(0 {previous_row == 2 ? vdd : 0} {row_change} {previous_row == 2 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 2 ? vdd : 0} {row_change + 200n} {selected_row == 2 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 2 ? vdd : 0})
rsel2 sel2_pin sel2 1k
vsel3 sel3_pin 0 pwl(0 {previous_row == 3 ? vdd : 0} {row_change} {previous_row == 3 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 3 ? vdd : 0} {row_change + 200n} {selected_row == 3 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 3 ? vdd : 0})
rsel3 sel3_pin sel3 1k
vsel4 sel4_pin 0 pwl(0 {previous_row == 4 ? vdd : 0} {row_change} {previous_row == 4 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 4 ? vdd : 0} {row_change + 200n} {selected_row == 4 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 4 ? vdd : 0})
rsel4 sel4_pin sel4 1k
vsel5 sel5_pin 0 pwl(0 {previous_row == 5 ? vdd : 0} {row_change} {previous_row == 5 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 5 ? vdd : 0} {row_change + 200n} {selected_row == 5 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 5 ? vdd : 0})
rsel5 sel5_pin sel5 1k
vsel6 sel6_pin 0 pwl(0 {previous_row == 6 ? vdd : 0} {row_change} {previous_row == 6 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 6 ? vdd : 0} {row_change + 200n} {selected_row == 6 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 6 ? vdd : 0})
rsel6 sel6_pin sel6 1k
vsel7 sel7_pin 0 pwl(0 {previous_row == 7 ? vdd : 0} {row_change} {previous_row == 7 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 7 ? vdd : 0} {row_change + 200n} {selected_row == 7 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 7 ? vdd : 0})
rsel7 sel7_pin sel7 1k
vsel8 sel8_pin 0 pwl(0 {previous_row == 8 ? vdd : 0} {row_change} {previous_row == 8 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 8 ? vdd : 0} {row_change + 200n} {selected_row == 8 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 8 ? vdd : 0})
rsel8 sel8_pin sel8 1k
vsel9 sel9_pin 0 pwl(0 {previous_row == 9 ? vdd : 0} {row_change} {previous_row == 9 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 9 ? vdd : 0} {row_change + 200n} {selected_row == 9 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 9 ? vdd : 0})
rsel9 sel9_pin sel9 1k
vsel10 sel10_pin 0 pwl(0 {previous_row == 10 ? vdd : 0} {row_change} {previous_row == 10 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 10 ? vdd : 0} {row_change + 200n} {selected_row == 10 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 10 ? vdd : 0})
rsel10 sel10_pin sel10 1k
vsel11 sel11_pin 0 pwl(0 {previous_row == 11 ? vdd : 0} {row_change} {previous_row == 11 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 11 ? vdd : 0} {row_change + 200n} {selected_row == 11 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 11 ? vdd : 0})
rsel11 sel11_pin sel11 1k
vsel12 sel12_pin 0 pwl(0 {previous_row == 12 ? vdd : 0} {row_change} {previous_row == 12 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 12 ? vdd : 0} {row_change + 200n} {selected_row == 12 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 12 ? vdd : 0})
rsel12 sel12_pin sel12 1k
vsel13 sel13_pin 0 pwl(0 {previous_row == 13 ? vdd : 0} {row_change} {previous_row == 13 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 13 ? vdd : 0} {row_change + 200n} {selected_row == 13 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 13 ? vdd : 0})
rsel13 sel13_pin sel13 1k
vsel14 sel14_pin 0 pwl(0 {previous_row == 14 ? vdd : 0} {row_change} {previous_row == 14 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 14 ? vdd : 0} {row_change + 200n} {selected_row == 14 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 14 ? vdd : 0})
rsel14 sel14_pin sel14 1k
vsel15 sel15_pin 0 pwl(0 {previous_row == 15 ? vdd : 0} {row_change} {previous_row == 15 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 15 ? vdd : 0} {row_change + 200n} {selected_row == 15 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 15 ? vdd : 0})
rsel15 sel15_pin sel15 1k
vsel16 sel16_pin 0 pwl(0 {previous_row == 16 ? vdd : 0} {row_change} {previous_row == 16 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 16 ? vdd : 0} {row_change + 200n} {selected_row == 16 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 16 ? vdd : 0})
rsel16 sel16_pin sel16 1k
vsel17 sel17_pin 0 pwl(0 {previous_row == 17 ? vdd : 0} {row_change} {previous_row == 17 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 17 ? vdd : 0} {row_change + 200n} {selected_row == 17 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 17 ? vdd : 0})
rsel17 sel17_pin sel17 1k
vsel18 sel18_pin 0 pwl(0 {previous_row == 18 ? vdd : 0} {row_change} {previous_row == 18 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 18 ? vdd : 0} {row_change + 200n} {selected_row == 18 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 18 ? vdd : 0})
rsel18 sel18_pin sel18 1k
vsel19 sel19_pin 0 pwl(0 {previous_row == 19 ? vdd : 0} {row_change} {previous_row == 19 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 19 ? vdd : 0} {row_change + 200n} {selected_row == 19 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 19 ? vdd : 0})
rsel19 sel19_pin sel19 1k
vsel20 sel20_pin 0 pwl(0 {previous_row == 20 ? vdd : 0} {row_change} {previous_row == 20 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 20 ? vdd : 0} {row_change + 200n} {selected_row == 20 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 20 ? vdd : 0})
rsel20 sel20_pin sel20 1k
vsel21 sel21_pin 0 pwl(0 {previous_row == 21 ? vdd : 0} {row_change} {previous_row == 21 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 21 ? vdd : 0} {row_change + 200n} {selected_row == 21 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 21 ? vdd : 0})
rsel21 sel21_pin sel21 1k
vsel22 sel22_pin 0 pwl(0 {previous_row == 22 ? vdd : 0} {row_change} {previous_row == 22 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 22 ? vdd : 0} {row_change + 200n} {selected_row == 22 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 22 ? vdd : 0})
rsel22 sel22_pin sel22 1k
vsel23 sel23_pin 0 pwl(0 {previous_row == 23 ? vdd : 0} {row_change} {previous_row == 23 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 23 ? vdd : 0} {row_change + 200n} {selected_row == 23 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 23 ? vdd : 0})
rsel23 sel23_pin sel23 1k
vsel24 sel24_pin 0 pwl(0 {previous_row == 24 ? vdd : 0} {row_change} {previous_row == 24 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 24 ? vdd : 0} {row_change + 200n} {selected_row == 24 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 24 ? vdd : 0})
rsel24 sel24_pin sel24 1k
vsel25 sel25_pin 0 pwl(0 {previous_row == 25 ? vdd : 0} {row_change} {previous_row == 25 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 25 ? vdd : 0} {row_change + 200n} {selected_row == 25 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 25 ? vdd : 0})
rsel25 sel25_pin sel25 1k
vsel26 sel26_pin 0 pwl(0 {previous_row == 26 ? vdd : 0} {row_change} {previous_row == 26 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 26 ? vdd : 0} {row_change + 200n} {selected_row == 26 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 26 ? vdd : 0})
rsel26 sel26_pin sel26 1k
vsel27 sel27_pin 0 pwl(0 {previous_row == 27 ? vdd : 0} {row_change} {previous_row == 27 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 27 ? vdd : 0} {row_change + 200n} {selected_row == 27 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 27 ? vdd : 0})
rsel27 sel27_pin sel27 1k
vsel28 sel28_pin 0 pwl(0 {previous_row == 28 ? vdd : 0} {row_change} {previous_row == 28 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 28 ? vdd : 0} {row_change + 200n} {selected_row == 28 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 28 ? vdd : 0})
rsel28 sel28_pin sel28 1k
vsel29 sel29_pin 0 pwl(0 {previous_row == 29 ? vdd : 0} {row_change} {previous_row == 29 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 29 ? vdd : 0} {row_change + 200n} {selected_row == 29 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 29 ? vdd : 0})
rsel29 sel29_pin sel29 1k
vsel30 sel30_pin 0 pwl(0 {previous_row == 30 ? vdd : 0} {row_change} {previous_row == 30 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 30 ? vdd : 0} {row_change + 200n} {selected_row == 30 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 30 ? vdd : 0})
rsel30 sel30_pin sel30 1k
vsel31 sel31_pin 0 pwl(0 {previous_row == 31 ? vdd : 0} {row_change} {previous_row == 31 ? vdd : 0}
+ {row_change + 0.2n} {selected_row == 31 ? vdd : 0} {row_change + 200n} {selected_row == 31 ? vdd : 0}
+ {row_change + 200.2n} {(next_row < 0 ? selected_row : next_row) == 31 ? vdd : 0})
rsel31 sel31_pin sel31 1k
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
