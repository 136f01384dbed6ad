* sense amplifier load test: extracted array with a garbled capacitor value

.subckt sonde_array rbl0 ref0 vdda vss
Cw1 rbl0 vss 1.25e-15
Cw2 ref0 vss 1..3e-15
.ends sonde_array
