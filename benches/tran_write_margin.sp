* sonde-ram bitcell write margin testbench

.include ../cells/sonde_bitcell.sp

* supply, the cell awake at the corner supply
VVDD vdd 0 {vdd}

* write bitlines from kit inverters, true low for the first write and high for the second
VDATA data_source 0 PWL(0 {vdd} 150n {vdd} 150.1n 0)
XDWBL wbl data_source vdd 0 sg13g2_inv_1
XDWBLB wblb wbl vdd 0 sg13g2_inv_1

* write wordline ramped slowly through 1 kOhm of poly, once for each data value
VWWL wwl_source 0 PWL(0 0 10n 0 110n {vdd} 111n 0 160n 0 260n {vdd} 261n 0)
XRWWL wwl_source wwl 0 rppd w=0.5e-6 l=2e-6

* cell holding a 1, read port idle
XCELL rbl 0 wbl wblb wwl q qb vdd 0 sonde_bitcell
RRBL rbl vdd 1k
.ic v(q)={vdd} v(qb)=0

.option trtol=1 method=gear
.tran 0.1n 300n 0 0.2n

* wordline level at which each write flips the cell
.meas tran wwl_write0 find v(wwl) when v(q)=v(qb) cross=1
.meas tran wwl_write1 find v(wwl) when v(q)=v(qb) cross=2
.meas tran write_margin_mv param='1000*(vdd - max(wwl_write0, wwl_write1))'

.end
