* Bench array model
* Needs the MOS models and the kit's standard-cell SPICE (sg13g2_stdcell.spice) from the deck.

* Select device and a temperature-independent resistor
.subckt cell BL WL VSS r=20k
XSELECT BL WL SOURCE VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
RCELL SOURCE VSS {r} tc1=0 tc2=0
.ends

* 16-row data column
* The bitline wire is taken as 100 um of minimum Metal2: 40 um across 16 rows at a
* 2.5 um pitch and 60 um to the read path. The kit's LEF gives 0.093 fF/um to
* substrate, doubled for neighbours, so 0.2 fF/um and 20 fF. Drain junctions
* come from the select devices' own models.
.subckt data_column BL VSS WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16
+ r1=20k r2=20k r3=20k r4=20k r5=20k r6=20k r7=20k r8=20k r9=20k r10=20k r11=20k r12=20k r13=20k r14=20k r15=20k r16=20k
XCELL1 BL WL1 VSS cell r={r1}
XCELL2 BL WL2 VSS cell r={r2}
XCELL3 BL WL3 VSS cell r={r3}
XCELL4 BL WL4 VSS cell r={r4}
XCELL5 BL WL5 VSS cell r={r5}
XCELL6 BL WL6 VSS cell r={r6}
XCELL7 BL WL7 VSS cell r={r7}
XCELL8 BL WL8 VSS cell r={r8}
XCELL9 BL WL9 VSS cell r={r9}
XCELL10 BL WL10 VSS cell r={r10}
XCELL11 BL WL11 VSS cell r={r11}
XCELL12 BL WL12 VSS cell r={r12}
XCELL13 BL WL13 VSS cell r={r13}
XCELL14 BL WL14 VSS cell r={r14}
XCELL15 BL WL15 VSS cell r={r15}
XCELL16 BL WL16 VSS cell r={r16}
CWIRE BL VSS 20f
.ends

* Reference column
* One reference cell and 15 off select devices, so its capacitance and leakage
* equal the data column's, with the same 20 fF wire estimate.
.subckt reference_column RBL VSS WL r=13.3k
XCELL1 RBL WL VSS cell r={r}
XOFF2 RBL VSS VSS cell r=20k
XOFF3 RBL VSS VSS cell r=20k
XOFF4 RBL VSS VSS cell r=20k
XOFF5 RBL VSS VSS cell r=20k
XOFF6 RBL VSS VSS cell r=20k
XOFF7 RBL VSS VSS cell r=20k
XOFF8 RBL VSS VSS cell r=20k
XOFF9 RBL VSS VSS cell r=20k
XOFF10 RBL VSS VSS cell r=20k
XOFF11 RBL VSS VSS cell r=20k
XOFF12 RBL VSS VSS cell r=20k
XOFF13 RBL VSS VSS cell r=20k
XOFF14 RBL VSS VSS cell r=20k
XOFF15 RBL VSS VSS cell r=20k
XOFF16 RBL VSS VSS cell r=20k
CWIRE RBL VSS 20f
.ends

* Word-line drivers on the IP's supply
* Reference word lines go through the same and2 with WLEN on the same pin, so
* data and reference word lines switch together.
.subckt wordline_drivers VDD VSS WLEN SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 RWL1 RWL2 RWL3
XWL1 WL1 WLEN SEL1 VDD VSS sg13g2_and2_1
XWL2 WL2 WLEN SEL2 VDD VSS sg13g2_and2_1
XWL3 WL3 WLEN SEL3 VDD VSS sg13g2_and2_1
XWL4 WL4 WLEN SEL4 VDD VSS sg13g2_and2_1
XWL5 WL5 WLEN SEL5 VDD VSS sg13g2_and2_1
XWL6 WL6 WLEN SEL6 VDD VSS sg13g2_and2_1
XWL7 WL7 WLEN SEL7 VDD VSS sg13g2_and2_1
XWL8 WL8 WLEN SEL8 VDD VSS sg13g2_and2_1
XWL9 WL9 WLEN SEL9 VDD VSS sg13g2_and2_1
XWL10 WL10 WLEN SEL10 VDD VSS sg13g2_and2_1
XWL11 WL11 WLEN SEL11 VDD VSS sg13g2_and2_1
XWL12 WL12 WLEN SEL12 VDD VSS sg13g2_and2_1
XWL13 WL13 WLEN SEL13 VDD VSS sg13g2_and2_1
XWL14 WL14 WLEN SEL14 VDD VSS sg13g2_and2_1
XWL15 WL15 WLEN SEL15 VDD VSS sg13g2_and2_1
XWL16 WL16 WLEN SEL16 VDD VSS sg13g2_and2_1
XRWL1 RWL1 WLEN VDD VDD VSS sg13g2_and2_1
XRWL2 RWL2 WLEN VDD VDD VSS sg13g2_and2_1
XRWL3 RWL3 WLEN VDD VDD VSS sg13g2_and2_1
.ends
