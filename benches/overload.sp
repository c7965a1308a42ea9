* Livaro whole modulator, +6 dBFS overload burst and recovery into a -6 dBFS sine
.include cells/values.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/sh.spice
.include cells/comparator.spice
.include cells/quantizer.spice
.include cells/rctune.spice
.include cells/livaro.spice
.include benches/fsm_bridge.inc
.param trst=1.2u
.include benches/bench_common.inc

* start the clock on its usual edges three cycles before the reset release; this
* later definition replaces the common one
.param clock_start={1n+74*tclk}

* burst 32 cycles after the release (calibration takes 99), then the tone from the
* end of the burst with zero phase, so the input has no step there
.param t_burst={trst+131*tclk} n_burst=50 a_burst=2.0
.param t_tone={t_burst+n_burst*tclk+1n} a_tone=0.5 f_tone={5/(512*tclk)}

* supply ramp from zero over 1 us
vsupply vsup 0 pwl(0 0 1u {vdd})
rsupply vsup vdd 0.05

* differential source, 100 ohm a side, common mode VDD/2
einp inp_cm 0 vdd 0 0.5
einn inn_cm 0 vdd 0 0.5
vinp_burst inp_tone inp_cm pwl(0 0 {t_burst} 0 {t_burst+1n} {a_burst/2}
+ {t_burst+n_burst*tclk} {a_burst/2} {t_burst+n_burst*tclk+1n} 0)
vinn_burst inn_tone inn_cm pwl(0 0 {t_burst} 0 {t_burst+1n} {-a_burst/2}
+ {t_burst+n_burst*tclk} {-a_burst/2} {t_burst+n_burst*tclk+1n} 0)
vinp_tone inp_src inp_tone sin(0 {a_tone/2} {f_tone} {t_tone})
vinn_tone inn_src inn_tone sin(0 {-a_tone/2} {f_tone} {t_tone})
rinp inp_src inp 100
rinn inn_src inn 100

xdut vdd 0 inp inn clk iref vcm d2 d1 d0 q2 q1 q0
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ half cal rst1 rst2 dump rc_start rc2 rc1 rc0 rc_cmp livaro

.save v(q0) v(q1) v(q2) v(rst1) v(rst2) v(rst_n) v(done) v(vdd) v(inp_src) v(inn_src)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.yp) v(xdut.yn) i(vsupply)
* Trapezoidal integration with a little damping (xmu 0.4) and a 3 ns step cap. ngspice
* lowers the truncation factor to 1 for the whole circuit when the logic's XSPICE
* devices are present; xtrtol in the control section sets it to 2 (see the design
* failures under "Testbench time" for what 2, 3 and 4 did to the trip points)
.options method=trap xmu=0.4 chgtol=1e-13 klu
* the stop time covers 200 cycles of calibration and the record; the control section ends the run
.tran 1n {trst+863*tclk} 0 3n
.csparam trst={trst}

.control
set num_threads=1
set xtrtol=2

* End the run 643 cycles after the calibration release
stop when time > $&trst
run
let release_level = v(vdd)[length(time) - 1] / 2
delete all
stop when v(rst1) lt $&release_level
resume
let t_last = time[length(time) - 1] + 643 * 15.625n
delete all
stop when time > $&t_last
resume

meas tran vdd_seen find v(vdd) at=1.1u
let half_rail = vdd_seen / 2
meas tran t_reset when v(rst_n)=$&half_rail rise=1
meas tran t_done when v(done)=$&half_rail rise=1
let cal_cycles_seen = (t_done - t_reset) / 15.625e-9
print cal_cycles_seen

* input and loop states as differential voltages for the record
let u_diff = v(inp_src) - v(inn_src)
let x1_diff = v(xdut.x1p) - v(xdut.x1n)
let y_diff = v(xdut.yp) - v(xdut.yn)
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(q0) v(q1) v(q2) v(rst1) v(rst2) u_diff x1_diff y_diff
.endc
.end
