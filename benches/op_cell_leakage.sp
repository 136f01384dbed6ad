* bitcell hold leakage

* Every cell holds Q = 1 with its wordlines, write bitlines and read bitline at VSS, as in
* sleep. Each array supply has its own meter, so one run gives all four levels.

* supplies and meters
VDDA_0V6 vdda_0v6 0 0.6
VDDA_0V9 vdda_0v9 0 0.9
VDDA_1V05 vdda_1v05 0 1.05
VDDA_CORNER vdda_corner 0 {vdd}

* cells in hold
XCELL_0V6 0 0 0 0 0 q_0v6 qb_0v6 vdda_0v6 0 sonde_bitcell
XCELL_0V9 0 0 0 0 0 q_0v9 qb_0v9 vdda_0v9 0 sonde_bitcell
XCELL_1V05 0 0 0 0 0 q_1v05 qb_1v05 vdda_1v05 0 sonde_bitcell
XCELL_CORNER 0 0 0 0 0 q_corner qb_corner vdda_corner 0 sonde_bitcell

.ic v(q_0v6)=0.6 v(qb_0v6)=0
.ic v(q_0v9)=0.9 v(qb_0v9)=0
.ic v(q_1v05)=1.05 v(qb_1v05)=0
.ic v(q_corner)={vdd} v(qb_corner)=0

* The hold current at -40 C is tens of femtoamps, so abstol is set well below it.
.option trtol=1 abstol=1e-18
.tran 1n 2u 0 20n

* hold current over the second microsecond
.meas tran i_0v6 avg i(vdda_0v6) from=1u to=2u
.meas tran i_0v9 avg i(vdda_0v9) from=1u to=2u
.meas tran i_1v05 avg i(vdda_1v05) from=1u to=2u
.meas tran i_corner avg i(vdda_corner) from=1u to=2u
.meas tran i_cell_0v6_na param='-i_0v6*1e9'
.meas tran i_cell_0v9_na param='-i_0v9*1e9'
.meas tran i_cell_1v05_na param='-i_1v05*1e9'
.meas tran i_cell_na param='-i_corner*1e9'

* check that every cell still holds its 1
.meas tran q_0v6_end find v(q_0v6) at=2u
.meas tran q_0v9_end find v(q_0v9) at=2u
.meas tran q_1v05_end find v(q_1v05) at=2u
.meas tran q_corner_end find v(q_corner) at=2u
.meas tran holds_ok param='(q_0v6_end > 0.54) + (q_0v9_end > 0.81) + (q_1v05_end > 0.945) + (q_corner_end > 0.9*vdd)'

.end
