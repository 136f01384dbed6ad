* sonde-ram sleep register setup and hold trial

* CLK rises at 2 ns and at 6 ns. D starts at start_level, so the first edge stores it, moves
* to the other level at 6 ns + tchange and comes back at 6 ns + treturn. The trial passes when
* the second edge stores the other level within 10% of the reference register's clock to Q.
* The reference register sees the same D with 2 ns of setup and 2 ns of hold.
.param start_level=0
.param tchange=-2n
.param treturn=2n
.param tedge=0.1n

* supplies
VREG vdd_reg 0 {vdd}
VBUF vdd_buf 0 {vdd}

* CLK and D sources
.param dstart={start_level*vdd}
.param dother={(1 - start_level)*vdd}
VCLK clk_source 0 pwl 0 0 2n 0 {2n + tedge} {vdd} 4n {vdd} {4n + tedge} 0 6n 0 {6n + tedge} {vdd}
VD d_source 0 pwl 0 {dstart} {6n + tchange} {dstart} {6n + tchange + tedge} {dother}
+ {6n + treturn} {dother} {6n + treturn + tedge} {dstart}
VDREF dref_source 0 pwl 0 {dstart} 4n {dstart} {4n + tedge} {dother} 8n {dother} {8n + tedge} {dstart}

* pin drivers
XCLKBUF clk clk_source vdd_buf 0 sg13g2_buf_2
XDBUF d d_source vdd_buf 0 sg13g2_buf_1
XDREFBUF dref dref_source vdd_buf 0 sg13g2_buf_1

* register under trial and reference
XREG d clk q qn vdd_reg 0 sonde_sleep_register
XREF dref clk qref qnref vdd_reg 0 sonde_sleep_register

* loads as in the sleep control
XLOAD_BUF load_buf q vdd_buf 0 sg13g2_buf_2
XLOAD_NOR load_nor q 0 vdd_buf 0 sg13g2_nor2_1
XLOAD_BUF_REF load_buf_ref qref vdd_buf 0 sg13g2_buf_2
XLOAD_NOR_REF load_nor_ref qref 0 vdd_buf 0 sg13g2_nor2_1
CQN qn 0 3f
CQN_REF qnref 0 3f

.option trtol=1 method=gear
.tran 2p 9.5n 0 20p

* edge times at the pins
.meas tran t_clk when v(clk)={vdd/2} rise=2
.meas tran t_q_ref when v(qref)={vdd/2} cross=last
.meas tran t_q when v(q)={vdd/2} cross=last
.meas tran t_d_change when v(d)={vdd/2} cross=1
.meas tran t_d_return when v(d)={vdd/2} cross=2
.meas tran q_first find v(q) at=5.9n
.meas tran q_end find v(q) at=9.5n

* trial figures
.meas tran clkq_ref param='t_q_ref - t_clk'
.meas tran clkq param='t_q - t_clk'
.meas tran setup param='t_clk - t_d_change'
.meas tran hold param='t_d_return - t_clk'
.meas tran stored_first param='abs(q_first - dstart) < 0.1*vdd'
.meas tran stored_end param='abs(q_end - dother) < 0.1*vdd'
.meas tran pass param='stored_first * stored_end * (clkq < 1.1*clkq_ref)'

.end
