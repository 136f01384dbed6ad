* sonde-ram control

.subckt sonde_control_sae det late rwlen tsel_q tsel_qn sae vdd vss
* Each source is enabled by RWLEN before it can rise, so DET reaches SAE through two NAND2 and the
* buf_8 that drives the 16 sense amplifiers' tails and resets. SAE falls with RWLEN when CLK falls.
XREPEN replica_en rwlen tsel_qn vdd vss sg13g2_and2_1
XCHAINEN chain_en rwlen tsel_q vdd vss sg13g2_and2_1
* NAND2 of twice the drive, since DET's path is the one that times the read
XREPNAND replica_b det replica_en vdd vss sg13g2_nand2_2
XCHAINNAND chain_b late chain_en vdd vss sg13g2_nand2_1
XSOURCE source replica_b chain_b vdd vss sg13g2_nand2_2
XSAEBUF sae source vdd vss sg13g2_buf_8
.ends sonde_control_sae

.subckt sonde_control clk en we tsel a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ early late det clk_chain
+ ra0 ra0_b ra1 ra1_b ra2 ra2_b ra3 ra3_b
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ dq_b0 dq_b1 dq_b2 dq_b3 dq_b4 dq_b5 dq_b6 dq_b7 dq_b8 dq_b9 dq_b10 dq_b11 dq_b12 dq_b13 dq_b14 dq_b15
+ hold rwlen wwlen sae clk_int vdd vss

* clock tree
* buf_4, since the write data registers take their clock from the clock gate
XCLKBUF clk_int clk vdd vss sg13g2_buf_4
XCLKCHAIN clk_chain clk_int vdd vss sg13g2_buf_2

* command and address registers
XFEN en_q en_qn clk_int en vdd vdd vss sg13g2_dfrbp_1
XFWE we_q we_qn clk_int we vdd vdd vss sg13g2_dfrbp_1
XFA0 ra0 ra0_b clk_int a0 vdd vdd vss sg13g2_dfrbp_1
XFA1 ra1 ra1_b clk_int a1 vdd vdd vss sg13g2_dfrbp_1
XFA2 ra2 ra2_b clk_int a2 vdd vdd vss sg13g2_dfrbp_1
XFA3 ra3 ra3_b clk_int a3 vdd vdd vss sg13g2_dfrbp_1

* SAE source: the replica detector, or the delay chain's last tap with TSEL high
XFTSEL tsel_q tsel_qn clk_int tsel vdd vdd vss sg13g2_dfrbp_1

* write data registers
* Clock them only at an edge that registers a write, so D and the write drivers' inputs hold
* through reads and idle cycles. The gate latches EN and WE while CLK is low.
XDGATE d_gate en we vdd vss sg13g2_and2_1
XDCLKGATE clk_d clk_int d_gate vdd vss sg13g2_lgcp_1
XFD0 dq0 dq_b0 clk_d d0 vdd vdd vss sg13g2_dfrbp_1
XFD1 dq1 dq_b1 clk_d d1 vdd vdd vss sg13g2_dfrbp_1
XFD2 dq2 dq_b2 clk_d d2 vdd vdd vss sg13g2_dfrbp_1
XFD3 dq3 dq_b3 clk_d d3 vdd vdd vss sg13g2_dfrbp_1
XFD4 dq4 dq_b4 clk_d d4 vdd vdd vss sg13g2_dfrbp_1
XFD5 dq5 dq_b5 clk_d d5 vdd vdd vss sg13g2_dfrbp_1
XFD6 dq6 dq_b6 clk_d d6 vdd vdd vss sg13g2_dfrbp_1
XFD7 dq7 dq_b7 clk_d d7 vdd vdd vss sg13g2_dfrbp_1
XFD8 dq8 dq_b8 clk_d d8 vdd vdd vss sg13g2_dfrbp_1
XFD9 dq9 dq_b9 clk_d d9 vdd vdd vss sg13g2_dfrbp_1
XFD10 dq10 dq_b10 clk_d d10 vdd vdd vss sg13g2_dfrbp_1
XFD11 dq11 dq_b11 clk_d d11 vdd vdd vss sg13g2_dfrbp_1
XFD12 dq12 dq_b12 clk_d d12 vdd vdd vss sg13g2_dfrbp_1
XFD13 dq13 dq_b13 clk_d d13 vdd vdd vss sg13g2_dfrbp_1
XFD14 dq14 dq_b14 clk_d d14 vdd vdd vss sg13g2_dfrbp_1
XFD15 dq15 dq_b15 clk_d d15 vdd vdd vss sg13g2_dfrbp_1

* read and write enables, held low in sleep and in the first cycle after wake
XRDEN rden en_qn we_q hold vdd vss sg13g2_nor3_1
XWREN wren en_qn we_qn hold vdd vss sg13g2_nor3_1

* wordline enables follow CLK only after the early tap, once the address has settled
XRWLEN rwlen_n clk_int early rden vdd vss sg13g2_and3_1
XRWLENBUF rwlen rwlen_n vdd vss sg13g2_buf_4
XWWLEN wwlen_n clk_int early wren vdd vss sg13g2_and3_1
XWWLENBUF wwlen wwlen_n vdd vss sg13g2_buf_4

* sense enable in read cycles only
XSENSE det late rwlen tsel_q tsel_qn sae vdd vss sonde_control_sae
.ends sonde_control
