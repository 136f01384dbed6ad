* retention clamp with its array load

.param tsleep=10m
.param vpreset=0.6
.include ../cells/sonde_array.sp

* supply and meters
VDD vdd 0 {vdd}
VMAIN vdd vdd_main 0
VENTRY vdd vdd_entry 0

* sleep drivers
VSLEEP sleep_source 0 PWL(0 {vdd} {tsleep} {vdd} {tsleep+100p} 0)
RSLEEP sleep_source sleep_in 1k
XBUFSLEEP sleep sleep_in vdd 0 sg13g2_buf_1
VSLEEPENTRY entry_source 0 PWL(0 0 10n 0 10.1n {vdd})
RSLEEPENTRY entry_source entry_in 1k
XBUFENTRY sleep_entry entry_in vdd 0 sg13g2_buf_1

* settled clamp, array preset to a checkerboard at vpreset
XMAIN vdd_main vdda_main sleep 0 sonde_power_switch
XARRAYMAIN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda_main 0 sonde_array

* sleep entry with VDDA and the stack at VDD
XENTRY vdd_entry vdda_entry sleep_entry 0 sonde_power_switch
XARRAYENTRY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda_entry 0 sonde_array

* initial states
.ic v(vdda_main)={vpreset}
.ic v(xarraymain.q_0_0)={vpreset} v(xarraymain.qb_0_0)=0 v(xarraymain.q_0_1)=0 v(xarraymain.qb_0_1)={vpreset} v(xarraymain.q_0_2)={vpreset} v(xarraymain.qb_0_2)=0 v(xarraymain.q_0_3)=0 v(xarraymain.qb_0_3)={vpreset} v(xarraymain.q_0_4)={vpreset} v(xarraymain.qb_0_4)=0 v(xarraymain.q_0_5)=0 v(xarraymain.qb_0_5)={vpreset} v(xarraymain.q_0_6)={vpreset} v(xarraymain.qb_0_6)=0 v(xarraymain.q_0_7)=0 v(xarraymain.qb_0_7)={vpreset} v(xarraymain.q_0_8)={vpreset} v(xarraymain.qb_0_8)=0 v(xarraymain.q_0_9)=0 v(xarraymain.qb_0_9)={vpreset} v(xarraymain.q_0_10)={vpreset} v(xarraymain.qb_0_10)=0 v(xarraymain.q_0_11)=0 v(xarraymain.qb_0_11)={vpreset} v(xarraymain.q_0_12)={vpreset} v(xarraymain.qb_0_12)=0 v(xarraymain.q_0_13)=0 v(xarraymain.qb_0_13)={vpreset} v(xarraymain.q_0_14)={vpreset} v(xarraymain.qb_0_14)=0 v(xarraymain.q_0_15)=0 v(xarraymain.qb_0_15)={vpreset}
.ic v(xarraymain.q_1_0)=0 v(xarraymain.qb_1_0)={vpreset} v(xarraymain.q_1_1)={vpreset} v(xarraymain.qb_1_1)=0 v(xarraymain.q_1_2)=0 v(xarraymain.qb_1_2)={vpreset} v(xarraymain.q_1_3)={vpreset} v(xarraymain.qb_1_3)=0 v(xarraymain.q_1_4)=0 v(xarraymain.qb_1_4)={vpreset} v(xarraymain.q_1_5)={vpreset} v(xarraymain.qb_1_5)=0 v(xarraymain.q_1_6)=0 v(xarraymain.qb_1_6)={vpreset} v(xarraymain.q_1_7)={vpreset} v(xarraymain.qb_1_7)=0 v(xarraymain.q_1_8)=0 v(xarraymain.qb_1_8)={vpreset} v(xarraymain.q_1_9)={vpreset} v(xarraymain.qb_1_9)=0 v(xarraymain.q_1_10)=0 v(xarraymain.qb_1_10)={vpreset} v(xarraymain.q_1_11)={vpreset} v(xarraymain.qb_1_11)=0 v(xarraymain.q_1_12)=0 v(xarraymain.qb_1_12)={vpreset} v(xarraymain.q_1_13)={vpreset} v(xarraymain.qb_1_13)=0 v(xarraymain.q_1_14)=0 v(xarraymain.qb_1_14)={vpreset} v(xarraymain.q_1_15)={vpreset} v(xarraymain.qb_1_15)=0
.ic v(xarraymain.q_2_0)={vpreset} v(xarraymain.qb_2_0)=0 v(xarraymain.q_2_1)=0 v(xarraymain.qb_2_1)={vpreset} v(xarraymain.q_2_2)={vpreset} v(xarraymain.qb_2_2)=0 v(xarraymain.q_2_3)=0 v(xarraymain.qb_2_3)={vpreset} v(xarraymain.q_2_4)={vpreset} v(xarraymain.qb_2_4)=0 v(xarraymain.q_2_5)=0 v(xarraymain.qb_2_5)={vpreset} v(xarraymain.q_2_6)={vpreset} v(xarraymain.qb_2_6)=0 v(xarraymain.q_2_7)=0 v(xarraymain.qb_2_7)={vpreset} v(xarraymain.q_2_8)={vpreset} v(xarraymain.qb_2_8)=0 v(xarraymain.q_2_9)=0 v(xarraymain.qb_2_9)={vpreset} v(xarraymain.q_2_10)={vpreset} v(xarraymain.qb_2_10)=0 v(xarraymain.q_2_11)=0 v(xarraymain.qb_2_11)={vpreset} v(xarraymain.q_2_12)={vpreset} v(xarraymain.qb_2_12)=0 v(xarraymain.q_2_13)=0 v(xarraymain.qb_2_13)={vpreset} v(xarraymain.q_2_14)={vpreset} v(xarraymain.qb_2_14)=0 v(xarraymain.q_2_15)=0 v(xarraymain.qb_2_15)={vpreset}
.ic v(xarraymain.q_3_0)=0 v(xarraymain.qb_3_0)={vpreset} v(xarraymain.q_3_1)={vpreset} v(xarraymain.qb_3_1)=0 v(xarraymain.q_3_2)=0 v(xarraymain.qb_3_2)={vpreset} v(xarraymain.q_3_3)={vpreset} v(xarraymain.qb_3_3)=0 v(xarraymain.q_3_4)=0 v(xarraymain.qb_3_4)={vpreset} v(xarraymain.q_3_5)={vpreset} v(xarraymain.qb_3_5)=0 v(xarraymain.q_3_6)=0 v(xarraymain.qb_3_6)={vpreset} v(xarraymain.q_3_7)={vpreset} v(xarraymain.qb_3_7)=0 v(xarraymain.q_3_8)=0 v(xarraymain.qb_3_8)={vpreset} v(xarraymain.q_3_9)={vpreset} v(xarraymain.qb_3_9)=0 v(xarraymain.q_3_10)=0 v(xarraymain.qb_3_10)={vpreset} v(xarraymain.q_3_11)={vpreset} v(xarraymain.qb_3_11)=0 v(xarraymain.q_3_12)=0 v(xarraymain.qb_3_12)={vpreset} v(xarraymain.q_3_13)={vpreset} v(xarraymain.qb_3_13)=0 v(xarraymain.q_3_14)=0 v(xarraymain.qb_3_14)={vpreset} v(xarraymain.q_3_15)={vpreset} v(xarraymain.qb_3_15)=0
.ic v(xarraymain.q_4_0)={vpreset} v(xarraymain.qb_4_0)=0 v(xarraymain.q_4_1)=0 v(xarraymain.qb_4_1)={vpreset} v(xarraymain.q_4_2)={vpreset} v(xarraymain.qb_4_2)=0 v(xarraymain.q_4_3)=0 v(xarraymain.qb_4_3)={vpreset} v(xarraymain.q_4_4)={vpreset} v(xarraymain.qb_4_4)=0 v(xarraymain.q_4_5)=0 v(xarraymain.qb_4_5)={vpreset} v(xarraymain.q_4_6)={vpreset} v(xarraymain.qb_4_6)=0 v(xarraymain.q_4_7)=0 v(xarraymain.qb_4_7)={vpreset} v(xarraymain.q_4_8)={vpreset} v(xarraymain.qb_4_8)=0 v(xarraymain.q_4_9)=0 v(xarraymain.qb_4_9)={vpreset} v(xarraymain.q_4_10)={vpreset} v(xarraymain.qb_4_10)=0 v(xarraymain.q_4_11)=0 v(xarraymain.qb_4_11)={vpreset} v(xarraymain.q_4_12)={vpreset} v(xarraymain.qb_4_12)=0 v(xarraymain.q_4_13)=0 v(xarraymain.qb_4_13)={vpreset} v(xarraymain.q_4_14)={vpreset} v(xarraymain.qb_4_14)=0 v(xarraymain.q_4_15)=0 v(xarraymain.qb_4_15)={vpreset}
.ic v(xarraymain.q_5_0)=0 v(xarraymain.qb_5_0)={vpreset} v(xarraymain.q_5_1)={vpreset} v(xarraymain.qb_5_1)=0 v(xarraymain.q_5_2)=0 v(xarraymain.qb_5_2)={vpreset} v(xarraymain.q_5_3)={vpreset} v(xarraymain.qb_5_3)=0 v(xarraymain.q_5_4)=0 v(xarraymain.qb_5_4)={vpreset} v(xarraymain.q_5_5)={vpreset} v(xarraymain.qb_5_5)=0 v(xarraymain.q_5_6)=0 v(xarraymain.qb_5_6)={vpreset} v(xarraymain.q_5_7)={vpreset} v(xarraymain.qb_5_7)=0 v(xarraymain.q_5_8)=0 v(xarraymain.qb_5_8)={vpreset} v(xarraymain.q_5_9)={vpreset} v(xarraymain.qb_5_9)=0 v(xarraymain.q_5_10)=0 v(xarraymain.qb_5_10)={vpreset} v(xarraymain.q_5_11)={vpreset} v(xarraymain.qb_5_11)=0 v(xarraymain.q_5_12)=0 v(xarraymain.qb_5_12)={vpreset} v(xarraymain.q_5_13)={vpreset} v(xarraymain.qb_5_13)=0 v(xarraymain.q_5_14)=0 v(xarraymain.qb_5_14)={vpreset} v(xarraymain.q_5_15)={vpreset} v(xarraymain.qb_5_15)=0
.ic v(xarraymain.q_6_0)={vpreset} v(xarraymain.qb_6_0)=0 v(xarraymain.q_6_1)=0 v(xarraymain.qb_6_1)={vpreset} v(xarraymain.q_6_2)={vpreset} v(xarraymain.qb_6_2)=0 v(xarraymain.q_6_3)=0 v(xarraymain.qb_6_3)={vpreset} v(xarraymain.q_6_4)={vpreset} v(xarraymain.qb_6_4)=0 v(xarraymain.q_6_5)=0 v(xarraymain.qb_6_5)={vpreset} v(xarraymain.q_6_6)={vpreset} v(xarraymain.qb_6_6)=0 v(xarraymain.q_6_7)=0 v(xarraymain.qb_6_7)={vpreset} v(xarraymain.q_6_8)={vpreset} v(xarraymain.qb_6_8)=0 v(xarraymain.q_6_9)=0 v(xarraymain.qb_6_9)={vpreset} v(xarraymain.q_6_10)={vpreset} v(xarraymain.qb_6_10)=0 v(xarraymain.q_6_11)=0 v(xarraymain.qb_6_11)={vpreset} v(xarraymain.q_6_12)={vpreset} v(xarraymain.qb_6_12)=0 v(xarraymain.q_6_13)=0 v(xarraymain.qb_6_13)={vpreset} v(xarraymain.q_6_14)={vpreset} v(xarraymain.qb_6_14)=0 v(xarraymain.q_6_15)=0 v(xarraymain.qb_6_15)={vpreset}
.ic v(xarraymain.q_7_0)=0 v(xarraymain.qb_7_0)={vpreset} v(xarraymain.q_7_1)={vpreset} v(xarraymain.qb_7_1)=0 v(xarraymain.q_7_2)=0 v(xarraymain.qb_7_2)={vpreset} v(xarraymain.q_7_3)={vpreset} v(xarraymain.qb_7_3)=0 v(xarraymain.q_7_4)=0 v(xarraymain.qb_7_4)={vpreset} v(xarraymain.q_7_5)={vpreset} v(xarraymain.qb_7_5)=0 v(xarraymain.q_7_6)=0 v(xarraymain.qb_7_6)={vpreset} v(xarraymain.q_7_7)={vpreset} v(xarraymain.qb_7_7)=0 v(xarraymain.q_7_8)=0 v(xarraymain.qb_7_8)={vpreset} v(xarraymain.q_7_9)={vpreset} v(xarraymain.qb_7_9)=0 v(xarraymain.q_7_10)=0 v(xarraymain.qb_7_10)={vpreset} v(xarraymain.q_7_11)={vpreset} v(xarraymain.qb_7_11)=0 v(xarraymain.q_7_12)=0 v(xarraymain.qb_7_12)={vpreset} v(xarraymain.q_7_13)={vpreset} v(xarraymain.qb_7_13)=0 v(xarraymain.q_7_14)=0 v(xarraymain.qb_7_14)={vpreset} v(xarraymain.q_7_15)={vpreset} v(xarraymain.qb_7_15)=0
.ic v(xarraymain.q_8_0)={vpreset} v(xarraymain.qb_8_0)=0 v(xarraymain.q_8_1)=0 v(xarraymain.qb_8_1)={vpreset} v(xarraymain.q_8_2)={vpreset} v(xarraymain.qb_8_2)=0 v(xarraymain.q_8_3)=0 v(xarraymain.qb_8_3)={vpreset} v(xarraymain.q_8_4)={vpreset} v(xarraymain.qb_8_4)=0 v(xarraymain.q_8_5)=0 v(xarraymain.qb_8_5)={vpreset} v(xarraymain.q_8_6)={vpreset} v(xarraymain.qb_8_6)=0 v(xarraymain.q_8_7)=0 v(xarraymain.qb_8_7)={vpreset} v(xarraymain.q_8_8)={vpreset} v(xarraymain.qb_8_8)=0 v(xarraymain.q_8_9)=0 v(xarraymain.qb_8_9)={vpreset} v(xarraymain.q_8_10)={vpreset} v(xarraymain.qb_8_10)=0 v(xarraymain.q_8_11)=0 v(xarraymain.qb_8_11)={vpreset} v(xarraymain.q_8_12)={vpreset} v(xarraymain.qb_8_12)=0 v(xarraymain.q_8_13)=0 v(xarraymain.qb_8_13)={vpreset} v(xarraymain.q_8_14)={vpreset} v(xarraymain.qb_8_14)=0 v(xarraymain.q_8_15)=0 v(xarraymain.qb_8_15)={vpreset}
.ic v(xarraymain.q_9_0)=0 v(xarraymain.qb_9_0)={vpreset} v(xarraymain.q_9_1)={vpreset} v(xarraymain.qb_9_1)=0 v(xarraymain.q_9_2)=0 v(xarraymain.qb_9_2)={vpreset} v(xarraymain.q_9_3)={vpreset} v(xarraymain.qb_9_3)=0 v(xarraymain.q_9_4)=0 v(xarraymain.qb_9_4)={vpreset} v(xarraymain.q_9_5)={vpreset} v(xarraymain.qb_9_5)=0 v(xarraymain.q_9_6)=0 v(xarraymain.qb_9_6)={vpreset} v(xarraymain.q_9_7)={vpreset} v(xarraymain.qb_9_7)=0 v(xarraymain.q_9_8)=0 v(xarraymain.qb_9_8)={vpreset} v(xarraymain.q_9_9)={vpreset} v(xarraymain.qb_9_9)=0 v(xarraymain.q_9_10)=0 v(xarraymain.qb_9_10)={vpreset} v(xarraymain.q_9_11)={vpreset} v(xarraymain.qb_9_11)=0 v(xarraymain.q_9_12)=0 v(xarraymain.qb_9_12)={vpreset} v(xarraymain.q_9_13)={vpreset} v(xarraymain.qb_9_13)=0 v(xarraymain.q_9_14)=0 v(xarraymain.qb_9_14)={vpreset} v(xarraymain.q_9_15)={vpreset} v(xarraymain.qb_9_15)=0
.ic v(xarraymain.q_10_0)={vpreset} v(xarraymain.qb_10_0)=0 v(xarraymain.q_10_1)=0 v(xarraymain.qb_10_1)={vpreset} v(xarraymain.q_10_2)={vpreset} v(xarraymain.qb_10_2)=0 v(xarraymain.q_10_3)=0 v(xarraymain.qb_10_3)={vpreset} v(xarraymain.q_10_4)={vpreset} v(xarraymain.qb_10_4)=0 v(xarraymain.q_10_5)=0 v(xarraymain.qb_10_5)={vpreset} v(xarraymain.q_10_6)={vpreset} v(xarraymain.qb_10_6)=0 v(xarraymain.q_10_7)=0 v(xarraymain.qb_10_7)={vpreset} v(xarraymain.q_10_8)={vpreset} v(xarraymain.qb_10_8)=0 v(xarraymain.q_10_9)=0 v(xarraymain.qb_10_9)={vpreset} v(xarraymain.q_10_10)={vpreset} v(xarraymain.qb_10_10)=0 v(xarraymain.q_10_11)=0 v(xarraymain.qb_10_11)={vpreset} v(xarraymain.q_10_12)={vpreset} v(xarraymain.qb_10_12)=0 v(xarraymain.q_10_13)=0 v(xarraymain.qb_10_13)={vpreset} v(xarraymain.q_10_14)={vpreset} v(xarraymain.qb_10_14)=0 v(xarraymain.q_10_15)=0 v(xarraymain.qb_10_15)={vpreset}
.ic v(xarraymain.q_11_0)=0 v(xarraymain.qb_11_0)={vpreset} v(xarraymain.q_11_1)={vpreset} v(xarraymain.qb_11_1)=0 v(xarraymain.q_11_2)=0 v(xarraymain.qb_11_2)={vpreset} v(xarraymain.q_11_3)={vpreset} v(xarraymain.qb_11_3)=0 v(xarraymain.q_11_4)=0 v(xarraymain.qb_11_4)={vpreset} v(xarraymain.q_11_5)={vpreset} v(xarraymain.qb_11_5)=0 v(xarraymain.q_11_6)=0 v(xarraymain.qb_11_6)={vpreset} v(xarraymain.q_11_7)={vpreset} v(xarraymain.qb_11_7)=0 v(xarraymain.q_11_8)=0 v(xarraymain.qb_11_8)={vpreset} v(xarraymain.q_11_9)={vpreset} v(xarraymain.qb_11_9)=0 v(xarraymain.q_11_10)=0 v(xarraymain.qb_11_10)={vpreset} v(xarraymain.q_11_11)={vpreset} v(xarraymain.qb_11_11)=0 v(xarraymain.q_11_12)=0 v(xarraymain.qb_11_12)={vpreset} v(xarraymain.q_11_13)={vpreset} v(xarraymain.qb_11_13)=0 v(xarraymain.q_11_14)=0 v(xarraymain.qb_11_14)={vpreset} v(xarraymain.q_11_15)={vpreset} v(xarraymain.qb_11_15)=0
.ic v(xarraymain.q_12_0)={vpreset} v(xarraymain.qb_12_0)=0 v(xarraymain.q_12_1)=0 v(xarraymain.qb_12_1)={vpreset} v(xarraymain.q_12_2)={vpreset} v(xarraymain.qb_12_2)=0 v(xarraymain.q_12_3)=0 v(xarraymain.qb_12_3)={vpreset} v(xarraymain.q_12_4)={vpreset} v(xarraymain.qb_12_4)=0 v(xarraymain.q_12_5)=0 v(xarraymain.qb_12_5)={vpreset} v(xarraymain.q_12_6)={vpreset} v(xarraymain.qb_12_6)=0 v(xarraymain.q_12_7)=0 v(xarraymain.qb_12_7)={vpreset} v(xarraymain.q_12_8)={vpreset} v(xarraymain.qb_12_8)=0 v(xarraymain.q_12_9)=0 v(xarraymain.qb_12_9)={vpreset} v(xarraymain.q_12_10)={vpreset} v(xarraymain.qb_12_10)=0 v(xarraymain.q_12_11)=0 v(xarraymain.qb_12_11)={vpreset} v(xarraymain.q_12_12)={vpreset} v(xarraymain.qb_12_12)=0 v(xarraymain.q_12_13)=0 v(xarraymain.qb_12_13)={vpreset} v(xarraymain.q_12_14)={vpreset} v(xarraymain.qb_12_14)=0 v(xarraymain.q_12_15)=0 v(xarraymain.qb_12_15)={vpreset}
.ic v(xarraymain.q_13_0)=0 v(xarraymain.qb_13_0)={vpreset} v(xarraymain.q_13_1)={vpreset} v(xarraymain.qb_13_1)=0 v(xarraymain.q_13_2)=0 v(xarraymain.qb_13_2)={vpreset} v(xarraymain.q_13_3)={vpreset} v(xarraymain.qb_13_3)=0 v(xarraymain.q_13_4)=0 v(xarraymain.qb_13_4)={vpreset} v(xarraymain.q_13_5)={vpreset} v(xarraymain.qb_13_5)=0 v(xarraymain.q_13_6)=0 v(xarraymain.qb_13_6)={vpreset} v(xarraymain.q_13_7)={vpreset} v(xarraymain.qb_13_7)=0 v(xarraymain.q_13_8)=0 v(xarraymain.qb_13_8)={vpreset} v(xarraymain.q_13_9)={vpreset} v(xarraymain.qb_13_9)=0 v(xarraymain.q_13_10)=0 v(xarraymain.qb_13_10)={vpreset} v(xarraymain.q_13_11)={vpreset} v(xarraymain.qb_13_11)=0 v(xarraymain.q_13_12)=0 v(xarraymain.qb_13_12)={vpreset} v(xarraymain.q_13_13)={vpreset} v(xarraymain.qb_13_13)=0 v(xarraymain.q_13_14)=0 v(xarraymain.qb_13_14)={vpreset} v(xarraymain.q_13_15)={vpreset} v(xarraymain.qb_13_15)=0
.ic v(xarraymain.q_14_0)={vpreset} v(xarraymain.qb_14_0)=0 v(xarraymain.q_14_1)=0 v(xarraymain.qb_14_1)={vpreset} v(xarraymain.q_14_2)={vpreset} v(xarraymain.qb_14_2)=0 v(xarraymain.q_14_3)=0 v(xarraymain.qb_14_3)={vpreset} v(xarraymain.q_14_4)={vpreset} v(xarraymain.qb_14_4)=0 v(xarraymain.q_14_5)=0 v(xarraymain.qb_14_5)={vpreset} v(xarraymain.q_14_6)={vpreset} v(xarraymain.qb_14_6)=0 v(xarraymain.q_14_7)=0 v(xarraymain.qb_14_7)={vpreset} v(xarraymain.q_14_8)={vpreset} v(xarraymain.qb_14_8)=0 v(xarraymain.q_14_9)=0 v(xarraymain.qb_14_9)={vpreset} v(xarraymain.q_14_10)={vpreset} v(xarraymain.qb_14_10)=0 v(xarraymain.q_14_11)=0 v(xarraymain.qb_14_11)={vpreset} v(xarraymain.q_14_12)={vpreset} v(xarraymain.qb_14_12)=0 v(xarraymain.q_14_13)=0 v(xarraymain.qb_14_13)={vpreset} v(xarraymain.q_14_14)={vpreset} v(xarraymain.qb_14_14)=0 v(xarraymain.q_14_15)=0 v(xarraymain.qb_14_15)={vpreset}
.ic v(xarraymain.q_15_0)=0 v(xarraymain.qb_15_0)={vpreset} v(xarraymain.q_15_1)={vpreset} v(xarraymain.qb_15_1)=0 v(xarraymain.q_15_2)=0 v(xarraymain.qb_15_2)={vpreset} v(xarraymain.q_15_3)={vpreset} v(xarraymain.qb_15_3)=0 v(xarraymain.q_15_4)=0 v(xarraymain.qb_15_4)={vpreset} v(xarraymain.q_15_5)={vpreset} v(xarraymain.qb_15_5)=0 v(xarraymain.q_15_6)=0 v(xarraymain.qb_15_6)={vpreset} v(xarraymain.q_15_7)={vpreset} v(xarraymain.qb_15_7)=0 v(xarraymain.q_15_8)=0 v(xarraymain.qb_15_8)={vpreset} v(xarraymain.q_15_9)={vpreset} v(xarraymain.qb_15_9)=0 v(xarraymain.q_15_10)=0 v(xarraymain.qb_15_10)={vpreset} v(xarraymain.q_15_11)={vpreset} v(xarraymain.qb_15_11)=0 v(xarraymain.q_15_12)=0 v(xarraymain.qb_15_12)={vpreset} v(xarraymain.q_15_13)={vpreset} v(xarraymain.qb_15_13)=0 v(xarraymain.q_15_14)=0 v(xarraymain.qb_15_14)={vpreset} v(xarraymain.q_15_15)={vpreset} v(xarraymain.qb_15_15)=0
.ic v(vdda_entry)={vdd} v(xentry.gate)={vdd} v(xentry.ref)={vdd} v(xentry.s1)={vdd} v(xentry.s2)={vdd}
.ic v(xarrayentry.q_0_0)=0 v(xarrayentry.qb_0_0)={vdd} v(xarrayentry.q_0_1)={vdd} v(xarrayentry.qb_0_1)=0 v(xarrayentry.q_0_2)=0 v(xarrayentry.qb_0_2)={vdd} v(xarrayentry.q_0_3)={vdd} v(xarrayentry.qb_0_3)=0 v(xarrayentry.q_0_4)=0 v(xarrayentry.qb_0_4)={vdd} v(xarrayentry.q_0_5)={vdd} v(xarrayentry.qb_0_5)=0 v(xarrayentry.q_0_6)=0 v(xarrayentry.qb_0_6)={vdd} v(xarrayentry.q_0_7)={vdd} v(xarrayentry.qb_0_7)=0 v(xarrayentry.q_0_8)=0 v(xarrayentry.qb_0_8)={vdd} v(xarrayentry.q_0_9)={vdd} v(xarrayentry.qb_0_9)=0 v(xarrayentry.q_0_10)=0 v(xarrayentry.qb_0_10)={vdd} v(xarrayentry.q_0_11)={vdd} v(xarrayentry.qb_0_11)=0 v(xarrayentry.q_0_12)=0 v(xarrayentry.qb_0_12)={vdd} v(xarrayentry.q_0_13)={vdd} v(xarrayentry.qb_0_13)=0 v(xarrayentry.q_0_14)=0 v(xarrayentry.qb_0_14)={vdd} v(xarrayentry.q_0_15)={vdd} v(xarrayentry.qb_0_15)=0
.ic v(xarrayentry.q_1_0)={vdd} v(xarrayentry.qb_1_0)=0 v(xarrayentry.q_1_1)=0 v(xarrayentry.qb_1_1)={vdd} v(xarrayentry.q_1_2)={vdd} v(xarrayentry.qb_1_2)=0 v(xarrayentry.q_1_3)=0 v(xarrayentry.qb_1_3)={vdd} v(xarrayentry.q_1_4)={vdd} v(xarrayentry.qb_1_4)=0 v(xarrayentry.q_1_5)=0 v(xarrayentry.qb_1_5)={vdd} v(xarrayentry.q_1_6)={vdd} v(xarrayentry.qb_1_6)=0 v(xarrayentry.q_1_7)=0 v(xarrayentry.qb_1_7)={vdd} v(xarrayentry.q_1_8)={vdd} v(xarrayentry.qb_1_8)=0 v(xarrayentry.q_1_9)=0 v(xarrayentry.qb_1_9)={vdd} v(xarrayentry.q_1_10)={vdd} v(xarrayentry.qb_1_10)=0 v(xarrayentry.q_1_11)=0 v(xarrayentry.qb_1_11)={vdd} v(xarrayentry.q_1_12)={vdd} v(xarrayentry.qb_1_12)=0 v(xarrayentry.q_1_13)=0 v(xarrayentry.qb_1_13)={vdd} v(xarrayentry.q_1_14)={vdd} v(xarrayentry.qb_1_14)=0 v(xarrayentry.q_1_15)=0 v(xarrayentry.qb_1_15)={vdd}
.ic v(xarrayentry.q_2_0)=0 v(xarrayentry.qb_2_0)={vdd} v(xarrayentry.q_2_1)={vdd} v(xarrayentry.qb_2_1)=0 v(xarrayentry.q_2_2)=0 v(xarrayentry.qb_2_2)={vdd} v(xarrayentry.q_2_3)={vdd} v(xarrayentry.qb_2_3)=0 v(xarrayentry.q_2_4)=0 v(xarrayentry.qb_2_4)={vdd} v(xarrayentry.q_2_5)={vdd} v(xarrayentry.qb_2_5)=0 v(xarrayentry.q_2_6)=0 v(xarrayentry.qb_2_6)={vdd} v(xarrayentry.q_2_7)={vdd} v(xarrayentry.qb_2_7)=0 v(xarrayentry.q_2_8)=0 v(xarrayentry.qb_2_8)={vdd} v(xarrayentry.q_2_9)={vdd} v(xarrayentry.qb_2_9)=0 v(xarrayentry.q_2_10)=0 v(xarrayentry.qb_2_10)={vdd} v(xarrayentry.q_2_11)={vdd} v(xarrayentry.qb_2_11)=0 v(xarrayentry.q_2_12)=0 v(xarrayentry.qb_2_12)={vdd} v(xarrayentry.q_2_13)={vdd} v(xarrayentry.qb_2_13)=0 v(xarrayentry.q_2_14)=0 v(xarrayentry.qb_2_14)={vdd} v(xarrayentry.q_2_15)={vdd} v(xarrayentry.qb_2_15)=0
.ic v(xarrayentry.q_3_0)={vdd} v(xarrayentry.qb_3_0)=0 v(xarrayentry.q_3_1)=0 v(xarrayentry.qb_3_1)={vdd} v(xarrayentry.q_3_2)={vdd} v(xarrayentry.qb_3_2)=0 v(xarrayentry.q_3_3)=0 v(xarrayentry.qb_3_3)={vdd} v(xarrayentry.q_3_4)={vdd} v(xarrayentry.qb_3_4)=0 v(xarrayentry.q_3_5)=0 v(xarrayentry.qb_3_5)={vdd} v(xarrayentry.q_3_6)={vdd} v(xarrayentry.qb_3_6)=0 v(xarrayentry.q_3_7)=0 v(xarrayentry.qb_3_7)={vdd} v(xarrayentry.q_3_8)={vdd} v(xarrayentry.qb_3_8)=0 v(xarrayentry.q_3_9)=0 v(xarrayentry.qb_3_9)={vdd} v(xarrayentry.q_3_10)={vdd} v(xarrayentry.qb_3_10)=0 v(xarrayentry.q_3_11)=0 v(xarrayentry.qb_3_11)={vdd} v(xarrayentry.q_3_12)={vdd} v(xarrayentry.qb_3_12)=0 v(xarrayentry.q_3_13)=0 v(xarrayentry.qb_3_13)={vdd} v(xarrayentry.q_3_14)={vdd} v(xarrayentry.qb_3_14)=0 v(xarrayentry.q_3_15)=0 v(xarrayentry.qb_3_15)={vdd}
.ic v(xarrayentry.q_4_0)=0 v(xarrayentry.qb_4_0)={vdd} v(xarrayentry.q_4_1)={vdd} v(xarrayentry.qb_4_1)=0 v(xarrayentry.q_4_2)=0 v(xarrayentry.qb_4_2)={vdd} v(xarrayentry.q_4_3)={vdd} v(xarrayentry.qb_4_3)=0 v(xarrayentry.q_4_4)=0 v(xarrayentry.qb_4_4)={vdd} v(xarrayentry.q_4_5)={vdd} v(xarrayentry.qb_4_5)=0 v(xarrayentry.q_4_6)=0 v(xarrayentry.qb_4_6)={vdd} v(xarrayentry.q_4_7)={vdd} v(xarrayentry.qb_4_7)=0 v(xarrayentry.q_4_8)=0 v(xarrayentry.qb_4_8)={vdd} v(xarrayentry.q_4_9)={vdd} v(xarrayentry.qb_4_9)=0 v(xarrayentry.q_4_10)=0 v(xarrayentry.qb_4_10)={vdd} v(xarrayentry.q_4_11)={vdd} v(xarrayentry.qb_4_11)=0 v(xarrayentry.q_4_12)=0 v(xarrayentry.qb_4_12)={vdd} v(xarrayentry.q_4_13)={vdd} v(xarrayentry.qb_4_13)=0 v(xarrayentry.q_4_14)=0 v(xarrayentry.qb_4_14)={vdd} v(xarrayentry.q_4_15)={vdd} v(xarrayentry.qb_4_15)=0
.ic v(xarrayentry.q_5_0)={vdd} v(xarrayentry.qb_5_0)=0 v(xarrayentry.q_5_1)=0 v(xarrayentry.qb_5_1)={vdd} v(xarrayentry.q_5_2)={vdd} v(xarrayentry.qb_5_2)=0 v(xarrayentry.q_5_3)=0 v(xarrayentry.qb_5_3)={vdd} v(xarrayentry.q_5_4)={vdd} v(xarrayentry.qb_5_4)=0 v(xarrayentry.q_5_5)=0 v(xarrayentry.qb_5_5)={vdd} v(xarrayentry.q_5_6)={vdd} v(xarrayentry.qb_5_6)=0 v(xarrayentry.q_5_7)=0 v(xarrayentry.qb_5_7)={vdd} v(xarrayentry.q_5_8)={vdd} v(xarrayentry.qb_5_8)=0 v(xarrayentry.q_5_9)=0 v(xarrayentry.qb_5_9)={vdd} v(xarrayentry.q_5_10)={vdd} v(xarrayentry.qb_5_10)=0 v(xarrayentry.q_5_11)=0 v(xarrayentry.qb_5_11)={vdd} v(xarrayentry.q_5_12)={vdd} v(xarrayentry.qb_5_12)=0 v(xarrayentry.q_5_13)=0 v(xarrayentry.qb_5_13)={vdd} v(xarrayentry.q_5_14)={vdd} v(xarrayentry.qb_5_14)=0 v(xarrayentry.q_5_15)=0 v(xarrayentry.qb_5_15)={vdd}
.ic v(xarrayentry.q_6_0)=0 v(xarrayentry.qb_6_0)={vdd} v(xarrayentry.q_6_1)={vdd} v(xarrayentry.qb_6_1)=0 v(xarrayentry.q_6_2)=0 v(xarrayentry.qb_6_2)={vdd} v(xarrayentry.q_6_3)={vdd} v(xarrayentry.qb_6_3)=0 v(xarrayentry.q_6_4)=0 v(xarrayentry.qb_6_4)={vdd} v(xarrayentry.q_6_5)={vdd} v(xarrayentry.qb_6_5)=0 v(xarrayentry.q_6_6)=0 v(xarrayentry.qb_6_6)={vdd} v(xarrayentry.q_6_7)={vdd} v(xarrayentry.qb_6_7)=0 v(xarrayentry.q_6_8)=0 v(xarrayentry.qb_6_8)={vdd} v(xarrayentry.q_6_9)={vdd} v(xarrayentry.qb_6_9)=0 v(xarrayentry.q_6_10)=0 v(xarrayentry.qb_6_10)={vdd} v(xarrayentry.q_6_11)={vdd} v(xarrayentry.qb_6_11)=0 v(xarrayentry.q_6_12)=0 v(xarrayentry.qb_6_12)={vdd} v(xarrayentry.q_6_13)={vdd} v(xarrayentry.qb_6_13)=0 v(xarrayentry.q_6_14)=0 v(xarrayentry.qb_6_14)={vdd} v(xarrayentry.q_6_15)={vdd} v(xarrayentry.qb_6_15)=0
.ic v(xarrayentry.q_7_0)={vdd} v(xarrayentry.qb_7_0)=0 v(xarrayentry.q_7_1)=0 v(xarrayentry.qb_7_1)={vdd} v(xarrayentry.q_7_2)={vdd} v(xarrayentry.qb_7_2)=0 v(xarrayentry.q_7_3)=0 v(xarrayentry.qb_7_3)={vdd} v(xarrayentry.q_7_4)={vdd} v(xarrayentry.qb_7_4)=0 v(xarrayentry.q_7_5)=0 v(xarrayentry.qb_7_5)={vdd} v(xarrayentry.q_7_6)={vdd} v(xarrayentry.qb_7_6)=0 v(xarrayentry.q_7_7)=0 v(xarrayentry.qb_7_7)={vdd} v(xarrayentry.q_7_8)={vdd} v(xarrayentry.qb_7_8)=0 v(xarrayentry.q_7_9)=0 v(xarrayentry.qb_7_9)={vdd} v(xarrayentry.q_7_10)={vdd} v(xarrayentry.qb_7_10)=0 v(xarrayentry.q_7_11)=0 v(xarrayentry.qb_7_11)={vdd} v(xarrayentry.q_7_12)={vdd} v(xarrayentry.qb_7_12)=0 v(xarrayentry.q_7_13)=0 v(xarrayentry.qb_7_13)={vdd} v(xarrayentry.q_7_14)={vdd} v(xarrayentry.qb_7_14)=0 v(xarrayentry.q_7_15)=0 v(xarrayentry.qb_7_15)={vdd}
.ic v(xarrayentry.q_8_0)=0 v(xarrayentry.qb_8_0)={vdd} v(xarrayentry.q_8_1)={vdd} v(xarrayentry.qb_8_1)=0 v(xarrayentry.q_8_2)=0 v(xarrayentry.qb_8_2)={vdd} v(xarrayentry.q_8_3)={vdd} v(xarrayentry.qb_8_3)=0 v(xarrayentry.q_8_4)=0 v(xarrayentry.qb_8_4)={vdd} v(xarrayentry.q_8_5)={vdd} v(xarrayentry.qb_8_5)=0 v(xarrayentry.q_8_6)=0 v(xarrayentry.qb_8_6)={vdd} v(xarrayentry.q_8_7)={vdd} v(xarrayentry.qb_8_7)=0 v(xarrayentry.q_8_8)=0 v(xarrayentry.qb_8_8)={vdd} v(xarrayentry.q_8_9)={vdd} v(xarrayentry.qb_8_9)=0 v(xarrayentry.q_8_10)=0 v(xarrayentry.qb_8_10)={vdd} v(xarrayentry.q_8_11)={vdd} v(xarrayentry.qb_8_11)=0 v(xarrayentry.q_8_12)=0 v(xarrayentry.qb_8_12)={vdd} v(xarrayentry.q_8_13)={vdd} v(xarrayentry.qb_8_13)=0 v(xarrayentry.q_8_14)=0 v(xarrayentry.qb_8_14)={vdd} v(xarrayentry.q_8_15)={vdd} v(xarrayentry.qb_8_15)=0
.ic v(xarrayentry.q_9_0)={vdd} v(xarrayentry.qb_9_0)=0 v(xarrayentry.q_9_1)=0 v(xarrayentry.qb_9_1)={vdd} v(xarrayentry.q_9_2)={vdd} v(xarrayentry.qb_9_2)=0 v(xarrayentry.q_9_3)=0 v(xarrayentry.qb_9_3)={vdd} v(xarrayentry.q_9_4)={vdd} v(xarrayentry.qb_9_4)=0 v(xarrayentry.q_9_5)=0 v(xarrayentry.qb_9_5)={vdd} v(xarrayentry.q_9_6)={vdd} v(xarrayentry.qb_9_6)=0 v(xarrayentry.q_9_7)=0 v(xarrayentry.qb_9_7)={vdd} v(xarrayentry.q_9_8)={vdd} v(xarrayentry.qb_9_8)=0 v(xarrayentry.q_9_9)=0 v(xarrayentry.qb_9_9)={vdd} v(xarrayentry.q_9_10)={vdd} v(xarrayentry.qb_9_10)=0 v(xarrayentry.q_9_11)=0 v(xarrayentry.qb_9_11)={vdd} v(xarrayentry.q_9_12)={vdd} v(xarrayentry.qb_9_12)=0 v(xarrayentry.q_9_13)=0 v(xarrayentry.qb_9_13)={vdd} v(xarrayentry.q_9_14)={vdd} v(xarrayentry.qb_9_14)=0 v(xarrayentry.q_9_15)=0 v(xarrayentry.qb_9_15)={vdd}
.ic v(xarrayentry.q_10_0)=0 v(xarrayentry.qb_10_0)={vdd} v(xarrayentry.q_10_1)={vdd} v(xarrayentry.qb_10_1)=0 v(xarrayentry.q_10_2)=0 v(xarrayentry.qb_10_2)={vdd} v(xarrayentry.q_10_3)={vdd} v(xarrayentry.qb_10_3)=0 v(xarrayentry.q_10_4)=0 v(xarrayentry.qb_10_4)={vdd} v(xarrayentry.q_10_5)={vdd} v(xarrayentry.qb_10_5)=0 v(xarrayentry.q_10_6)=0 v(xarrayentry.qb_10_6)={vdd} v(xarrayentry.q_10_7)={vdd} v(xarrayentry.qb_10_7)=0 v(xarrayentry.q_10_8)=0 v(xarrayentry.qb_10_8)={vdd} v(xarrayentry.q_10_9)={vdd} v(xarrayentry.qb_10_9)=0 v(xarrayentry.q_10_10)=0 v(xarrayentry.qb_10_10)={vdd} v(xarrayentry.q_10_11)={vdd} v(xarrayentry.qb_10_11)=0 v(xarrayentry.q_10_12)=0 v(xarrayentry.qb_10_12)={vdd} v(xarrayentry.q_10_13)={vdd} v(xarrayentry.qb_10_13)=0 v(xarrayentry.q_10_14)=0 v(xarrayentry.qb_10_14)={vdd} v(xarrayentry.q_10_15)={vdd} v(xarrayentry.qb_10_15)=0
.ic v(xarrayentry.q_11_0)={vdd} v(xarrayentry.qb_11_0)=0 v(xarrayentry.q_11_1)=0 v(xarrayentry.qb_11_1)={vdd} v(xarrayentry.q_11_2)={vdd} v(xarrayentry.qb_11_2)=0 v(xarrayentry.q_11_3)=0 v(xarrayentry.qb_11_3)={vdd} v(xarrayentry.q_11_4)={vdd} v(xarrayentry.qb_11_4)=0 v(xarrayentry.q_11_5)=0 v(xarrayentry.qb_11_5)={vdd} v(xarrayentry.q_11_6)={vdd} v(xarrayentry.qb_11_6)=0 v(xarrayentry.q_11_7)=0 v(xarrayentry.qb_11_7)={vdd} v(xarrayentry.q_11_8)={vdd} v(xarrayentry.qb_11_8)=0 v(xarrayentry.q_11_9)=0 v(xarrayentry.qb_11_9)={vdd} v(xarrayentry.q_11_10)={vdd} v(xarrayentry.qb_11_10)=0 v(xarrayentry.q_11_11)=0 v(xarrayentry.qb_11_11)={vdd} v(xarrayentry.q_11_12)={vdd} v(xarrayentry.qb_11_12)=0 v(xarrayentry.q_11_13)=0 v(xarrayentry.qb_11_13)={vdd} v(xarrayentry.q_11_14)={vdd} v(xarrayentry.qb_11_14)=0 v(xarrayentry.q_11_15)=0 v(xarrayentry.qb_11_15)={vdd}
.ic v(xarrayentry.q_12_0)=0 v(xarrayentry.qb_12_0)={vdd} v(xarrayentry.q_12_1)={vdd} v(xarrayentry.qb_12_1)=0 v(xarrayentry.q_12_2)=0 v(xarrayentry.qb_12_2)={vdd} v(xarrayentry.q_12_3)={vdd} v(xarrayentry.qb_12_3)=0 v(xarrayentry.q_12_4)=0 v(xarrayentry.qb_12_4)={vdd} v(xarrayentry.q_12_5)={vdd} v(xarrayentry.qb_12_5)=0 v(xarrayentry.q_12_6)=0 v(xarrayentry.qb_12_6)={vdd} v(xarrayentry.q_12_7)={vdd} v(xarrayentry.qb_12_7)=0 v(xarrayentry.q_12_8)=0 v(xarrayentry.qb_12_8)={vdd} v(xarrayentry.q_12_9)={vdd} v(xarrayentry.qb_12_9)=0 v(xarrayentry.q_12_10)=0 v(xarrayentry.qb_12_10)={vdd} v(xarrayentry.q_12_11)={vdd} v(xarrayentry.qb_12_11)=0 v(xarrayentry.q_12_12)=0 v(xarrayentry.qb_12_12)={vdd} v(xarrayentry.q_12_13)={vdd} v(xarrayentry.qb_12_13)=0 v(xarrayentry.q_12_14)=0 v(xarrayentry.qb_12_14)={vdd} v(xarrayentry.q_12_15)={vdd} v(xarrayentry.qb_12_15)=0
.ic v(xarrayentry.q_13_0)={vdd} v(xarrayentry.qb_13_0)=0 v(xarrayentry.q_13_1)=0 v(xarrayentry.qb_13_1)={vdd} v(xarrayentry.q_13_2)={vdd} v(xarrayentry.qb_13_2)=0 v(xarrayentry.q_13_3)=0 v(xarrayentry.qb_13_3)={vdd} v(xarrayentry.q_13_4)={vdd} v(xarrayentry.qb_13_4)=0 v(xarrayentry.q_13_5)=0 v(xarrayentry.qb_13_5)={vdd} v(xarrayentry.q_13_6)={vdd} v(xarrayentry.qb_13_6)=0 v(xarrayentry.q_13_7)=0 v(xarrayentry.qb_13_7)={vdd} v(xarrayentry.q_13_8)={vdd} v(xarrayentry.qb_13_8)=0 v(xarrayentry.q_13_9)=0 v(xarrayentry.qb_13_9)={vdd} v(xarrayentry.q_13_10)={vdd} v(xarrayentry.qb_13_10)=0 v(xarrayentry.q_13_11)=0 v(xarrayentry.qb_13_11)={vdd} v(xarrayentry.q_13_12)={vdd} v(xarrayentry.qb_13_12)=0 v(xarrayentry.q_13_13)=0 v(xarrayentry.qb_13_13)={vdd} v(xarrayentry.q_13_14)={vdd} v(xarrayentry.qb_13_14)=0 v(xarrayentry.q_13_15)=0 v(xarrayentry.qb_13_15)={vdd}
.ic v(xarrayentry.q_14_0)=0 v(xarrayentry.qb_14_0)={vdd} v(xarrayentry.q_14_1)={vdd} v(xarrayentry.qb_14_1)=0 v(xarrayentry.q_14_2)=0 v(xarrayentry.qb_14_2)={vdd} v(xarrayentry.q_14_3)={vdd} v(xarrayentry.qb_14_3)=0 v(xarrayentry.q_14_4)=0 v(xarrayentry.qb_14_4)={vdd} v(xarrayentry.q_14_5)={vdd} v(xarrayentry.qb_14_5)=0 v(xarrayentry.q_14_6)=0 v(xarrayentry.qb_14_6)={vdd} v(xarrayentry.q_14_7)={vdd} v(xarrayentry.qb_14_7)=0 v(xarrayentry.q_14_8)=0 v(xarrayentry.qb_14_8)={vdd} v(xarrayentry.q_14_9)={vdd} v(xarrayentry.qb_14_9)=0 v(xarrayentry.q_14_10)=0 v(xarrayentry.qb_14_10)={vdd} v(xarrayentry.q_14_11)={vdd} v(xarrayentry.qb_14_11)=0 v(xarrayentry.q_14_12)=0 v(xarrayentry.qb_14_12)={vdd} v(xarrayentry.q_14_13)={vdd} v(xarrayentry.qb_14_13)=0 v(xarrayentry.q_14_14)=0 v(xarrayentry.qb_14_14)={vdd} v(xarrayentry.q_14_15)={vdd} v(xarrayentry.qb_14_15)=0
.ic v(xarrayentry.q_15_0)={vdd} v(xarrayentry.qb_15_0)=0 v(xarrayentry.q_15_1)=0 v(xarrayentry.qb_15_1)={vdd} v(xarrayentry.q_15_2)={vdd} v(xarrayentry.qb_15_2)=0 v(xarrayentry.q_15_3)=0 v(xarrayentry.qb_15_3)={vdd} v(xarrayentry.q_15_4)={vdd} v(xarrayentry.qb_15_4)=0 v(xarrayentry.q_15_5)=0 v(xarrayentry.qb_15_5)={vdd} v(xarrayentry.q_15_6)={vdd} v(xarrayentry.qb_15_6)=0 v(xarrayentry.q_15_7)=0 v(xarrayentry.qb_15_7)={vdd} v(xarrayentry.q_15_8)={vdd} v(xarrayentry.qb_15_8)=0 v(xarrayentry.q_15_9)=0 v(xarrayentry.qb_15_9)={vdd} v(xarrayentry.q_15_10)={vdd} v(xarrayentry.qb_15_10)=0 v(xarrayentry.q_15_11)=0 v(xarrayentry.qb_15_11)={vdd} v(xarrayentry.q_15_12)={vdd} v(xarrayentry.qb_15_12)=0 v(xarrayentry.q_15_13)=0 v(xarrayentry.qb_15_13)={vdd} v(xarrayentry.q_15_14)={vdd} v(xarrayentry.qb_15_14)=0 v(xarrayentry.q_15_15)=0 v(xarrayentry.qb_15_15)={vdd}

.option trtol=1 method=gear

.tran 1n {tsleep+50n} 0 20u

* The figures are taken in the control block, where ngspice rejects .meas param lines.
* A check that cannot pass refers to a vector that does not exist, which voids the run.
.control
save v(vdd) v(sleep) i(vmain) v(vdda_main) v(vdda_entry) v(xmain.gate) v(xentry.gate)
run

* find the end of sleep
meas tran vdd_level find v(vdd) at=1n
let vdd_half = vdd_level/2
meas tran t_sleep_fall when v(sleep)=$&vdd_half fall=last
let t_end = t_sleep_fall - 1n
let t_window = t_end/10
let t_window_start = t_end - t_window

* settled array supply and retention current
meas tran vdda_v find v(vdda_main) at=$&t_end
meas tran gate_v find v(xmain.gate) at=$&t_end
meas tran i_vdd avg i(vmain) from=$&t_window_start to=$&t_end
let i_vdd_na = i_vdd*1e9
echo "vdda_v = $&vdda_v"
echo "gate_v = $&gate_v"
echo "i_vdd_na = $&i_vdd_na"

* time constant of the last 5 mV of the approach
let vdda_preset = v(vdda_main)[0]
let step_sign = 1
if vdda_v < vdda_preset
  let step_sign = -1
end
let level_far = vdda_v - step_sign*5m
let level_near = vdda_v - step_sign*5m*exp(-1)
meas tran t_far when v(vdda_main)=$&level_far cross=last to=$&t_end
meas tran t_near when v(vdda_main)=$&level_near cross=last to=$&t_end
let tau = t_near - t_far
if tau <= 0
  echo "error: VDDA approach is not monotonic"
  let void = fail_vdda_approach
end
let t_back = t_end - tau
meas tran vdda_back find v(vdda_main) at=$&t_back
let drift = abs(vdda_v - vdda_back)
let tau_us = tau*1e6
let drift_mv = drift*1e3
echo "tau_us = $&tau_us"
echo "drift_mv = $&drift_mv"
if drift >= 2m
  echo "error: VDDA moved $&drift_mv mV over its last time constant"
  let void = fail_vdda_not_settled
end

* sleep entry from VDD
meas tran vdda_entry_v find v(vdda_entry) at=$&t_end
meas tran gate_entry_v find v(xentry.gate) at=$&t_end
echo "vdda_entry_v = $&vdda_entry_v"
echo "gate_entry_v = $&gate_entry_v"
if abs(gate_entry_v - gate_v) > 5m
  echo "error: the stack started from VDD settles elsewhere"
  let void = fail_start_from_vdd
end

* wake
let vdd_wake = 0.95*vdd_level
meas tran t_wake trig v(sleep) val=$&vdd_half fall=last targ v(vdda_main) val=$&vdd_wake rise=last
let t_wake_ns = t_wake*1e9
echo "t_wake_ns = $&t_wake_ns"
.endc

.end
