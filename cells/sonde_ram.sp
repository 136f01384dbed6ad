* sonde-ram macro

.include sonde_array.sp

.subckt sonde_ram clk en we sleep tsel a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vref vdd vss

* sleep registers, sleep drivers and the periphery header, on VDD
XSLEEP clk sleep clk_int sleep_r hold pch_b vdd vss sonde_sleep_control
XHEADER vdd vddp sleep_r sonde_periphery_header
XHEADERPRE vdd vddpre sleep_r sonde_precharge_header

* control and timing
XCONTROL clk en we tsel a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ early late det clk_chain
+ ra0 ra0_b ra1 ra1_b ra2 ra2_b ra3 ra3_b
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ dq_b0 dq_b1 dq_b2 dq_b3 dq_b4 dq_b5 dq_b6 dq_b7 dq_b8 dq_b9 dq_b10 dq_b11 dq_b12 dq_b13 dq_b14 dq_b15
+ hold rwlen wwlen sae clk_int vddp vss sonde_control
XCHAIN clk_chain early late vddp vss sonde_delay_chain

* row decoder and wordline drivers
XDECODER ra0 ra0_b ra1 ra1_b ra2 ra2_b ra3 ra3_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ low_b0 low_b1 low_b2 low_b3 high_b0 high_b1 high_b2 high_b3 vddp vss sonde_decoder
XWL0 sel0 rwlen wwlen hold rwl0 wwl0 vddp vss sonde_wl_driver
XWL1 sel1 rwlen wwlen hold rwl1 wwl1 vddp vss sonde_wl_driver
XWL2 sel2 rwlen wwlen hold rwl2 wwl2 vddp vss sonde_wl_driver
XWL3 sel3 rwlen wwlen hold rwl3 wwl3 vddp vss sonde_wl_driver
XWL4 sel4 rwlen wwlen hold rwl4 wwl4 vddp vss sonde_wl_driver
XWL5 sel5 rwlen wwlen hold rwl5 wwl5 vddp vss sonde_wl_driver
XWL6 sel6 rwlen wwlen hold rwl6 wwl6 vddp vss sonde_wl_driver
XWL7 sel7 rwlen wwlen hold rwl7 wwl7 vddp vss sonde_wl_driver
XWL8 sel8 rwlen wwlen hold rwl8 wwl8 vddp vss sonde_wl_driver
XWL9 sel9 rwlen wwlen hold rwl9 wwl9 vddp vss sonde_wl_driver
XWL10 sel10 rwlen wwlen hold rwl10 wwl10 vddp vss sonde_wl_driver
XWL11 sel11 rwlen wwlen hold rwl11 wwl11 vddp vss sonde_wl_driver
XWL12 sel12 rwlen wwlen hold rwl12 wwl12 vddp vss sonde_wl_driver
XWL13 sel13 rwlen wwlen hold rwl13 wwl13 vddp vss sonde_wl_driver
XWL14 sel14 rwlen wwlen hold rwl14 wwl14 vddp vss sonde_wl_driver
XWL15 sel15 rwlen wwlen hold rwl15 wwl15 vddp vss sonde_wl_driver

* replica wordline, raised in every read by a selected copy of the wordline driver
XWLREPLICA vddp rwlen vss hold rrwl wwl_replica vddp vss sonde_wl_driver

* array
XARRAY rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rrbl rrwl vddp vdda vss sonde_array

* read columns
* The output latch of each sense amplifier and the precharge well stay on VDD, and the precharge
* has its own gated rail
XPCH0 rbl0 ref0 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA0 rbl0 ref0 sae q0 vddp vdd vss sonde_sense_amp
XPCH1 rbl1 ref1 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA1 rbl1 ref1 sae q1 vddp vdd vss sonde_sense_amp
XPCH2 rbl2 ref2 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA2 rbl2 ref2 sae q2 vddp vdd vss sonde_sense_amp
XPCH3 rbl3 ref3 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA3 rbl3 ref3 sae q3 vddp vdd vss sonde_sense_amp
XPCH4 rbl4 ref4 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA4 rbl4 ref4 sae q4 vddp vdd vss sonde_sense_amp
XPCH5 rbl5 ref5 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA5 rbl5 ref5 sae q5 vddp vdd vss sonde_sense_amp
XPCH6 rbl6 ref6 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA6 rbl6 ref6 sae q6 vddp vdd vss sonde_sense_amp
XPCH7 rbl7 ref7 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA7 rbl7 ref7 sae q7 vddp vdd vss sonde_sense_amp
XPCH8 rbl8 ref8 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA8 rbl8 ref8 sae q8 vddp vdd vss sonde_sense_amp
XPCH9 rbl9 ref9 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA9 rbl9 ref9 sae q9 vddp vdd vss sonde_sense_amp
XPCH10 rbl10 ref10 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA10 rbl10 ref10 sae q10 vddp vdd vss sonde_sense_amp
XPCH11 rbl11 ref11 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA11 rbl11 ref11 sae q11 vddp vdd vss sonde_sense_amp
XPCH12 rbl12 ref12 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA12 rbl12 ref12 sae q12 vddp vdd vss sonde_sense_amp
XPCH13 rbl13 ref13 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA13 rbl13 ref13 sae q13 vddp vdd vss sonde_sense_amp
XPCH14 rbl14 ref14 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA14 rbl14 ref14 sae q14 vddp vdd vss sonde_sense_amp
XPCH15 rbl15 ref15 vref pch_b sleep_r vddpre vdd vss sonde_precharge
XSA15 rbl15 ref15 sae q15 vddp vdd vss sonde_sense_amp

* replica column's precharge, discharge and detector
XREPLICA rrbl rrwl pch_b sleep_r det vddpre vss sonde_replica_slice

* write columns
* The write bitlines hold the registered data between writes and fall only in sleep, so a write
* charges just the bitlines of the bits that change.
XWD0 dq0 dq_b0 sleep_r wbl0 wblb0 vddp vss sonde_write_driver
XWD1 dq1 dq_b1 sleep_r wbl1 wblb1 vddp vss sonde_write_driver
XWD2 dq2 dq_b2 sleep_r wbl2 wblb2 vddp vss sonde_write_driver
XWD3 dq3 dq_b3 sleep_r wbl3 wblb3 vddp vss sonde_write_driver
XWD4 dq4 dq_b4 sleep_r wbl4 wblb4 vddp vss sonde_write_driver
XWD5 dq5 dq_b5 sleep_r wbl5 wblb5 vddp vss sonde_write_driver
XWD6 dq6 dq_b6 sleep_r wbl6 wblb6 vddp vss sonde_write_driver
XWD7 dq7 dq_b7 sleep_r wbl7 wblb7 vddp vss sonde_write_driver
XWD8 dq8 dq_b8 sleep_r wbl8 wblb8 vddp vss sonde_write_driver
XWD9 dq9 dq_b9 sleep_r wbl9 wblb9 vddp vss sonde_write_driver
XWD10 dq10 dq_b10 sleep_r wbl10 wblb10 vddp vss sonde_write_driver
XWD11 dq11 dq_b11 sleep_r wbl11 wblb11 vddp vss sonde_write_driver
XWD12 dq12 dq_b12 sleep_r wbl12 wblb12 vddp vss sonde_write_driver
XWD13 dq13 dq_b13 sleep_r wbl13 wblb13 vddp vss sonde_write_driver
XWD14 dq14 dq_b14 sleep_r wbl14 wblb14 vddp vss sonde_write_driver
XWD15 dq15 dq_b15 sleep_r wbl15 wblb15 vddp vss sonde_write_driver

* array supply
XPOWER vdd vdda sleep_r vss sonde_power_switch

* VREF decoupling, 26 um square MIM of about 1 pF
XCVREF vref vss cap_cmim w=26u l=26u

* Wire estimates at 0.1 fF per um of Metal2, on the drawn array pitch: rows of 2.885 um
* (46.2 um for 16) and columns of 2.88 um with three tap columns (48.1 um for 16), and 51.6 um
* with the replica column and its tap.

* predecode wires down 16 rows and a 5 um stub
XCLOW0 low_b0 vss cparasitic c=5.12f
XCHIGH0 high_b0 vss cparasitic c=5.12f
XCLOW1 low_b1 vss cparasitic c=5.12f
XCHIGH1 high_b1 vss cparasitic c=5.12f
XCLOW2 low_b2 vss cparasitic c=5.12f
XCHIGH2 high_b2 vss cparasitic c=5.12f
XCLOW3 low_b3 vss cparasitic c=5.12f
XCHIGH3 high_b3 vss cparasitic c=5.12f

* control wires across 16 columns and a 10 um stub
XCSAE sae vss cparasitic c=5.81f

* control wires on to the replica slice
XCPCH_B pch_b vss cparasitic c=6.16f

* sleep wire across 16 columns to the write drivers, on to the replica slice, and 40 um along
* the periphery header
XCSLEEP_R sleep_r vss cparasitic c=15.97f

* wordline enable wires down 16 rows and a 10 um stub
XCRWLEN rwlen vss cparasitic c=5.62f
XCWWLEN wwlen vss cparasitic c=5.62f

* wordline clamp enable down 16 rows and on to the replica driver
XCHOLD hold vss cparasitic c=6.62f

* detector output back under the column slices to the control block, and a 40 um rise past them
XCDET det vss cparasitic c=9.16f

* replica wordline from its driver beside the control block up past the column slices (40 um)
* and across to the replica column
XCRRWL rrwl vss cparasitic c=9.16f
.ends sonde_ram
