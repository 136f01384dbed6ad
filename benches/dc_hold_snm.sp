* sonde-ram hold SNM of one bitcell

* supplies
Vvdd vdd 0 {vdd}
Vvdda vdda 0 {varray}

* sleep drive of the lines, as the wordline and write drivers hold them
XDRVRWL rwl vdd vdd 0 sg13g2_inv_1
XDRVWWL wwl vdd vdd 0 sg13g2_inv_1
XDRVWBL wbl vdd vdd 0 sg13g2_inv_1
XDRVWBLB wblb vdd vdd 0 sg13g2_inv_1

* read bitline, discharged in sleep
Rrbl rbl 0 1k

* drawn cell under test
XDUT rbl rwl wbl wblb wwl q qb vdda 0 sonde_bitcell_tile

* forcing sources on the storage nodes
* The idle source is opened by raising its resistor to 1 Tohm between the sweeps, so one
* mismatch draw serves both inverters. The curves use the node voltages, not the source values.
Vforceq forceq 0 0
Rforceq forceq q 10
Vforceqb forceqb 0 0
Rforceqb forceqb qb 10

.csparam varray_end = {varray}

.control
* sweep Q, read QB
alter rforceqb = 1e12
dc vforceq 0 $&varray_end 1m
wrdata hold_snm_forced_q.txt v(q) v(qb)

* sweep QB, read Q
alter rforceqb = 10
alter rforceq = 1e12
dc vforceqb 0 $&varray_end 1m
wrdata hold_snm_forced_qb.txt v(qb) v(q)
.endc

.end
