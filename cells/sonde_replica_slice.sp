* sonde-ram replica slice

* Diffusion figures follow the cell convention: an end diffusion is 0.34 um long and a
* diffusion between two fingers is 0.38 um long.

.subckt sonde_replica_slice rrbl rrwl pch_b dis det vdd vss
* precharge and sleep discharge, the devices of an RBL
XPRE rrbl pch_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDIS rrbl dis vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* sense amplifier input device
* Same device and bias as the input pair's RBL side with SAE low: drain held at VDD by the
* reset, source on a tail that is off. It gives RRBL the overlap and channel charge that
* every RBL carries into its sense amplifier.
XINPUT vdd rrbl tail vss sg13_lv_nmos w=12u l=0.2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
* the sense amplifier's tail device, held off
XTAIL tail vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* replica wordline load
* Ten read-port gates, one for each replica port whose gate is on VSS, so RRWL carries 16 read
* gates as every RWL does.
XRWLLOAD vss rrwl vss vss sg13_lv_nmos w=3.0u l=0.13u ng=10 ad=0.57p as=0.66p pd=6.8u ps=8.0u

* detector
* RRBL falls at six read ports' rate, so the detector's threshold mismatch (about 10 mV) moves
* SAE by a few picoseconds, and the inverter is sized for speed with little gate on RRBL. The
* PMOS, five times the NMOS, sets the trip point at 0.53 to 0.58 VDD over the corners and pulls
* DET up through its 9 fF wire back to the control block.
XDETP det rrbl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XDETN det rrbl vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
.ends sonde_replica_slice
