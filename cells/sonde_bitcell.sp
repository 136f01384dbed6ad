* sonde-ram 8T bitcell

.include sonde_bitcell_inverter.sp

* Diffusion figures follow the drawn cell in the array (layout/sonde_array.py) as Magic extracts
* it: area and whole perimeter, a diffusion shared by two devices split equally. A W 0.15 um
* diffusion is widened to 0.3 um at its contact, and the read port's VSS source is shared with
* the mirrored row.

.subckt sonde_bitcell rbl rwl wbl wblb wwl q qb vdda vss
* latch
XINVQ qb q vdda vss sonde_bitcell_inverter
XINVQB q qb vdda vss sonde_bitcell_inverter

* write port: minimum devices, since each cell keeps one of them leaking into a low bitline in sleep
XACQ wbl wwl q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.0555p pd=1.34u ps=0.74u
XACQB wblb wwl qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p as=0.0555p pd=1.34u ps=0.74u

* read port: 0.3 um gives about 30 uA of read current at 1.08 V, ss, -40 C
XRDQB rx qb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL rbl rwl rx vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
.ends sonde_bitcell
