* sonde-ram bitcell inverter

* Diffusion figures follow the drawn plan of the cell: an end diffusion is 0.34 um long,
* a diffusion shared between two gates is 0.38 um long and half of it is given to each device.

.subckt sonde_bitcell_inverter in out vdda vss
* pull-up: minimum width, long channel because its leakage falls 3.5x from L 0.13 to 0.5 um
XPU out in vdda vdda sg13_lv_pmos w=0.15u l=0.50u ng=1 ad=0.0285p as=0.051p pd=0.53u ps=0.98u
* pull-down: minimum width and length, where lv NMOS leaks least (reverse short-channel effect)
XPD out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.53u ps=0.98u
.ends sonde_bitcell_inverter
