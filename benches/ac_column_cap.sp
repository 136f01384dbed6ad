* sonde-ram read column input capacitance testbench

* wire loads, replaced by the extracted values
.param c_rbl_wire=3.9f
.param c_ref_wire=3.9f

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vdd - 0.12}

* inputs held at the reference level, each driven in turn
VRBL rbl 0 DC {vdd - 0.12} AC 1
VREFIN ref 0 DC {vdd - 0.12} AC 0

* column with the precharge off and the sense amplifier in reset, connected as in the macro
XPRE rbl ref vref vdd vss vdd vdd vss sonde_precharge
XSA rbl ref vss q vdd vdd vss sonde_sense_amp
XQBUF q_out q vdd vss sg13g2_buf_1

* RBL load with wordlines low and alternate data held
XCELL0 rbl vss vss vss vss vss vdd vdd vss sonde_bitcell
XCELL1 rbl vss vss vss vss vdd vss vdd vss sonde_bitcell
XCELL2 rbl vss vss vss vss vss vdd vdd vss sonde_bitcell
XCELL3 rbl vss vss vss vss vdd vss vdd vss sonde_bitcell
XCELL4 rbl vss vss vss vss vss vdd vdd vss sonde_bitcell
XCELL5 rbl vss vss vss vss vdd vss vdd vss sonde_bitcell
XCELL6 rbl vss vss vss vss vss vdd vdd vss sonde_bitcell
XCELL7 rbl vss vss vss vss vdd vss vdd vss sonde_bitcell
XCELL8 rbl vss vss vss vss vss vdd vdd vss sonde_bitcell
XCELL9 rbl vss vss vss vss vdd vss vdd vss sonde_bitcell
XCELL10 rbl vss vss vss vss vss vdd vdd vss sonde_bitcell
XCELL11 rbl vss vss vss vss vdd vss vdd vss sonde_bitcell
XCELL12 rbl vss vss vss vss vss vdd vdd vss sonde_bitcell
XCELL13 rbl vss vss vss vss vdd vss vdd vss sonde_bitcell
XCELL14 rbl vss vss vss vss vss vdd vdd vss sonde_bitcell
XCELL15 rbl vss vss vss vss vdd vss vdd vss sonde_bitcell

* wire loads
CRBLWIRE rbl vss {c_rbl_wire}
CREFWIRE ref vss {c_ref_wire}

* output latch state
.nodeset v(q)=0 v(xsa.qb)={vdd}

.control
* Capacitance is taken from the imaginary part of the source current at 10 MHz, where the
* leakage conductance does not enter.
ac lin 1 10meg 10meg
let rbl_cap = -1e15*imag(i(vrbl))/(2*pi*real(frequency))
alter @vrbl[acmag] = 0
alter @vrefin[acmag] = 1
ac lin 1 10meg 10meg
let ref_cap_ff = -1e15*imag(i(vrefin))/(2*pi*real(frequency))
let rbl_cap_ff = ac1.rbl_cap
print rbl_cap_ff
print ref_cap_ff
.endc

.end
