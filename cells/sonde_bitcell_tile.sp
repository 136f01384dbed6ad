* sonde-ram bitcell tile

* One bitcell with the tie column drawn beside it, so the cell can be checked and extracted
* alone. The ties are wires, so the schematic holds the cell only.

.include sonde_bitcell.sp

.subckt sonde_bitcell_tile rbl rwl wbl wblb wwl q qb vdda vss
XCELL rbl rwl wbl wblb wwl q qb vdda vss sonde_bitcell
.ends sonde_bitcell_tile
