* sonde-ram StrongARM sense amplifier

* Diffusion figures follow the cell convention: an end diffusion is 0.34 um long and a
* diffusion between two fingers is 0.38 um long.

.subckt sonde_sense_amp rbl ref sae q vdd vddq vss
* tail
* 0.5 um limits the pair current, which lowers its overdrive at an input common mode near VDD
XTAIL tail sae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input pair
* 12 um / 0.2 um gives 2.4 um2 of gate, 3.6 mV of Vth mismatch across the pair. W/L 60 keeps
* the overdrive low with the inputs near VDD, so the pair has gain over the latch's mismatch.
* At L 0.13 um the 2 nm length mismatch added about 2 mV (30 samples at ff). A 10 um pair with a
* 2 um latch saved 17 fJ a read. It was withdrawn while the whole-macro runs' stops on VREF were
* chased, and those stops went on without it.
XINP dp rbl tail vss sg13_lv_nmos w=12u l=0.2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
XINN dn ref tail vss sg13_lv_nmos w=12u l=0.2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u

* latch
* The pair enters triode early with its gates this close to VDD, so the latch NMOS mismatch
* reaches the input divided by only 1.4 (ff) to 2.7 (ss). 3 um / 0.3 um holds its share near
* 4 mV at ff. Its gate is the main load on outa and outb, so it sets the sense delay and energy.
XLNP outa outb dp vss sg13_lv_nmos w=3u l=0.3u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
XLNN outb outa dn vss sg13_lv_nmos w=3u l=0.3u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
* 1 um / 0.3 um, long enough that the PMOS mismatch adds under 1 mV
XLPP outa outb vdd vdd sg13_lv_pmos w=1.0u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLPN outb outa vdd vdd sg13_lv_pmos w=1.0u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset
* 0.5 um restores every node to VDD well within the 10 ns low phase of SAE
XRSOA outa sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRSOB outb sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRSDP dp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRSDN dn sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output buffers
* Inverters isolate outa and outb from the latch, whose gate load depends on its stored state
* and gave the decision a hysteresis of about 60 mV when the latch was driven directly.
* 0.3 um / 0.6 um keep outa and outb lightly and equally loaded
XIAN seta outa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIAP seta outa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIBN setb outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIBP setb outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* output latch
* NOR SR latch, so q is 1 when RBL was above REF and holds while seta and setb are low.
* It alone sits on VDD (VDDQ), so Q keeps the last word read through sleep. The inverters ahead of
* it stay on VDDP with the StrongARM, so their outputs fall with VDDP and hold the latch (an inverter
* on VDD with a collapsed input would set both sides and clear Q).
* With the inverters ahead of it, this is the NAND SR latch on outa and outb with buffered inputs.
* Sized for leakage, since the 16 latches leak through sleep. 0.5 um series PMOS and 0.2 um NMOS
* leak about 3.5 nA a latch at ff, 85 C, 1.32 V, against 6.4 nA at 1 um and 0.5 um, and take
* less charge in a read that changes Q.
XQP1 qx setb vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XQP2 q qb qx vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XQN1 q setb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XQN2 q qb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XBP1 bx seta vddq vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBP2 qb q bx vddq sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBN1 qb seta vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XBN2 qb q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* reference node dummy
* Stands for 16 read-port drains of 0.3 um with the gate off, so REF follows the RBL in
* capacitance and leakage. The kit model gives 16 fingers less edge capacitance than 16 separate
* devices, and the drawn REF wire extracts 0.12 fF above RBL's, so the drain area is 2.60 um2
* instead of 16 x 0.102 um2. That puts REF within 0.10 fF of the drawn RBL at every corner.
XDUMMY ref vss vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=2.60p as=1.632p pd=20.48u ps=20.48u
.ends sonde_sense_amp
