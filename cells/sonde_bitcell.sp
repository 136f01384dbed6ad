* sonde-ram 8T bitcell

.include sonde_bitcell_inverter.sp

* Diffusion figures follow the drawn plan of the cell: an end diffusion is 0.34 um long,
* a diffusion shared between two gates is 0.38 um long and half of it is given to each device.

.subckt sonde_bitcell rbl rwl wbl wblb wwl q qb vdda vss
* latch
XINVQ qb q vdda vss sonde_bitcell_inverter
XINVQB q qb vdda vss sonde_bitcell_inverter

* write port: minimum devices, since each cell keeps one of them leaking into a low bitline in sleep
XACQ wbl wwl q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XACQB wblb wwl qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.53u

* read port: 0.3 um gives about 30 uA of read current at 1.08 V, ss, -40 C
XRDQB rx qb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u
XRDWL rbl rwl rx vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
.ends sonde_bitcell
