* sonde-ram replica cell

* The bitcell's read port alone, drawn with the bitcell's read-port shapes, so the diffusion
* figures are those of sonde_bitcell.sp. The storage gate is held at vdd, and the latch and
* write port are left out because they carry no read current.

.subckt sonde_replica_cell rbl rwl vdd vss
* storage-gate device: XRDQB's size, so that an on port sinks a cell's read current
XRDQB rx vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
* wordline device: XRDWL's size, for the same current and the same drain load on the bitline
XRDWL rbl rwl rx vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
.ends sonde_replica_cell
