* sonde-ram sense amplifier offset testbench

.param tper=20n
.param tsae=1.5n
.param nramp=40
.param dstep=2.5m
.param dstart=-50m
.param dsense=60m
.param tramp={10n + (nramp - 1)*tper + 5n}
.param tdelay={10n + nramp*tper}
.param tstop={10n + (nramp + 2)*tper}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* reference through 1 kOhm of poly, with the top-level decoupling
VREF vref_source 0 {vdd - 0.12}
XRREF vref_source vref 0 rppd w=0.5e-6 l=2e-6
XCREF vref vss cap_cmim w=25.8u l=25.8u

* RBL precharge supply
* The ramp rises by dstep a cycle as the precharge samples it at each CLK rise. Two cycles
* of -60 mV and +60 mV follow for the sense delay and kickback in both directions.
VPRE vpre 0 PWL(0 {vdd - 0.12 + dstart - dstep/2}
+ {tramp} {vdd - 0.12 + dstart + (nramp - 1)*dstep + dstep/4}
+ {tdelay - 9n} {vdd - 0.12 + dstart + (nramp - 1)*dstep + dstep/4}
+ {tdelay - 8n} {vdd - 0.12 - dsense}
+ {tdelay + tper - 9n} {vdd - 0.12 - dsense}
+ {tdelay + tper - 8n} {vdd - 0.12 + dsense})

* clock and sense enable
VCLK clk_source 0 PULSE({vdd} 0 0 100p 100p {tper/2 - 100p} {tper})
RCLK clk_source clk_in 100
XCLKBUF pch_b clk_in vdd vss sg13g2_buf_1
VSAE sae_source 0 PULSE(0 {vdd} {10n + tsae} 100p 100p {tper/2 - tsae - 100p} {tper})
RSAE sae_source sae_in 100
XSAEBUF sae sae_in vdd vss sg13g2_buf_1

* column under test
XPRE rbl ref vref pch_b vss vpre vss sonde_precharge
XSA rbl ref sae q vdd vss sonde_sense_amp
XQBUF q_out q vdd vss sg13g2_buf_1

* RBL load with wordlines low and alternate data
XCELL0 rbl vss vss vss vss q0 qb0 vdd vss sonde_bitcell
XCELL1 rbl vss vss vss vss q1 qb1 vdd vss sonde_bitcell
XCELL2 rbl vss vss vss vss q2 qb2 vdd vss sonde_bitcell
XCELL3 rbl vss vss vss vss q3 qb3 vdd vss sonde_bitcell
XCELL4 rbl vss vss vss vss q4 qb4 vdd vss sonde_bitcell
XCELL5 rbl vss vss vss vss q5 qb5 vdd vss sonde_bitcell
XCELL6 rbl vss vss vss vss q6 qb6 vdd vss sonde_bitcell
XCELL7 rbl vss vss vss vss q7 qb7 vdd vss sonde_bitcell
XCELL8 rbl vss vss vss vss q8 qb8 vdd vss sonde_bitcell
XCELL9 rbl vss vss vss vss q9 qb9 vdd vss sonde_bitcell
XCELL10 rbl vss vss vss vss q10 qb10 vdd vss sonde_bitcell
XCELL11 rbl vss vss vss vss q11 qb11 vdd vss sonde_bitcell
XCELL12 rbl vss vss vss vss q12 qb12 vdd vss sonde_bitcell
XCELL13 rbl vss vss vss vss q13 qb13 vdd vss sonde_bitcell
XCELL14 rbl vss vss vss vss q14 qb14 vdd vss sonde_bitcell
XCELL15 rbl vss vss vss vss q15 qb15 vdd vss sonde_bitcell
XCRBL rbl vss cparasitic c=4f

* REF wire
XCREFWIRE ref vss cparasitic c=4f

* initial state
* RBL starts fully discharged, as after a read of 0, and REF 0.3 V low, more than a kickback
* leaves, so the first precharge shows the settling of both.
.ic v(rbl)=0 v(ref)={vdd - 0.42} v(xsa.qb)={vdd} v(q)=0
.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd} v(q3)={vdd} v(qb3)=0
.ic v(q4)=0 v(qb4)={vdd} v(q5)={vdd} v(qb5)=0 v(q6)=0 v(qb6)={vdd} v(q7)={vdd} v(qb7)=0
.ic v(q8)=0 v(qb8)={vdd} v(q9)={vdd} v(qb9)=0 v(q10)=0 v(qb10)={vdd} v(q11)={vdd} v(qb11)=0
.ic v(q12)=0 v(qb12)={vdd} v(q13)={vdd} v(qb13)=0 v(q14)=0 v(qb14)={vdd} v(q15)={vdd} v(qb15)=0

.option trtol=1 method=gear
.tran 10p {tstop} 0 0.5n

* first precharge settling to 2 mV
.meas tran t_rbl when v(rbl)={vdd - 0.12 + dstart - dstep/2 + dstep/20 - 2m} rise=last from=0 to=9.9n
.meas tran t_ref when v(ref)={vdd - 0.12 - 2m} rise=last from=0 to=9.9n
.meas tran rbl_settle_ns param='t_rbl*1e9'
.meas tran ref_settle_ns param='t_ref*1e9'

* switching point
* A flip in the first cycle, or none in the ramp, leaves t_flip unmeasured and fails the run.
.meas tran t_flip when v(q)={vdd/2} rise=1 from=14n to={tdelay}
.meas tran offset_mv param='1000*(dstart + (floor((t_flip - 10n)/tper) - 0.5)*dstep)'

* kickback at 60 mV each way
* Each difference is taken from before SAE to the start of regeneration. Their mean cancels
* the part that follows the sign of the input.
.meas tran rbl_before_low find v(rbl) at={tdelay + tsae}
.meas tran ref_before_low find v(ref) at={tdelay + tsae}
.meas tran rbl_regen_low find v(rbl) when v(xsa.outb)={0.8*vdd} fall=1 from={tdelay}
.meas tran ref_regen_low find v(ref) when v(xsa.outb)={0.8*vdd} fall=1 from={tdelay}
.meas tran rbl_before_high find v(rbl) at={tdelay + tper + tsae}
.meas tran ref_before_high find v(ref) at={tdelay + tper + tsae}
.meas tran rbl_regen_high find v(rbl) when v(xsa.outa)={0.8*vdd} fall=1 from={tdelay + tper}
.meas tran ref_regen_high find v(ref) when v(xsa.outa)={0.8*vdd} fall=1 from={tdelay + tper}
.meas tran kick_rbl_mv param='500*(rbl_regen_low - rbl_before_low + rbl_regen_high - rbl_before_high)'
.meas tran kick_ref_mv param='500*(ref_regen_low - ref_before_low + ref_regen_high - ref_before_high)'
.meas tran kick_diff_mv param='kick_rbl_mv - kick_ref_mv'

* sense delay at 60 mV
.meas tran t_sae_fall when v(sae)={vdd/2} rise={nramp + 1}
.meas tran t_q_fall when v(q)={vdd/2} fall=1 from={tdelay}
.meas tran t_sae_rise when v(sae)={vdd/2} rise={nramp + 2}
.meas tran t_q_rise when v(q)={vdd/2} rise=1 from={tdelay + tper}
.meas tran sense_fall_ns param='(t_q_fall - t_sae_fall)*1e9'
.meas tran sense_rise_ns param='(t_q_rise - t_sae_rise)*1e9'

.end
