* sense amplifier load test: extracted array drawn without its reference lines

.subckt sonde_array rbl0 rbl1 rwl0 vdda vss
XCELL_0_0_XRDWL rbl0 rwl0 XCELL_0_0_rx vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
Cw1 rbl0 vss 1.25e-15
Cw2 rbl1 vss 1.25e-15
.ends sonde_array
