* Read plan of the 16-row column

* Row k is read in slot k. The levels appear at -10, 0 and +10 % with four repeats.
* A 72k read follows a 10k read, 80k, 10k and 80k run back to back, and each comparator
* flips next to its threshold both ways (72k 44k, 36k 22k 36k, 18k 11k 18k).
.param r1=40k r2=10k r3=72k r4=44k r5=80k r6=10k r7=80k r8=36k
.param r9=22k r10=18k r11=11k r12=18k r13=36k r14=9k r15=88k r16=20k
* Reads follow every 30 ns, the shortest period the sequencer allows (READ_CYCLES 6).
.param reads=16 tread=30n

* Row selects, one read each, from 0.2 ns before SE to 2 ns before the next read
vsel1 sel1 0 pulse(0 {vdd} {tfirst + 0*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel2 sel2 0 pulse(0 {vdd} {tfirst + 1*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel3 sel3 0 pulse(0 {vdd} {tfirst + 2*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel4 sel4 0 pulse(0 {vdd} {tfirst + 3*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel5 sel5 0 pulse(0 {vdd} {tfirst + 4*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel6 sel6 0 pulse(0 {vdd} {tfirst + 5*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel7 sel7 0 pulse(0 {vdd} {tfirst + 6*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel8 sel8 0 pulse(0 {vdd} {tfirst + 7*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel9 sel9 0 pulse(0 {vdd} {tfirst + 8*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel10 sel10 0 pulse(0 {vdd} {tfirst + 9*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel11 sel11 0 pulse(0 {vdd} {tfirst + 10*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel12 sel12 0 pulse(0 {vdd} {tfirst + 11*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel13 sel13 0 pulse(0 {vdd} {tfirst + 12*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel14 sel14 0 pulse(0 {vdd} {tfirst + 13*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel15 sel15 0 pulse(0 {vdd} {tfirst + 14*tread - 0.2n} 100p 100p {tread - 2n} 1)
vsel16 sel16 0 pulse(0 {vdd} {tfirst + 15*tread - 0.2n} 100p 100p {tread - 2n} 1)

