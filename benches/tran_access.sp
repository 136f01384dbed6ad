* sonde-ram read access testbench

.include ../cells/sonde_ram.sp
.include access_stimulus.sp
.include initial_state.sp

* supplies, the macro apart from the bench drivers
VVDD vdd 0 {vdd}
VVDDB vddb 0 {vdd}

* sense reference through 1 kOhm of poly
VVREF vref_source 0 {vdd-0.12}
XRVREF vref_source vref 0 rppd w=0.5e-6 l=2e-6

* input drivers
XDCLK clk clk_source vddb 0 sg13g2_buf_2
XDEN en en_source vddb 0 sg13g2_buf_1
XDWE we we_source vddb 0 sg13g2_buf_1
XDSLEEP sleep sleep_source vddb 0 sg13g2_buf_1
XDTSEL tsel tsel_source vddb 0 sg13g2_buf_1
XDA0 a0 a0_source vddb 0 sg13g2_buf_1
XDA1 a1 a1_source vddb 0 sg13g2_buf_1
XDA2 a2 a2_source vddb 0 sg13g2_buf_1
XDA3 a3 a3_source vddb 0 sg13g2_buf_1
XDD0 d0 d0_source vddb 0 sg13g2_buf_1
XDD1 d1 d1_source vddb 0 sg13g2_buf_1
XDD2 d2 d2_source vddb 0 sg13g2_buf_1
XDD3 d3 d3_source vddb 0 sg13g2_buf_1
XDD4 d4 d4_source vddb 0 sg13g2_buf_1
XDD5 d5 d5_source vddb 0 sg13g2_buf_1
XDD6 d6 d6_source vddb 0 sg13g2_buf_1
XDD7 d7 d7_source vddb 0 sg13g2_buf_1
XDD8 d8 d8_source vddb 0 sg13g2_buf_1
XDD9 d9 d9_source vddb 0 sg13g2_buf_1
XDD10 d10 d10_source vddb 0 sg13g2_buf_1
XDD11 d11 d11_source vddb 0 sg13g2_buf_1
XDD12 d12 d12_source vddb 0 sg13g2_buf_1
XDD13 d13 d13_source vddb 0 sg13g2_buf_1
XDD14 d14 d14_source vddb 0 sg13g2_buf_1
XDD15 d15 d15_source vddb 0 sg13g2_buf_1

* macro
XRAM clk en we sleep tsel a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vref vdd 0 sonde_ram

* output loads
XLQ0 qload0 q0 vddb 0 sg13g2_buf_1
XLQ1 qload1 q1 vddb 0 sg13g2_buf_1
XLQ2 qload2 q2 vddb 0 sg13g2_buf_1
XLQ3 qload3 q3 vddb 0 sg13g2_buf_1
XLQ4 qload4 q4 vddb 0 sg13g2_buf_1
XLQ5 qload5 q5 vddb 0 sg13g2_buf_1
XLQ6 qload6 q6 vddb 0 sg13g2_buf_1
XLQ7 qload7 q7 vddb 0 sg13g2_buf_1
XLQ8 qload8 q8 vddb 0 sg13g2_buf_1
XLQ9 qload9 q9 vddb 0 sg13g2_buf_1
XLQ10 qload10 q10 vddb 0 sg13g2_buf_1
XLQ11 qload11 q11 vddb 0 sg13g2_buf_1
XLQ12 qload12 q12 vddb 0 sg13g2_buf_1
XLQ13 qload13 q13 vddb 0 sg13g2_buf_1
XLQ14 qload14 q14 vddb 0 sg13g2_buf_1
XLQ15 qload15 q15 vddb 0 sg13g2_buf_1

.option trtol=1 method=trap klu
.tran 20p 230n 0 1n

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xram.rwl0) v(xram.rwl1) v(xram.rwl2) v(xram.rwl3) v(xram.rwl4) v(xram.rwl5) v(xram.rwl6) v(xram.rwl7) v(xram.rwl8) v(xram.rwl9) v(xram.rwl10) v(xram.rwl11) v(xram.rwl12) v(xram.rwl13) v(xram.rwl14) v(xram.rwl15) v(xram.wwl0) v(xram.wwl1) v(xram.wwl2) v(xram.wwl3) v(xram.wwl4) v(xram.wwl5) v(xram.wwl6) v(xram.wwl7) v(xram.wwl8) v(xram.wwl9) v(xram.wwl10) v(xram.wwl11) v(xram.wwl12) v(xram.wwl13) v(xram.wwl14) v(xram.wwl15) v(clk) v(xram.sae) v(xram.rbl0) v(xram.rbl1) v(xram.rbl2) v(xram.rbl3) v(xram.rbl4) v(xram.rbl5) v(xram.rbl6) v(xram.rbl7) v(xram.rbl8) v(xram.rbl9) v(xram.rbl10) v(xram.rbl11) v(xram.rbl12) v(xram.rbl13) v(xram.rbl14) v(xram.rbl15) v(xram.ref0) v(xram.ref1) v(xram.ref2) v(xram.ref3) v(xram.ref4) v(xram.ref5) v(xram.ref6) v(xram.ref7) v(xram.ref8) v(xram.ref9) v(xram.ref10) v(xram.ref11) v(xram.ref12) v(xram.ref13) v(xram.ref14) v(xram.ref15)
run
wrdata access.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xram.rwl0) v(xram.rwl1) v(xram.rwl2) v(xram.rwl3) v(xram.rwl4) v(xram.rwl5) v(xram.rwl6) v(xram.rwl7) v(xram.rwl8) v(xram.rwl9) v(xram.rwl10) v(xram.rwl11) v(xram.rwl12) v(xram.rwl13) v(xram.rwl14) v(xram.rwl15) v(xram.wwl0) v(xram.wwl1) v(xram.wwl2) v(xram.wwl3) v(xram.wwl4) v(xram.wwl5) v(xram.wwl6) v(xram.wwl7) v(xram.wwl8) v(xram.wwl9) v(xram.wwl10) v(xram.wwl11) v(xram.wwl12) v(xram.wwl13) v(xram.wwl14) v(xram.wwl15) v(clk) v(xram.sae) v(xram.rbl0) v(xram.rbl1) v(xram.rbl2) v(xram.rbl3) v(xram.rbl4) v(xram.rbl5) v(xram.rbl6) v(xram.rbl7) v(xram.rbl8) v(xram.rbl9) v(xram.rbl10) v(xram.rbl11) v(xram.rbl12) v(xram.rbl13) v(xram.rbl14) v(xram.rbl15) v(xram.ref0) v(xram.ref1) v(xram.ref2) v(xram.ref3) v(xram.ref4) v(xram.ref5) v(xram.ref6) v(xram.ref7) v(xram.ref8) v(xram.ref9) v(xram.ref10) v(xram.ref11) v(xram.ref12) v(xram.ref13) v(xram.ref14) v(xram.ref15)
.endc

.end
