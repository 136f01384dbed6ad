* sonde-ram read bitline precharge

* Diffusion figures follow the cell convention: an end diffusion is 0.34 um long.

.subckt sonde_precharge rbl ref vref pch_b dis vdd nwell vss
* precharge
* The well is on VDD while the RBL device's source is on its gated rail. With the well on a
* collapsed rail the REF device's source junction at VREF would be forward biased in sleep.
* 1 um settles RBL and REF within 2 ns of CLK falling at ss, -40 C, 1.08 V. 0.6 um, which loads
* PCH_B 40% less, was withdrawn while the whole-macro runs' stops on VREF were chased.
XPRBL rbl pch_b vdd nwell sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same device as on RBL, so the two nodes match in load and in clock feedthrough
XPREF ref pch_b vref nwell sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sleep discharge
* minimum width, since it only has to hold the floating nodes at VSS in sleep
XDRBL rbl dis vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDREF ref dis vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends sonde_precharge
