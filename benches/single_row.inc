* One selected row
* Row 1 is read every time and its resistance r1 is set by the deck. The other
* rows hold 20 kOhm cells that stay off.
.param r2=20k r3=20k r4=20k r5=20k r6=20k r7=20k r8=20k r9=20k
.param r10=20k r11=20k r12=20k r13=20k r14=20k r15=20k r16=20k
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
vsel3 sel3 0 0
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
