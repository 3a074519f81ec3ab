* row select from bench sources, for the benches that run their own phases: the previous row in scan
* order until row_change, then scan_reads rows in scan order from first_row, 200 ns each (the first row
* for first_row_slots reads), and the next row of the scan after the last read; pins through 1 kohm
.param first_row=0 previous_row=31 scan_reads=1 row_change=200n first_row_slots=1

* A bench read comes within 0.5 us of power-up, while in a running array an idle input holds the trip
* point of its last reset and Rsol has long since emptied Csol (50 us through the two 10 pF capacitors).
* Every sensing input therefore starts at a typical trip point. Started at 0 V, a read row's input would
* rise at its first reset and leave about 0.4 V on Csol, and Rsol would feed 40 nA into the virtual
* ground through the read.
.ic v(el0)=0.6 v(el1)=0.6 v(el2)=0.6 v(el3)=0.6 v(el4)=0.6 v(el5)=0.6 v(el6)=0.6 v(el7)=0.6 v(el8)=0.6 v(el9)=0.6
.ic v(el10)=0.6 v(el11)=0.6 v(el12)=0.6 v(el13)=0.6 v(el14)=0.6 v(el15)=0.6 v(el16)=0.6 v(el17)=0.6 v(el18)=0.6 v(el19)=0.6
.ic v(el20)=0.6 v(el21)=0.6 v(el22)=0.6 v(el23)=0.6 v(el24)=0.6 v(el25)=0.6 v(el26)=0.6 v(el27)=0.6 v(el28)=0.6 v(el29)=0.6

vsel0 sel0_pin sel0_scan pulse(0 {((0 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((0 - first_row + 32) % 32) + (((0 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((0 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious0 sel0_scan 0 pwl(0 {previous_row == 0 ? vdd : 0} {row_change} {previous_row == 0 ? vdd : 0} {row_change + 0.2n} 0)
rsel0 sel0_pin sel0 1k
vsel1 sel1_pin sel1_scan pulse(0 {((1 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((1 - first_row + 32) % 32) + (((1 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((1 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious1 sel1_scan 0 pwl(0 {previous_row == 1 ? vdd : 0} {row_change} {previous_row == 1 ? vdd : 0} {row_change + 0.2n} 0)
rsel1 sel1_pin sel1 1k
vsel2 sel2_pin sel2_scan pulse(0 {((2 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((2 - first_row + 32) % 32) + (((2 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((2 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious2 sel2_scan 0 pwl(0 {previous_row == 2 ? vdd : 0} {row_change} {previous_row == 2 ? vdd : 0} {row_change + 0.2n} 0)
rsel2 sel2_pin sel2 1k
vsel3 sel3_pin sel3_scan pulse(0 {((3 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((3 - first_row + 32) % 32) + (((3 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((3 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious3 sel3_scan 0 pwl(0 {previous_row == 3 ? vdd : 0} {row_change} {previous_row == 3 ? vdd : 0} {row_change + 0.2n} 0)
rsel3 sel3_pin sel3 1k
vsel4 sel4_pin sel4_scan pulse(0 {((4 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((4 - first_row + 32) % 32) + (((4 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((4 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious4 sel4_scan 0 pwl(0 {previous_row == 4 ? vdd : 0} {row_change} {previous_row == 4 ? vdd : 0} {row_change + 0.2n} 0)
rsel4 sel4_pin sel4 1k
vsel5 sel5_pin sel5_scan pulse(0 {((5 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((5 - first_row + 32) % 32) + (((5 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((5 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious5 sel5_scan 0 pwl(0 {previous_row == 5 ? vdd : 0} {row_change} {previous_row == 5 ? vdd : 0} {row_change + 0.2n} 0)
rsel5 sel5_pin sel5 1k
vsel6 sel6_pin sel6_scan pulse(0 {((6 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((6 - first_row + 32) % 32) + (((6 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((6 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious6 sel6_scan 0 pwl(0 {previous_row == 6 ? vdd : 0} {row_change} {previous_row == 6 ? vdd : 0} {row_change + 0.2n} 0)
rsel6 sel6_pin sel6 1k
vsel7 sel7_pin sel7_scan pulse(0 {((7 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((7 - first_row + 32) % 32) + (((7 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((7 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious7 sel7_scan 0 pwl(0 {previous_row == 7 ? vdd : 0} {row_change} {previous_row == 7 ? vdd : 0} {row_change + 0.2n} 0)
rsel7 sel7_pin sel7 1k
vsel8 sel8_pin sel8_scan pulse(0 {((8 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((8 - first_row + 32) % 32) + (((8 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((8 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious8 sel8_scan 0 pwl(0 {previous_row == 8 ? vdd : 0} {row_change} {previous_row == 8 ? vdd : 0} {row_change + 0.2n} 0)
rsel8 sel8_pin sel8 1k
vsel9 sel9_pin sel9_scan pulse(0 {((9 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((9 - first_row + 32) % 32) + (((9 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((9 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious9 sel9_scan 0 pwl(0 {previous_row == 9 ? vdd : 0} {row_change} {previous_row == 9 ? vdd : 0} {row_change + 0.2n} 0)
rsel9 sel9_pin sel9 1k
vsel10 sel10_pin sel10_scan pulse(0 {((10 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((10 - first_row + 32) % 32) + (((10 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((10 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious10 sel10_scan 0 pwl(0 {previous_row == 10 ? vdd : 0} {row_change} {previous_row == 10 ? vdd : 0} {row_change + 0.2n} 0)
rsel10 sel10_pin sel10 1k
vsel11 sel11_pin sel11_scan pulse(0 {((11 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((11 - first_row + 32) % 32) + (((11 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((11 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious11 sel11_scan 0 pwl(0 {previous_row == 11 ? vdd : 0} {row_change} {previous_row == 11 ? vdd : 0} {row_change + 0.2n} 0)
rsel11 sel11_pin sel11 1k
vsel12 sel12_pin sel12_scan pulse(0 {((12 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((12 - first_row + 32) % 32) + (((12 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((12 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious12 sel12_scan 0 pwl(0 {previous_row == 12 ? vdd : 0} {row_change} {previous_row == 12 ? vdd : 0} {row_change + 0.2n} 0)
rsel12 sel12_pin sel12 1k
vsel13 sel13_pin sel13_scan pulse(0 {((13 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((13 - first_row + 32) % 32) + (((13 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((13 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious13 sel13_scan 0 pwl(0 {previous_row == 13 ? vdd : 0} {row_change} {previous_row == 13 ? vdd : 0} {row_change + 0.2n} 0)
rsel13 sel13_pin sel13 1k
vsel14 sel14_pin sel14_scan pulse(0 {((14 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((14 - first_row + 32) % 32) + (((14 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((14 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious14 sel14_scan 0 pwl(0 {previous_row == 14 ? vdd : 0} {row_change} {previous_row == 14 ? vdd : 0} {row_change + 0.2n} 0)
rsel14 sel14_pin sel14 1k
vsel15 sel15_pin sel15_scan pulse(0 {((15 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((15 - first_row + 32) % 32) + (((15 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((15 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious15 sel15_scan 0 pwl(0 {previous_row == 15 ? vdd : 0} {row_change} {previous_row == 15 ? vdd : 0} {row_change + 0.2n} 0)
rsel15 sel15_pin sel15 1k
vsel16 sel16_pin sel16_scan pulse(0 {((16 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((16 - first_row + 32) % 32) + (((16 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((16 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious16 sel16_scan 0 pwl(0 {previous_row == 16 ? vdd : 0} {row_change} {previous_row == 16 ? vdd : 0} {row_change + 0.2n} 0)
rsel16 sel16_pin sel16 1k
vsel17 sel17_pin sel17_scan pulse(0 {((17 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((17 - first_row + 32) % 32) + (((17 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((17 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious17 sel17_scan 0 pwl(0 {previous_row == 17 ? vdd : 0} {row_change} {previous_row == 17 ? vdd : 0} {row_change + 0.2n} 0)
rsel17 sel17_pin sel17 1k
vsel18 sel18_pin sel18_scan pulse(0 {((18 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((18 - first_row + 32) % 32) + (((18 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((18 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious18 sel18_scan 0 pwl(0 {previous_row == 18 ? vdd : 0} {row_change} {previous_row == 18 ? vdd : 0} {row_change + 0.2n} 0)
rsel18 sel18_pin sel18 1k
vsel19 sel19_pin sel19_scan pulse(0 {((19 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((19 - first_row + 32) % 32) + (((19 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((19 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious19 sel19_scan 0 pwl(0 {previous_row == 19 ? vdd : 0} {row_change} {previous_row == 19 ? vdd : 0} {row_change + 0.2n} 0)
rsel19 sel19_pin sel19 1k
vsel20 sel20_pin sel20_scan pulse(0 {((20 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((20 - first_row + 32) % 32) + (((20 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((20 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious20 sel20_scan 0 pwl(0 {previous_row == 20 ? vdd : 0} {row_change} {previous_row == 20 ? vdd : 0} {row_change + 0.2n} 0)
rsel20 sel20_pin sel20 1k
vsel21 sel21_pin sel21_scan pulse(0 {((21 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((21 - first_row + 32) % 32) + (((21 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((21 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious21 sel21_scan 0 pwl(0 {previous_row == 21 ? vdd : 0} {row_change} {previous_row == 21 ? vdd : 0} {row_change + 0.2n} 0)
rsel21 sel21_pin sel21 1k
vsel22 sel22_pin sel22_scan pulse(0 {((22 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((22 - first_row + 32) % 32) + (((22 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((22 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious22 sel22_scan 0 pwl(0 {previous_row == 22 ? vdd : 0} {row_change} {previous_row == 22 ? vdd : 0} {row_change + 0.2n} 0)
rsel22 sel22_pin sel22 1k
vsel23 sel23_pin sel23_scan pulse(0 {((23 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((23 - first_row + 32) % 32) + (((23 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((23 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious23 sel23_scan 0 pwl(0 {previous_row == 23 ? vdd : 0} {row_change} {previous_row == 23 ? vdd : 0} {row_change + 0.2n} 0)
rsel23 sel23_pin sel23 1k
vsel24 sel24_pin sel24_scan pulse(0 {((24 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((24 - first_row + 32) % 32) + (((24 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((24 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious24 sel24_scan 0 pwl(0 {previous_row == 24 ? vdd : 0} {row_change} {previous_row == 24 ? vdd : 0} {row_change + 0.2n} 0)
rsel24 sel24_pin sel24 1k
vsel25 sel25_pin sel25_scan pulse(0 {((25 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((25 - first_row + 32) % 32) + (((25 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((25 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious25 sel25_scan 0 pwl(0 {previous_row == 25 ? vdd : 0} {row_change} {previous_row == 25 ? vdd : 0} {row_change + 0.2n} 0)
rsel25 sel25_pin sel25 1k
vsel26 sel26_pin sel26_scan pulse(0 {((26 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((26 - first_row + 32) % 32) + (((26 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((26 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious26 sel26_scan 0 pwl(0 {previous_row == 26 ? vdd : 0} {row_change} {previous_row == 26 ? vdd : 0} {row_change + 0.2n} 0)
rsel26 sel26_pin sel26 1k
vsel27 sel27_pin sel27_scan pulse(0 {((27 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((27 - first_row + 32) % 32) + (((27 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((27 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious27 sel27_scan 0 pwl(0 {previous_row == 27 ? vdd : 0} {row_change} {previous_row == 27 ? vdd : 0} {row_change + 0.2n} 0)
rsel27 sel27_pin sel27 1k
vsel28 sel28_pin sel28_scan pulse(0 {((28 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((28 - first_row + 32) % 32) + (((28 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((28 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious28 sel28_scan 0 pwl(0 {previous_row == 28 ? vdd : 0} {row_change} {previous_row == 28 ? vdd : 0} {row_change + 0.2n} 0)
rsel28 sel28_pin sel28 1k
vsel29 sel29_pin sel29_scan pulse(0 {((29 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((29 - first_row + 32) % 32) + (((29 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((29 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious29 sel29_scan 0 pwl(0 {previous_row == 29 ? vdd : 0} {row_change} {previous_row == 29 ? vdd : 0} {row_change + 0.2n} 0)
rsel29 sel29_pin sel29 1k
vsel30 sel30_pin sel30_scan pulse(0 {((30 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((30 - first_row + 32) % 32) + (((30 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((30 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious30 sel30_scan 0 pwl(0 {previous_row == 30 ? vdd : 0} {row_change} {previous_row == 30 ? vdd : 0} {row_change + 0.2n} 0)
rsel30 sel30_pin sel30 1k
vsel31 sel31_pin sel31_scan pulse(0 {((31 - first_row + 32) % 32) <= scan_reads ? vdd : 0} {row_change + (((31 - first_row + 32) % 32) + (((31 - first_row + 32) % 32) > 0 ? first_row_slots - 1 : 0)) * 200n} 0.2n 0.2n {(((31 - first_row + 32) % 32) == 0 ? first_row_slots : 1) * 200n - 0.2n} 10u)
vprevious31 sel31_scan 0 pwl(0 {previous_row == 31 ? vdd : 0} {row_change} {previous_row == 31 ? vdd : 0} {row_change + 0.2n} 0)
rsel31 sel31_pin sel31 1k
