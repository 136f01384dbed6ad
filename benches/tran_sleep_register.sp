* sonde-ram sleep register timing

* Two sleep registers in series, as in the sleep control, beside two kit flip-flops on the same
* stimulus. CLK rises every 4 ns and D moves 2 ns after each edge, so D is set up exactly 2 ns.
.param tper=4n
.param tedge=0.1n
.param thold=1u

* supplies, one meter for each pair
VREG vdd_reg 0 {vdd}
VKIT vdd_kit 0 {vdd}
VBUF vdd_buf 0 {vdd}

* CLK and D sources
* Rising CLK edges at 2, 6, 10, 14, 18 and 22 ns capture D = 0 1 1 0 1 0. CLK then stays low
* for thold with D at 1, and high for thold while D falls to 0 halfway.
.param t1={2*tper + thold + 2n}
VCLK clk_source 0 pwl 0 0 2n 0 {2n + tedge} {vdd} 4n {vdd} {4n + tedge} 0
+ 6n 0 {6n + tedge} {vdd} 8n {vdd} {8n + tedge} 0
+ 10n 0 {10n + tedge} {vdd} 12n {vdd} {12n + tedge} 0
+ 14n 0 {14n + tedge} {vdd} 16n {vdd} {16n + tedge} 0
+ 18n 0 {18n + tedge} {vdd} 20n {vdd} {20n + tedge} 0
+ 22n 0 {22n + tedge} {vdd} 24n {vdd} {24n + tedge} 0
+ {24n + thold} 0 {24n + thold + tedge} {vdd}
VD d_source 0 pwl 0 0 4n 0 {4n + tedge} {vdd} 12n {vdd} {12n + tedge} 0
+ 16n 0 {16n + tedge} {vdd} 20n {vdd} {20n + tedge} 0 24n 0 {24n + tedge} {vdd}
+ {24n + 1.5*thold} {vdd} {24n + 1.5*thold + tedge} 0

* pin drivers
XCLKBUF_REG clk_reg clk_source vdd_buf 0 sg13g2_buf_2
XCLKBUF_KIT clk_kit clk_source vdd_buf 0 sg13g2_buf_2
XDBUF_REG d_reg d_source vdd_buf 0 sg13g2_buf_1
XDBUF_KIT d_kit d_source vdd_buf 0 sg13g2_buf_1

* sleep registers
XREG1 d_reg clk_reg q1_reg qn1_reg vdd_reg 0 sonde_sleep_register
XREG2 q1_reg clk_reg q2_reg qn2_reg vdd_reg 0 sonde_sleep_register

* kit flip-flops
XKIT1 q1_kit qn1_kit clk_kit d_kit vdd_kit vdd_kit 0 sg13g2_dfrbp_1
XKIT2 q2_kit qn2_kit clk_kit q1_kit vdd_kit vdd_kit 0 sg13g2_dfrbp_1

* loads as in the sleep control
XLOAD_BUF1_REG load_buf1_reg q1_reg vdd_buf 0 sg13g2_buf_2
XLOAD_NOR1_REG load_nor1_reg q1_reg 0 vdd_buf 0 sg13g2_nor2_1
XLOAD_BUF2_REG load_buf2_reg q2_reg vdd_buf 0 sg13g2_buf_2
XLOAD_NOR2_REG load_nor2_reg q2_reg 0 vdd_buf 0 sg13g2_nor2_1
XLOAD_BUF1_KIT load_buf1_kit q1_kit vdd_buf 0 sg13g2_buf_2
XLOAD_NOR1_KIT load_nor1_kit q1_kit 0 vdd_buf 0 sg13g2_nor2_1
XLOAD_BUF2_KIT load_buf2_kit q2_kit vdd_buf 0 sg13g2_buf_2
XLOAD_NOR2_KIT load_nor2_kit q2_kit 0 vdd_buf 0 sg13g2_nor2_1
CQN1_REG qn1_reg 0 3f
CQN2_REG qn2_reg 0 3f
CQN1_KIT qn1_kit 0 3f
CQN2_KIT qn2_kit 0 3f

.option trtol=1 method=gear
.tran 5p {24n + 2*thold + 4n} 0 0.2n

* clock to Q, first register rising at edges 2 and 5, falling at 4 and 6
.meas tran clkq1_rise_a trig v(clk_reg) val={vdd/2} rise=2 targ v(q1_reg) val={vdd/2} rise=1 td=5n
.meas tran clkq1_rise_b trig v(clk_reg) val={vdd/2} rise=5 targ v(q1_reg) val={vdd/2} rise=1 td=17n
.meas tran clkq1_fall_a trig v(clk_reg) val={vdd/2} rise=4 targ v(q1_reg) val={vdd/2} fall=1 td=13n
.meas tran clkq1_fall_b trig v(clk_reg) val={vdd/2} rise=6 targ v(q1_reg) val={vdd/2} fall=1 td=21n

* clock to Q, second register rising at edges 3 and 6, falling at 5
.meas tran clkq2_rise_a trig v(clk_reg) val={vdd/2} rise=3 targ v(q2_reg) val={vdd/2} rise=1 td=9n
.meas tran clkq2_rise_b trig v(clk_reg) val={vdd/2} rise=6 targ v(q2_reg) val={vdd/2} rise=1 td=21n
.meas tran clkq2_fall_a trig v(clk_reg) val={vdd/2} rise=5 targ v(q2_reg) val={vdd/2} fall=1 td=17n

* clock to QN, first register
.meas tran clkqn1_rise trig v(clk_reg) val={vdd/2} rise=4 targ v(qn1_reg) val={vdd/2} rise=1 td=13n
.meas tran clkqn1_fall trig v(clk_reg) val={vdd/2} rise=5 targ v(qn1_reg) val={vdd/2} fall=1 td=17n

* kit flip-flop, same edges
.meas tran kit_clkq1_rise_a trig v(clk_kit) val={vdd/2} rise=2 targ v(q1_kit) val={vdd/2} rise=1 td=5n
.meas tran kit_clkq1_rise_b trig v(clk_kit) val={vdd/2} rise=5 targ v(q1_kit) val={vdd/2} rise=1 td=17n
.meas tran kit_clkq1_fall_a trig v(clk_kit) val={vdd/2} rise=4 targ v(q1_kit) val={vdd/2} fall=1 td=13n
.meas tran kit_clkq1_fall_b trig v(clk_kit) val={vdd/2} rise=6 targ v(q1_kit) val={vdd/2} fall=1 td=21n
.meas tran kit_clkq2_rise_a trig v(clk_kit) val={vdd/2} rise=3 targ v(q2_kit) val={vdd/2} rise=1 td=9n
.meas tran kit_clkq2_fall_a trig v(clk_kit) val={vdd/2} rise=5 targ v(q2_kit) val={vdd/2} fall=1 td=17n

* captured values 1.9 ns after each edge and at the end of each hold
.meas tran q1_e1 find v(q1_reg) at=3.9n
.meas tran q1_e2 find v(q1_reg) at=7.9n
.meas tran q1_e3 find v(q1_reg) at=11.9n
.meas tran q1_e4 find v(q1_reg) at=15.9n
.meas tran q1_e5 find v(q1_reg) at=19.9n
.meas tran q1_e6 find v(q1_reg) at=23.9n
.meas tran q2_e2 find v(q2_reg) at=7.9n
.meas tran q2_e3 find v(q2_reg) at=11.9n
.meas tran q2_e4 find v(q2_reg) at=15.9n
.meas tran q2_e5 find v(q2_reg) at=19.9n
.meas tran q2_e6 find v(q2_reg) at=23.9n
.meas tran q1_low_hold find v(q1_reg) at={24n + thold}
.meas tran q2_low_hold find v(q2_reg) at={24n + thold}
.meas tran q1_high_hold find v(q1_reg) at={24n + 2*thold}
.meas tran q2_high_hold find v(q2_reg) at={24n + 2*thold}
.meas tran qn1_high_hold find v(qn1_reg) at={24n + 2*thold}

* count the wrong values, each against the rail it should sit at
.param hi={0.9*vdd} lo={0.1*vdd}
.meas tran errors param='(q1_e1 > lo) + (q1_e2 < hi) + (q1_e3 < hi) + (q1_e4 > lo) + (q1_e5 < hi) + (q1_e6 > lo)
+ + (q2_e2 > lo) + (q2_e3 < hi) + (q2_e4 < hi) + (q2_e5 > lo) + (q2_e6 < hi)
+ + (q1_low_hold > lo) + (q2_low_hold < hi) + (q1_high_hold < hi) + (q2_high_hold > lo) + (qn1_high_hold > lo)'

.end
