* row select from bench sources, for the benches that run their own phases
.param previous_row=31 next_row=-1 row_change=200n

* A bench read comes within 0.5 us of power-up, while in a running array an idle input holds the trip
* point of its last reset and Rsol has long since emptied Csol (50 us through the two 10 pF capacitors).
* Row 0's input therefore starts at a typical trip point. Started at 0 V, its rise at the first reset
* would leave about 0.4 V on Csol, and Rsol would feed 40 nA into the virtual ground through the read.
.ic v(el0)=0.6

* row select: the previous row in scan order until the read starts, then the selected row, and the
* next row one read later if next_row is set; pins through 1 kohm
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
