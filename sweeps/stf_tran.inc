.include cells/values.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/sh.spice
.include cells/comparator.spice
.include cells/quantizer.spice
.include cells/rctune.spice
.include cells/livaro.spice
.include benches/fsm_bridge.inc
.param trst=0.4u
* one tone at bin 7 in band and one at bin_out out of band, both coherent in the record
.param f_in={7/(768*tclk)} f_out={bin_out/(768*tclk)} a_tone=0.19953
.include benches/bench_common.inc

* start the clock on its usual edges three cycles before the reset release; this
* later definition replaces the common one
.param clock_start={1n+22*tclk}

* supply through its wiring resistance
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.05

* differential source, 100 ohm a side, common mode VDD/2
vinp inp_mid 0 sin({vdd/2} {a_tone/2} {f_in})
vinn inn_mid 0 sin({vdd/2} {-a_tone/2} {f_in})
vinp_out inp_src inp_mid sin(0 {a_tone/2} {f_out})
vinn_out inn_src inn_mid sin(0 {-a_tone/2} {f_out})
rinp inp_src inp 100
rinn inn_src inn 100

xdut vdd 0 inp inn clk iref vcm d2 d1 d0 q2 q1 q0
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ half cal rst1 rst2 dump rc_start rc2 rc1 rc0 rc_cmp livaro

.save v(q0) v(q1) v(q2) v(rst1) v(rst_n) v(done) v(vdd)
* Trapezoidal integration with a little damping (xmu 0.4) and a 3 ns step cap. ngspice
* lowers the truncation factor to 1 for the whole circuit when the logic's XSPICE
* devices are present; xtrtol in the control section sets it to 2 (see the design
* failures under "Testbench time" for what 2, 3 and 4 did to the trip points)
.options method=trap xmu=0.4 chgtol=1e-13 klu
* the stop time covers 200 cycles of calibration; the control section ends the run
.tran 1n {trst+990*tclk} 0 3n
.csparam trst={trst}

.control
set num_threads=1
set xtrtol=2

* End the run 769 cycles after the calibration release
stop when time > $&trst
run
let release_level = v(vdd)[length(time) - 1] / 2
delete all
stop when v(rst1) lt $&release_level
resume
let t_last = time[length(time) - 1] + 769 * 15.625n
delete all
stop when time > $&t_last
resume

meas tran vdd_seen find v(vdd) at=100n
let half_rail = vdd_seen / 2
meas tran t_reset when v(rst_n)=$&half_rail rise=1
meas tran t_release when v(rst1)=$&half_rail fall=1
meas tran t_done when v(done)=$&half_rail rise=1
let cal_cycles_seen = (t_done - t_reset) / 15.625e-9
print cal_cycles_seen
set wr_singlescale
set wr_vecnames
wrdata stf_tran.txt v(q0) v(q1) v(q2) v(rst1)
.endc
.end
