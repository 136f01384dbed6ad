* sonde-ram array power switch and retention clamp

* Diffusion figures follow the kit's defaults for an end diffusion (0.34 um) and a shared one
* (0.38 um). The bias chain is one active strip, so each inner diffusion is split between two gates.

.subckt sonde_power_switch vdd vdda sleep vss
* header
* 4 um in four fingers carries the array's write current with little drop and recharges VDDA
* well within the wake time at ss, 1.08 V
XMH vdda sleep vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u

* bias chain
* 16 long PMOS in series, gates on the first stack tap rather than VSS. The tap sits 0.54 V up at
* ff, 85 C, so gate tunnelling along the 36 um2 of thin oxide stays small, and the chain throttles
* itself as the stack rises. It gives 2.7 nA at ff, 85 C, 1.08 V and 5.7 nA at 1.32 V.
XMB1 b1 tap1 vdd vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMB2 b2 tap1 b1 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB3 b3 tap1 b2 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB4 b4 tap1 b3 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB5 b5 tap1 b4 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB6 b6 tap1 b5 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB7 b7 tap1 b6 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB8 b8 tap1 b7 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB9 b9 tap1 b8 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB10 b10 tap1 b9 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB11 b11 tap1 b10 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB12 b12 tap1 b11 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB13 b13 tap1 b12 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB14 b14 tap1 b13 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB15 b15 tap1 b14 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB16 gate tap1 b15 vdd sg13_lv_pmos w=0.15u l=15u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.53u

* diode stack
* Three long PMOS diodes, each in its own well, set the follower's gate. PMOS mismatch is
* 2.2 mV um against 3.9 mV um for NMOS, so 7.8 um2 each gives 0.8 mV. Their length re-centres
* VDDA at ff, 85 C, 1.08 V, the lowest corner.
XMD1 tap1 tap1 gate gate sg13_lv_pmos w=0.3u l=26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD2 tap2 tap2 tap1 tap1 sg13_lv_pmos w=0.3u l=26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD3 vss vss tap2 tap2 sg13_lv_pmos w=0.3u l=26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* follower
* L 1 um has a lower threshold than the minimum length, so at ff, 85 C the gate sits only 0.17 V
* above VDDA and the chain keeps 0.27 V of headroom at 1.08 V. 3 um2 gives 2.3 mV of mismatch.
XMF vdd gate vdda vss sg13_lv_nmos w=3u l=1u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* gate preset and hold
* Awake, XMS holds the follower's gate at VDD and the stack's taps sit above their levels in sleep,
* so after entry the stack settles from above however soon sleep follows power-up. The 1 um length
* keeps its leakage in sleep to 54 pA at ff, 85 C, 2% of the chain's current.
XMS gate sleep vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* The gate alone is too small a node to ride out the taps' settling, because the chain is throttled
* while they are high. The 0.22 pF MIM to VDD holds it and couples it up at power-up in sleep.
* The 0.1 pF thick-oxide gate to VSS, which does not tunnel, sets the share of a VDD step reaching
* the gate to about two thirds, near the 0.58 V/V by which its settled level follows VDD at ff,
* 85 C. On a fall of VDD from 1.32 V to 1.08 V in 1 us in sleep there, VDDA dips to 0.626 V, where
* 0.38 pF of MIM alone passed nearly the whole step and gave 0.570 V.
XCG vdd gate cap_cmim w=12u l=12u
XMC vss gate vss vss sg13_hv_nmos w=5u l=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends sonde_power_switch
