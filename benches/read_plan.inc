* Read plan of the 16-row column

* Row k is read in slot k. The levels appear at -10, 0 and +10 % with four repeats (10k,
* 36k, 72k and 80k). Pairs in read order and what they serve:
* - 9k 44k and 88k 72k: a near-threshold read after each extreme (reads 12-13, 14-15)
* - 10k 72k: the level-3 read at -10 % right after a 10k read (reads 2-3)
* - 80k 10k 80k: back to back (reads 9-11)
* - 22k and 11k: levels 1 and 0 at +10 % (reads 5, 6)
* - 72k: level 3 at -10 % (reads 3, 15)
* - comparator 1 flips next to 15 uA both ways in 22k 11k 18k (reads 5-7)
* - comparator 2 flips next to 7.5 uA both ways in 36k 22k and 18k 36k (reads 4-5, 7-8)
* - comparator 3 flips next to 3.75 uA both ways in 72k 36k and 44k 88k (reads 3-4, 13-14)
.param r1=40k r2=10k r3=72k r4=36k r5=22k r6=11k r7=18k r8=36k
.param r9=80k r10=10k r11=80k r12=9k r13=44k r14=88k r15=72k r16=20k

* Reads follow every 30 ns, the shortest period the sequencer allows (READ_CYCLES 6).
.param reads=16 tread=30n

* Row selects, one read each, from 0.2 ns before SE to 1 ns before the next read
vsel1 sel1 0 pulse(0 {vdd} {tfirst + 0*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel2 sel2 0 pulse(0 {vdd} {tfirst + 1*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel3 sel3 0 pulse(0 {vdd} {tfirst + 2*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel4 sel4 0 pulse(0 {vdd} {tfirst + 3*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel5 sel5 0 pulse(0 {vdd} {tfirst + 4*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel6 sel6 0 pulse(0 {vdd} {tfirst + 5*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel7 sel7 0 pulse(0 {vdd} {tfirst + 6*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel8 sel8 0 pulse(0 {vdd} {tfirst + 7*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel9 sel9 0 pulse(0 {vdd} {tfirst + 8*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel10 sel10 0 pulse(0 {vdd} {tfirst + 9*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel11 sel11 0 pulse(0 {vdd} {tfirst + 10*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel12 sel12 0 pulse(0 {vdd} {tfirst + 11*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel13 sel13 0 pulse(0 {vdd} {tfirst + 12*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel14 sel14 0 pulse(0 {vdd} {tfirst + 13*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel15 sel15 0 pulse(0 {vdd} {tfirst + 14*tread - 0.2n} 100p 100p {tread - 1n} 1)
vsel16 sel16 0 pulse(0 {vdd} {tfirst + 15*tread - 0.2n} 100p 100p {tread - 1n} 1)

