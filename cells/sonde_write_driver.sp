* sonde-ram write driver

.subckt sonde_write_driver_nor2 y a b vdd vss
* Series pull-up of 0.6 um. The low bitline flips the cell, and the high one only has to rise
* before the write wordline falls, 8 ns later, so this pull-up is sized for the load it puts on
* OFF and D rather than for speed.
XMPA n1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XMPB y b n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
* 0.6 um pull-down is four access devices wide, so a low bitline overpowers the cell's pull-up through the access device
XMNA y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
XMNB y b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
.ends sonde_write_driver_nor2

.subckt sonde_write_driver d d_b off wbl wblb vdd vss
* bitline true follows D while OFF is low, and is low otherwise
XNORT wbl d_b off vdd vss sonde_write_driver_nor2

* bitline complement
XNORC wblb d off vdd vss sonde_write_driver_nor2
.ends sonde_write_driver
