* Search rows

* Conditioning cells, and off cells on rows 4 to 16
.param r2=9k r3=88k r4=20k r5=20k r6=20k r7=20k r8=20k r9=20k
.param r10=20k r11=20k r12=20k r13=20k r14=20k r15=20k r16=20k
.param conditioning_period={2*searches*tread}
.param high_row_level={searches > 1 ? vdd : 0}

* Row selects, from 0.2 ns before SE to 1 ns before the next read
* The searched cell on row 1 (r1, set by the deck) is read at every even read. Between two
* of its reads comes row 2 or row 3: 9, 88, 9, 88 kOhm with two searches, 9 kOhm every time
* with one.
vsel1 sel1 0 pulse(0 {vdd} {tfirst - 0.2n} 100p 100p {tread - 1n} {2*tread})
vsel2 sel2 0 pulse(0 {vdd} {tfirst + tread - 0.2n} 100p 100p {tread - 1n} {conditioning_period})
vsel3 sel3 0 pulse(0 {high_row_level} {tfirst + 3*tread - 0.2n} 100p 100p {tread - 1n} {4*tread})
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel16 sel16 0 0
