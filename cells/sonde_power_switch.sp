* sonde-ram array power switch and retention clamp

* Diffusion figures follow the kit's defaults for an end diffusion (0.34 um) and a shared one
* (0.38 um). The bias chain is one active strip, so each inner diffusion is split between two gates.

.subckt sonde_power_switch vdd vdda sleep vss
* header
* 4 um in four fingers carries the array's write current with little drop and recharges VDDA
* well within the wake time at ss, 1.08 V
XMH vdda sleep vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u

* bias chain
* Sixteen long PMOS in series with their gates at VSS give 12 nA at ff, 85 C, 1.08 V and 23 nA
* at 1.32 V. The stack sits only 0.2 V below VDD there, so the chain runs in triode. At the cold
* and typical corners the stack would need more than VDD, the chain is starved, and VDDA then
* follows VDD less one follower drop, which keeps it above 0.7 V.
XMB1 b1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMB2 b2 vss b1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB3 b3 vss b2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB4 b4 vss b3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB5 b5 vss b4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB6 b6 vss b5 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB7 b7 vss b6 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB8 b8 vss b7 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB9 b9 vss b8 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB10 b10 vss b9 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB11 b11 vss b10 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB12 b12 vss b11 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB13 b13 vss b12 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB14 b14 vss b13 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB15 b15 vss b14 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMB16 gate vss b15 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.53u

* diode stack
* replica of the follower at a twentieth of its width, so both run near the same current density at ff, 85 C
XMR gate gate ref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* PMOS diodes in their own wells, long channel for the larger drop at low current
XMS1 s1 s1 ref ref sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS2 s2 s2 s1 s1 sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum NMOS, where lv NMOS has its highest threshold
XMS3 s2 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* follower
* 6 um sources the whole array leakage at ff, 85 C (about 230 nA) with 0.23 V of gate drive
XMF vdd gate vdda vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
.ends sonde_power_switch
