* sense amplifier load test: extracted array, wire capacitance on rbl0 2.5 fF, on ref0 2.3 fF

.subckt sonde_array_edge rbl0 ref0 vss
Cw1 rbl0 vss 9e-15
Cw2 ref0 vss 9e-15
.ends sonde_array_edge

.subckt sonde_array rbl0 rbl1 ref0 ref1
+ rwl0 wbl0 vdda vss
XCELL_0_0_XRDWL rbl0 rwl0 XCELL_0_0_rx vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
XCELL_0_1_XRDWL rbl1 rwl0 XCELL_0_1_rx vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
* Cw99 rbl0 vss 1e-12
Cw1 rbl0 vss 1.25e-15
Cw2 rbl0 vdda 0.5f
Cw3 rbl0 ref0 0.35e-15
CW4 RBL0 WBL0 0.4fF
Cw5 vdda ref0 0.15f
Cw6 ref0 vss
+ 1.8e-15
Cw7 rbl1 vss 3e-15
Cw8 ref1 rbl1 1e-15
.ends sonde_array
