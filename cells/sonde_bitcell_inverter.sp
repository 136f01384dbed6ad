* sonde-ram bitcell inverter

* Diffusion figures follow the drawn cell in the array (layout/sonde_array.py) as Magic extracts
* it: area and whole perimeter, a diffusion shared by two devices split equally. A W 0.15 um
* diffusion is widened to 0.3 um at its contact, and the VDDA source is shared with the mirrored row.

.subckt sonde_bitcell_inverter in out vdda vss
* pull-up: minimum width, long channel because its leakage falls 3.5x from L 0.13 to 0.5 um
XPU out in vdda vdda sg13_lv_pmos w=0.15u l=0.50u ng=1 ad=0.1005p as=0.0735p pd=1.34u ps=0.71u
* pull-down: minimum width and length, where lv NMOS leaks least (reverse short-channel effect)
XPD out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0555p as=0.0555p pd=0.74u ps=0.74u
.ends sonde_bitcell_inverter
