* sonde-ram precharge header

.subckt sonde_precharge_header vdd vddpre sleep
* The RBL and RRBL precharge has its own gated rail, because RBL takes the level of its supply
* when the precharge releases, 0.6 ns after CLK rises, while the clock tree's current pulls VDDP
* down by up to 180 mV at ss, 85 C. REF is precharged from VREF, so every 1 lost that much of its
* margin. Nothing else loads this rail while CLK is high.
* 40 um of thick oxide feeds the precharge of the 16 RBL and RRBL (about 0.65 pF) in the 10 ns
* low phase of CLK and leaks about 0.6 nA in sleep.
XMH vddpre sleep vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
.ends sonde_precharge_header
