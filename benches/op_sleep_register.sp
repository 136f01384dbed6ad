* sonde-ram sleep register leakage

* Each instance has its own supply meter and no load on Q or QN. The states are set with
* .nodeset and read back, because a latch left by a failed operating point sits anywhere.

* inputs
VCLK_LOW clk_low 0 0
VCLK_HIGH clk_high 0 {vdd}
VD_LOW d_low 0 0
VD_HIGH d_high 0 {vdd}

* sleep register, D equal to Q
VREG_Q0_C0 vdd_reg_q0_c0 0 {vdd}
VREG_Q1_C0 vdd_reg_q1_c0 0 {vdd}
VREG_Q0_C1 vdd_reg_q0_c1 0 {vdd}
VREG_Q1_C1 vdd_reg_q1_c1 0 {vdd}
XREG_Q0_C0 d_low clk_low q_reg_q0_c0 qn_reg_q0_c0 vdd_reg_q0_c0 0 sonde_sleep_register
XREG_Q1_C0 d_high clk_low q_reg_q1_c0 qn_reg_q1_c0 vdd_reg_q1_c0 0 sonde_sleep_register
XREG_Q0_C1 d_low clk_high q_reg_q0_c1 qn_reg_q0_c1 vdd_reg_q0_c1 0 sonde_sleep_register
XREG_Q1_C1 d_high clk_high q_reg_q1_c1 qn_reg_q1_c1 vdd_reg_q1_c1 0 sonde_sleep_register

* sleep register, D opposite to Q with CLK high
VREG_Q0_C1_DX vdd_reg_q0_c1_dx 0 {vdd}
VREG_Q1_C1_DX vdd_reg_q1_c1_dx 0 {vdd}
XREG_Q0_C1_DX d_high clk_high q_reg_q0_c1_dx qn_reg_q0_c1_dx vdd_reg_q0_c1_dx 0 sonde_sleep_register
XREG_Q1_C1_DX d_low clk_high q_reg_q1_c1_dx qn_reg_q1_c1_dx vdd_reg_q1_c1_dx 0 sonde_sleep_register

* kit flip-flop, D equal to Q, reset off
VKIT_Q0_C0 vdd_kit_q0_c0 0 {vdd}
VKIT_Q1_C0 vdd_kit_q1_c0 0 {vdd}
VKIT_Q0_C1 vdd_kit_q0_c1 0 {vdd}
VKIT_Q1_C1 vdd_kit_q1_c1 0 {vdd}
XKIT_Q0_C0 q_kit_q0_c0 qn_kit_q0_c0 clk_low d_low vdd_kit_q0_c0 vdd_kit_q0_c0 0 sg13g2_dfrbp_1
XKIT_Q1_C0 q_kit_q1_c0 qn_kit_q1_c0 clk_low d_high vdd_kit_q1_c0 vdd_kit_q1_c0 0 sg13g2_dfrbp_1
XKIT_Q0_C1 q_kit_q0_c1 qn_kit_q0_c1 clk_high d_low vdd_kit_q0_c1 vdd_kit_q0_c1 0 sg13g2_dfrbp_1
XKIT_Q1_C1 q_kit_q1_c1 qn_kit_q1_c1 clk_high d_high vdd_kit_q1_c1 vdd_kit_q1_c1 0 sg13g2_dfrbp_1

* stored states
.nodeset v(xreg_q0_c0.master)={vdd} v(xreg_q0_c0.master_b)=0 v(xreg_q0_c0.slave)={vdd}
.nodeset v(xreg_q1_c0.master)=0 v(xreg_q1_c0.master_b)={vdd} v(xreg_q1_c0.slave)=0
.nodeset v(xreg_q0_c1.master)={vdd} v(xreg_q0_c1.master_b)=0 v(xreg_q0_c1.slave)={vdd}
.nodeset v(xreg_q1_c1.master)=0 v(xreg_q1_c1.master_b)={vdd} v(xreg_q1_c1.slave)=0
.nodeset v(xreg_q0_c1_dx.master)={vdd} v(xreg_q0_c1_dx.master_b)=0 v(xreg_q0_c1_dx.slave)={vdd}
.nodeset v(xreg_q1_c1_dx.master)=0 v(xreg_q1_c1_dx.master_b)={vdd} v(xreg_q1_c1_dx.slave)=0
.nodeset v(xkit_q0_c0.net6)={vdd} v(xkit_q0_c0.net4)=0 v(xkit_q0_c0.net5)=0
.nodeset v(xkit_q1_c0.net6)=0 v(xkit_q1_c0.net4)={vdd} v(xkit_q1_c0.net5)={vdd}
.nodeset v(xkit_q0_c1.net6)={vdd} v(xkit_q0_c1.net4)=0 v(xkit_q0_c1.net5)=0
.nodeset v(xkit_q1_c1.net6)=0 v(xkit_q1_c1.net4)={vdd} v(xkit_q1_c1.net5)={vdd}

.control
op

* leakage in nA and the Q read back
foreach cell reg_q0_c0 reg_q1_c0 reg_q0_c1 reg_q1_c1 reg_q0_c1_dx reg_q1_c1_dx kit_q0_c0 kit_q1_c0 kit_q0_c1 kit_q1_c1
  let leak = -1e9 * i(v$cell)
  echo leak_{$cell}_na = $&leak
  let level = v(q_$cell)
  echo q_$cell = $&level
end
.endc

.end
