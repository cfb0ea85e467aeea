* Netlist for the offset breakdown's rewrite
.subckt mirror_pair VDD IN OUT
XDIODE VDD IN IN VDD sg13_lv_pmos w=4.2u l=1.8u ng=1 m=1
XCOPY VDD IN OUT VDD sg13_lv_pmos w=4.2u l=1.8u
+ ng=1 m=1
CWIRE IN VDD 1f
.ends

.subckt bias VDD VSS OUT
XLOAD OUT OUT VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XRES VDD OUT VSS rppd w=0.5e-6 l=38e-6 m=1 b=0
XCAP OUT VSS cap_cmim w=12e-6 l=12e-6 m=1
XPAIR VDD OUT OUT2 mirror_pair
.ends
