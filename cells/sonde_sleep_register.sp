* sonde-ram sleep register

* Leakage at ff, 85 C, 1.32 V sets every size off the clock-to-Q path. A longer channel cuts the
* off current of a 0.15 um PMOS from 0.70 nA at 0.13 um to 0.12 nA at 0.5 um but raises the NMOS
* off current, so every NMOS stays at 0.13 um. An NMOS 0.2 um wide leaks 0.42 nA against 0.53 nA at
* the 0.15 um minimum, so 0.2 um is the narrowest used. Diffusions are 0.34 um long on each side,
* as in the kit's cells.

.subckt sonde_sleep_register d clk q qn vdd vss
* clock inverter
* 0.5 um pulls CLK_B down 40 ps after CLK at ss, -40 C, so the slave opens early
XCLKN clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* CLK_B rising only opens the master, so a long channel trades speed for leakage
XCLKP clk_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* master input, open while CLK is low
* smallest devices, because D has 2 ns of setup
XINPD in_p d vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XINPC master clk in_p vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XINNC master clk_b in_n vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XINND in_n d vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* master inverter
* off the clock-to-Q path, so the PMOS takes the longest channel
XMIN master_b master vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMIP master_b master vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* master keeper, on while CLK is high
* The clocked PMOS has 0.25 um rather than 0.5 um to halve its load on CLK_B.
XMKPD keep_master_p master_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKPC master clk_b keep_master_p vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKNC master clk keep_master_n vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMKND keep_master_n master_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* slave input, open while CLK is high
* The PMOS stack sets the falling clock-to-Q: at 0.3 um and 0.13 um it took 0.33 ns at ss,
* -40 C. 0.7 um at 0.18 um drives more and leaks less than 0.3 um at 0.13 um.
XSLPD slave_p master_b vdd vdd sg13_lv_pmos w=0.7u l=0.18u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XSLPC slave clk_b slave_p vdd sg13_lv_pmos w=0.7u l=0.18u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
* 0.3 um, since the NMOS stack sees CLK directly and drives the slave down in 80 ps
XSLNC slave clk slave_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSLND slave_n master_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Q driver
* sized for 6 fF of load (buf_2 and nor2_1 inputs) within 0.3 ns at ss, -40 C
XQN q slave vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQP q slave vdd vdd sg13_lv_pmos w=0.8u l=0.18u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* slave keeper, on while CLK is low
* The keeper takes Q rather than an inverter of its own, which saves one leaking inverter. Q must
* therefore drive gates only, because a load that pulls Q while CLK is low writes the slave.
XSKPD keep_slave_p q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSKPC slave clk keep_slave_p vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSKNC slave clk_b keep_slave_n vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XSKND keep_slave_n q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* QN driver
* smallest devices, one gate load on Q
XQBN qn q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XQBP qn q vdd vdd sg13_lv_pmos w=0.2u l=0.25u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends sonde_sleep_register
