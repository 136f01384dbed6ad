* sonde-ram sense amplifier offset testbench

* wire loads, replaced by the extracted values
.param c_rbl_wire=3.9f
.param c_ref_wire=3.9f

* cycle
.param tper=20n
.param tsae=1.5n
.param dsense=60m

* trial start
* The first run starts with the column discharged and simulates three reads. Each bisection
* trial then starts from an operating point with the column precharged (settled = 1), so CLK can
* rise after 1 ns. The tail node then starts at its idle level, as in a read after idle cycles.
.param settled=0
.param tfirst={settled ? 1n : tper/2}

* supplies, the sense amplifier's own for its energy
VDD vdd 0 {vdd}
VSS vss 0 0
VDDSA vdd_sa 0 {vdd}

* reference through 1 kOhm of poly, with the top-level decoupling
VREF vref_source 0 {vdd - 0.12}
XRREF vref_source vref 0 rppd w=0.5e-6 l=2e-6
XCREF vref vss cap_cmim w=25.8u l=25.8u

* RBL precharge supply
* VPRE sets the input difference of a bisection trial. In the first run VSTEP lowers it by
* 2 dsense for the second of three reads, after any bisection trial has ended.
VPRE vpre_dc 0 {vdd - 0.12 + dsense}
VSTEP vpre vpre_dc PWL(0 0 {tper + 2n} 0 {tper + 3n} {-2*dsense} {2*tper + 2n} {-2*dsense} {2*tper + 3n} 0)

* clock and sense enable
VCLK clk_source 0 PULSE(0 {vdd} {tfirst} 100p 100p {tper/2 - 100p} {tper})
RCLK clk_source clk_in 100
XCLKBUF pch_b clk_in vdd vss sg13g2_buf_1
VSAE sae_source 0 PULSE(0 {vdd} {tfirst + tsae} 100p 100p {tper/2 - tsae - 100p} {tper})
RSAE sae_source sae_in 100
XSAEBUF sae sae_in vdd vss sg13g2_buf_1

* column under test
XPRE rbl ref vref pch_b vss vpre vdd vss sonde_precharge
XSA rbl ref sae q vdd_sa vdd_sa vss sonde_sense_amp
XQBUF q_out q vdd vss sg13g2_buf_1

* RBL load: the read ports of 16 cells, wordlines low, alternate data
* The rest of each cell holds fixed levels here and would only cost simulation time, so the
* two read-port devices of sonde_bitcell are repeated as they stand in the cell. A unit test
* keeps them equal to the cell's.
XRDQB0 rx0 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL0 rbl vss rx0 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB1 rx1 vss vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL1 rbl vss rx1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB2 rx2 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL2 rbl vss rx2 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB3 rx3 vss vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL3 rbl vss rx3 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB4 rx4 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL4 rbl vss rx4 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB5 rx5 vss vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL5 rbl vss rx5 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB6 rx6 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL6 rbl vss rx6 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB7 rx7 vss vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL7 rbl vss rx7 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB8 rx8 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL8 rbl vss rx8 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB9 rx9 vss vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL9 rbl vss rx9 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB10 rx10 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL10 rbl vss rx10 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB11 rx11 vss vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL11 rbl vss rx11 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB12 rx12 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL12 rbl vss rx12 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB13 rx13 vss vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL13 rbl vss rx13 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB14 rx14 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL14 rbl vss rx14 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u
XRDQB15 rx15 vss vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.027p as=0.285p pd=0.48u ps=2.26u
XRDWL15 rbl vss rx15 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.027p pd=1.28u ps=0.48u

* wire loads
* Plain capacitors, because the extracted wire capacitance does not scale at the cap corners.
CRBLWIRE rbl vss {c_rbl_wire}
CREFWIRE ref vss {c_ref_wire}

* initial state
* The first run starts with RBL fully discharged, as after a read of 0, and REF 0.3 V low, more
* than a kickback leaves, so its first precharge shows the settling of both. VREF is held at its
* source level in the operating point, because the precharge is already on there.
.ic v(rbl)={settled ? vdd - 0.12 : 0} v(ref)={settled ? vdd - 0.12 : vdd - 0.42}
.ic v(vref)={vdd - 0.12} v(q)=0 v(xsa.qb)={vdd}

* A guess at the sense amplifier's reset state saves most of the operating point's iterations.
.nodeset v(xsa.tail)={vdd - 0.45} v(xsa.dp)={vdd} v(xsa.dn)={vdd} v(xsa.outa)={vdd} v(xsa.outb)={vdd}

.option trtol=1 method=gear noinit

.control
save v(vdd) v(vref_source) v(vpre) v(clk_source) v(rbl) v(ref) v(pch_b) v(sae) v(q) v(xsa.outa) v(xsa.outb)
save i(vddsa)

* run three reads, 1, 0 and 1, as in the macro
tran 10p 70n 0 0.5n
let vsup = v(vdd)[0]
let half = vsup/2
let high = 0.8*vsup
let start = 0.05*vsup
let tend = time[length(time) - 1]
let vref_level = v(vref_source)[0]
let dhigh = v(vpre)[0] - vref_level

* measure the first precharge to 2 mV, up to the clock edge
meas tran t_edge when v(clk_source)=$&start rise=1
let level = v(vpre)[0] - 2e-3
meas tran t_rbl when v(rbl)=$&level rise=last from=0 to=$&t_edge
let level = v(vref_source)[0] - 2e-3
meas tran t_ref when v(ref)=$&level rise=last from=0 to=$&t_edge
let rbl_settle_ns = t_rbl*1e9
let ref_settle_ns = t_ref*1e9

* measure the sense delay and kickback of the reads that follow a read
meas tran t_sae_low when v(sae)=$&half rise=2
meas tran t_sae_high when v(sae)=$&half rise=3
meas tran t_q_fall when v(q)=$&half fall=1
meas tran t_q_rise when v(q)=$&half rise=2
let sense_fall_ns = (t_q_fall - t_sae_low)*1e9
let sense_rise_ns = (t_q_rise - t_sae_high)*1e9
meas tran t_start_low when v(sae)=$&start rise=2
meas tran t_start_high when v(sae)=$&start rise=3
meas tran rbl_before_low find v(rbl) at=$&t_start_low
meas tran ref_before_low find v(ref) at=$&t_start_low
meas tran rbl_before_high find v(rbl) at=$&t_start_high
meas tran ref_before_high find v(ref) at=$&t_start_high
meas tran rbl_regen_low find v(rbl) when v(xsa.outb)=$&high fall=1 from=$&t_start_low
meas tran ref_regen_low find v(ref) when v(xsa.outb)=$&high fall=1 from=$&t_start_low
meas tran rbl_regen_high find v(rbl) when v(xsa.outa)=$&high fall=1 from=$&t_start_high
meas tran ref_regen_high find v(ref) when v(xsa.outa)=$&high fall=1 from=$&t_start_high

* Kickback is averaged over both reads, which cancels the part that follows the input.
let kick_rbl_mv = 500*(rbl_regen_low - rbl_before_low + rbl_regen_high - rbl_before_high)
let kick_ref_mv = 500*(ref_regen_low - ref_before_low + ref_regen_high - ref_before_high)
let kick_diff_mv = kick_rbl_mv - kick_ref_mv

* take the energy of one read and its reset from the last two cycles
meas tran t_read_low when v(pch_b)=$&half rise=2
meas tran charge integ i(vddsa) from=$&t_read_low to=$&tend
let sa_energy_fj = -0.5e15*charge*vsup
print rbl_settle_ns ref_settle_ns sense_fall_ns sense_rise_ns
print kick_rbl_mv kick_ref_mv kick_diff_mv sa_energy_fj

* bisect the input difference between the levels of the reads
* Nine halvings of 120 mV leave 0.23 mV. Values that must outlive a trial's plot are kept as
* shell variables, and each trial only alters VPRE, so the sample keeps its mismatch.
set hi = "$&dhigh"
let dlow = -dhigh
set lo = "$&dlow"
set vsup = "$&vsup"
set vref_level = "$&vref_level"
alterparam settled = 1
reset
repeat 9
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  let level = $vref_level + $mid
  alter vpre dc = $&level
  tran 10p 10.5n 0 0.5n
  let last = length(v(q)) - 1

  * rerun an undecided trial with short steps
  * Gear's long steps can hold the latch balanced when the input lies within microvolts of the
  * switching point, although the circuit leaves that balance in tens of picoseconds.
  if abs(v(xsa.outb)[last] - v(xsa.outa)[last]) lt $vsup/2
    echo note: trial at $mid V undecided with 0.5 ns steps and run again with 20 ps steps
    tran 10p 10.5n 0 20p
    let last = length(v(q)) - 1
    if abs(v(xsa.outb)[last] - v(xsa.outa)[last]) lt $vsup/2
      echo error: no decision at an input of $mid V
    end
  end
  if v(q)[last] gt $vsup/2
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let offset_mv = 500*($lo + $hi)
print offset_mv
.endc

.end
