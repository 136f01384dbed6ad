* sonde-ram sense enable delay chain

.subckt sonde_delay_chain_stage in out vdd vss
* long channels give about 0.3 ns a stage at tt with few devices, since every device costs simulation time
XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* gate load, drain and source at VSS
XMC vss out vss vss sg13_lv_nmos w=0.65u l=0.5u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
.ends sonde_delay_chain_stage

.subckt sonde_delay_chain clk early late vdd vss
* early tap, after the address flops and the decoder have settled at ss
XSTAGE1 clk n1 vdd vss sonde_delay_chain_stage
XSTAGE2 n1 early vdd vss sonde_delay_chain_stage

* last tap, once the slowest read port has pulled RBL well below REF
XSTAGE3 early n3 vdd vss sonde_delay_chain_stage
XSTAGE4 n3 late vdd vss sonde_delay_chain_stage
.ends sonde_delay_chain
