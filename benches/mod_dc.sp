* Livaro whole modulator, supply ramp and DC input at 1/8 of full scale
.include cells/values.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/sh.spice
.include cells/rctune.spice
.include cells/livaro.spice
.include benches/fsm_bridge.inc
.param trst=1.2u vdc=0.125
.include benches/bench_common.inc

* start the clock on its usual edges three cycles before the reset release; this
* later definition replaces the common one
.param clock_start={1n+74*tclk}

* supply ramp from zero over 1 us
vsupply vsup 0 pwl(0 0 1u {vdd})
rsupply vsup vdd 0.05

* DC source, 100 ohm a side, common mode VDD/2
einp inp_src 0 vdd 0 0.5
einn inn_src 0 vdd 0 0.5
vinp inp_off inp_src {vdc/2}
vinn inn_off inn_src {-vdc/2}
rinp inp_off inp 100
rinn inn_off inn 100

xdut vdd 0 inp inn clk iref vcm d2 d1 d0 q2 q1 q0
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ half cal rst1 rst2 dump rc_start rc2 rc1 rc0 rc_cmp livaro

.save v(q0) v(q1) v(q2) v(rst1) v(done) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.yp) v(xdut.yn) i(vsupply)
+ i(vclock)
+ v(xdut.xsh.op) v(xdut.xsh.on) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
* Trapezoidal integration with a little damping (xmu 0.4) and a 3 ns step cap. ngspice
* lowers the truncation factor to 1 for the whole circuit when the logic's XSPICE
* devices are present; xtrtol in the control section sets it to 2 (see the design
* failures under "Testbench time" for what 2, 3 and 4 did to the trip points)
.options method=trap xmu=0.4 chgtol=1e-13 klu
* the stop time covers 200 cycles of calibration; the control section ends the run
.tran 1n {trst+421*tclk} 0 3n
.csparam trst={trst}

.control
set num_threads=1
set xtrtol=2

* End the run 201 cycles after the calibration release
stop when time > $&trst
run
let release_level = v(vdd)[length(time) - 1] / 2
delete all
stop when v(rst1) lt $&release_level
resume
let t_last = time[length(time) - 1] + 201 * 15.625n
delete all
stop when time > $&t_last
resume

meas tran vdd_seen find v(vdd) at=1.1u
let half_rail = vdd_seen / 2
meas tran t_release when v(rst1)=$&half_rail fall=1
let t_end = t_release + 200 * 15.625e-9

* supply power while converting
meas tran idd_avg avg i(vsupply) from=$&t_release to=$&t_end
let power_mw = -idd_avg * vdd_seen * 1e3
print power_mw

* charge the clock source gives the IP and the logic over one rising edge, 100 cycles
* after the release, as an input capacitance at VDD
let edge_count = floor((t_release + 100 * 15.625n - 1n) / 15.625n)
let t_edge = 1n + edge_count * 15.625n
let t_edge_end = t_edge + 7.5n
meas tran clk_charge integ i(vclock) from=$&t_edge to=$&t_edge_end
let clk_cap_ff = abs(clk_charge) / vdd_seen * 1e15
print clk_cap_ff

* integrators at VCM at the release (R5) and summing-node common mode over every code (R6)
let x1_diff = v(xdut.x1p) - v(xdut.x1n)
let y_diff = v(xdut.yp) - v(xdut.yn)
meas tran x1_release find x1_diff at=$&t_release
meas tran y_release find y_diff at=$&t_release
let x1_release_mv = x1_release * 1e3
let y_release_mv = y_release * 1e3
print x1_release_mv y_release_mv

* INT1's input offset, read across its summing nodes while the reset switches close
* its op-amp around itself, 2 ns before the release
let sum1_diff = v(xdut.s1p) - v(xdut.s1n)
let t_reset = t_release - 2n
meas tran sum1_reset find sum1_diff at=$&t_reset
let int1_offset_mv = sum1_reset * 1e3
print int1_offset_mv
let sum1_cm = (v(xdut.s1p) + v(xdut.s1n)) / 2 - half_rail
let sum2_cm = (v(xdut.s2p) + v(xdut.s2n)) / 2 - half_rail
meas tran sum1_cm_lo min sum1_cm from=$&t_release to=$&t_end
meas tran sum1_cm_hi max sum1_cm from=$&t_release to=$&t_end
meas tran sum2_cm_lo min sum2_cm from=$&t_release to=$&t_end
meas tran sum2_cm_hi max sum2_cm from=$&t_release to=$&t_end
let sum1_cm_lo_mv = sum1_cm_lo * 1e3
let sum1_cm_hi_mv = sum1_cm_hi * 1e3
let sum2_cm_lo_mv = sum2_cm_lo * 1e3
let sum2_cm_hi_mv = sum2_cm_hi * 1e3
print sum1_cm_lo_mv sum1_cm_hi_mv sum2_cm_lo_mv sum2_cm_hi_mv
let cm_int1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm_int2 = (v(xdut.yp) + v(xdut.yn)) / 2
let cm_sh = (v(xdut.xsh.op) + v(xdut.xsh.on)) / 2
set wr_singlescale
set wr_vecnames
wrdata mod_dc.txt v(q0) v(q1) v(q2) v(rst1) cm_int1 cm_int2 cm_sh
wrdata mod_dc_y.txt y_diff x1_diff v(rst1)
.endc
.end
