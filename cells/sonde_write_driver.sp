* sonde-ram write driver

.subckt sonde_write_driver_nor2 y a b vdd vss
* series pull-up 1.2 um raises about 9 fF of bitline within 0.3 ns at ss
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.228p pd=3.08u ps=1.58u
XMPB y b n1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.228p as=0.408p pd=1.58u ps=3.08u
* 0.6 um pull-down is four access devices wide, so a low bitline overpowers the cell's pull-up through the access device
XMNA y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
XMNB y b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
.ends sonde_write_driver_nor2

.subckt sonde_write_driver d d_b wren_b wbl wblb vdd vss
* bitline true follows D during a write, low otherwise
XNORT wbl d_b wren_b vdd vss sonde_write_driver_nor2

* bitline complement
XNORC wblb d wren_b vdd vss sonde_write_driver_nor2
.ends sonde_write_driver
