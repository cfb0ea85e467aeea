* Column model: word-line drivers, the data column and the reference columns
* Set before including: r1 to r16 and the row selects sel1 to sel16.
xwordlines vdd 0 wlen sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 rwl1 rwl2 rwl3 wordline_drivers
xcolumn bl 0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 data_column
+ r1={r1} r2={r2} r3={r3} r4={r4} r5={r5} r6={r6} r7={r7} r8={r8}
+ r9={r9} r10={r10} r11={r11} r12={r12} r13={r13} r14={r14} r15={r15} r16={r16}
xreference1 rbl1 0 rwl1 reference_column r=13.3k
xreference2 rbl2 0 rwl2 reference_column r=26.7k
xreference3 rbl3 0 rwl3 reference_column r=53.3k
