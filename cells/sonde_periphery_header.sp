* sonde-ram periphery header

.subckt sonde_periphery_header vdd vddp sleep
* Thick oxide, because it leaks 0.014 nA/um off at ff, 85 C, 1.32 V against 4.3 for sg13_lv_pmos,
* while it drives 1.9 uA/um at 50 mV across it at ss, -40 C, 1.08 V, a tenth of the lv device.
* 240 um keeps VDDP within about 40 mV of VDD through the clock edge's current at ss, 85 C, and
* leaks about 3.4 nA in sleep. The wordline clamps hold every wordline low while it recharges VDDP
* at wake.
XMH vddp sleep vdd vdd sg13_hv_pmos w=240u l=0.45u ng=24 ad=45.6p as=48.6p pd=249.12u ps=269.72u
.ends sonde_periphery_header
