* sense amplifier load test: schematic array, devices only

.subckt sonde_array rbl0 rbl1 ref0 ref1 rwl0 wbl0 wblb0 wwl0 vdda vss
XCELL_0_0 rbl0 rwl0 wbl0 wblb0 wwl0 q_0_0 qb_0_0 vdda vss sonde_bitcell
XCELL_0_1 rbl1 rwl0 wbl0 wblb0 wwl0 q_0_1 qb_0_1 vdda vss sonde_bitcell
.ends sonde_array
