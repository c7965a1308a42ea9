* Livaro quantizer calibration with the logic, trip points before and after
.include cells/values.spice
.include cells/comparator.spice
.include cells/quantizer.spice
.include benches/fsm_bridge.inc
.param tclk=15.625n vref=0.5 trst={1n+102*tclk}
.param vb=0.030 va=0.016

vsupply vsup 0 {vdd}
rsupply vsup vdd 0.05

* 64 MHz clock with 100 ps edges from a 50 ohm driver
vclock clk_src 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclock clk_src clk 50

* ib = IREF/2 with IREF = VREF / R_ref, R_ref a kit resistor at the same corner
vrefsrc vref_node 0 {vref}
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
fib 0 ib vrefmeas 0.5

vreset rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
xlogic clk rst_n q2 q1 q0 t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half cal rst1 rst2 dump done 0 rc_start rc2 rc1 rc0 vdd 0 fsm_bridge

* y: ramps through -v_thr, 0 and +v_thr at reset, 0 during calibration, finer ramps after;
* the windows after stay wide because the level-shift mismatch moves each threshold in y
* window starts (cycles): before 0 34 68, after 210 262 314; 4 cycles of settling each
vydiff ydiff 0 pwl(0 {-v_thr-vb} {4*tclk} {-v_thr-vb} {34*tclk} {-v_thr+vb}
+ {34.01*tclk} {-vb} {38*tclk} {-vb} {68*tclk} {vb}
+ {68.01*tclk} {v_thr-vb} {72*tclk} {v_thr-vb} {102*tclk} {v_thr+vb}
+ {102.01*tclk} 0 {210*tclk} 0
+ {210.01*tclk} {-v_thr-va} {214*tclk} {-v_thr-va} {262*tclk} {-v_thr+va}
+ {262.01*tclk} {-va} {266*tclk} {-va} {314*tclk} {va}
+ {314.01*tclk} {v_thr-va} {318*tclk} {v_thr-va} {366*tclk} {v_thr+va} {372*tclk} {v_thr+va})

* INT2 output stand-in: 200 ohm a side around VDD/2
vycm ycm 0 {vdd/2}
eyp yp_src ycm ydiff 0 0.5
eyn yn_src ycm ydiff 0 -0.5
ryp yp_src yp 200
ryn yn_src yn 200

xq yp yn clk cal t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half q0 q1 q2 ib vdd 0 quantizer

* retime input as the comparators' load
xload q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd 0 retime

.save v(q0) v(q1) v(q2) v(yp) v(yn) v(done) v(vdd)
+ v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n)
* looser truncation control: the trip points agree to 0.01 mV with the defaults at tt
.options method=gear trtol=15 chgtol=1e-13 klu
.tran 1n {1n+368*tclk} 0 1n

.control
set num_threads=1
run
meas tran vdd_seen find v(vdd) at=10n
let half_rail = vdd_seen / 2
meas tran t_done when v(done)=$&half_rail rise=1
let cal_cycles = (t_done - 1n - 102 * 15.625n) / 15.625n
print cal_cycles
set wr_singlescale
set wr_vecnames
wrdata cal.txt v(q0) v(q1) v(q2) v(done) v(yp) v(yn) v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n)
.endc
.end
