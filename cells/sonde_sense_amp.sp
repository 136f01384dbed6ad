* sonde-ram StrongARM sense amplifier

* Diffusion figures follow the cell convention: an end diffusion is 0.34 um long and a
* diffusion between two fingers is 0.38 um long.

.subckt sonde_sense_amp rbl ref sae q vdd vss
* tail
* 2 um sets the integration current, so a 60 mV decision stays well inside the access budget
XTAIL tail sae vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* input pair
* 2 um / 0.5 um in two fingers holds the pair's Vth mismatch near 5.5 mV
XINP dp rbl tail vss sg13_lv_nmos w=2.0u l=0.5u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XINN dn ref tail vss sg13_lv_nmos w=2.0u l=0.5u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* latch
* 1 um keeps the latch mismatch small once divided by the gain of the pair
XLNP outa outb dp vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLNN outb outa dn vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLPP outa outb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLPN outb outa vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset
* 0.5 um restores every node to VDD well within the 10 ns low phase of SAE
XRSOA outa sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRSOB outb sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRSDP dp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRSDN dn sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output buffers
* Inverters isolate outa and outb from the latch, whose gate load depends on its stored state
* and would otherwise give the decision a hysteresis of tens of millivolts.
* 0.3 um / 0.6 um keep outa and outb lightly and equally loaded
XIAN seta outa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIAP seta outa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIBN setb outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIBP setb outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* output latch
* NOR SR latch, so q is 1 when RBL was above REF and holds while seta and setb are low
* series PMOS of 1 um drive the Q buffer and wire, NMOS of 0.5 um flip the latch
XQP1 qx setb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQP2 q qb qx vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQN1 q setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XQN2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBP1 bx seta vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBP2 qb q bx vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBN1 qb seta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBN2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reference node dummy
* Stands for 16 read-port drains of 0.3 um with the gate off, so REF follows the RBL in
* capacitance and leakage. The kit model gives 16 fingers 0.78 fF less edge capacitance than 16
* separate devices, so the drain area is 2.70 pF/um2 worth instead of 16 x 0.102 p to make it up.
XDUMMY ref vss vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=2.70p as=1.632p pd=20.48u ps=20.48u
.ends sonde_sense_amp
