* sonde-ram sleep control

.subckt sonde_sleep_control clk sleep clk_int sleep_r hold pch_b vdd vss
* SLEEP registers
* Both stay on VDD and take CLK from the pin, since the periphery's clock buffer is on VDDP. The
* second register holds the enables low through the first cycle after wake, while the VDDP
* registers come up in any state and capture their first command.
* The project's own register leaks 3.9 nA at ff, 85 C, 1.32 V against 32 nA for sg13g2_dfrbp_1.
XFSLEEP sleep clk sleep_q sleep_qn vdd vss sonde_sleep_register
XFSLEEPLATE sleep_q clk sleep_late sleep_late_n vdd vss sonde_sleep_register
XAWAKE awake sleep_q sleep_late vdd vss sg13g2_nor2_1
XHOLD hold awake vdd vss sg13g2_inv_1

* header, clamp, discharge and write driver gates
* buf_2 leaks half as much as buf_4 in sleep, and its slower edge into the periphery header's
* gate (about 0.5 pF, estimated from its area) softens the inrush at wake. SLEEP_R also holds the write bitlines low in sleep.
XSLEEPBUF sleep_r sleep_q vdd vss sg13g2_buf_2

* precharge, off while asleep
* On VDD so that PCH_B stays high in sleep. A low PCH_B would open the REF precharge device from
* VREF into the discharged REF node.
XPCH pch_n clk_int sleep_q vdd vss sg13g2_or2_1
* buf_2 for the 33 precharge gates of 1 um, since it leaks half as much as buf_4 in sleep
XPCHBUF pch_b pch_n vdd vss sg13g2_buf_2
.ends sonde_sleep_control
