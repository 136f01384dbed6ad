* sonde-ram periphery header

.subckt sonde_periphery_header vdd vddp sleep
* Thick oxide, because it leaks 0.014 nA/um off at ff, 85 C, 1.32 V against 4.3 for sg13_lv_pmos,
* while it drives 1.9 uA/um at 50 mV across it at ss, -40 C, 1.08 V, a tenth of the lv device.
* 240 um, twice the first 120 um, through which the clock edge's current pulled VDDP down by up
* to 180 mV at ss, 85 C. With the precharge header it leaks 2.5 nA in sleep at ff, 85 C, 1.32 V.
* The wordline clamps hold every wordline low while it recharges VDDP at wake.
XMH vddp sleep vdd vdd sg13_hv_pmos w=240u l=0.45u ng=24 ad=45.6p as=48.6p pd=249.12u ps=269.72u
.ends sonde_periphery_header
