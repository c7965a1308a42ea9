* Livaro RC tuning with the logic, residual of the loop R*C
.include cells/values.spice
.include cells/rctune.spice
.include benches/fsm_bridge.inc
.param tclk=15.625n vref=0.5 trst={1n+4*tclk} tstep={1n+84*tclk}

vsupply vsup 0 {vdd}
rsupply vsup vdd 0.05

* 64 MHz clock with 100 ps edges from a 50 ohm driver
vclock clk_src 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclock clk_src clk 50

* IREF = VREF / R_ref sunk from the IP; R_ref is a kit resistor at the same corner
vrefsrc vref_node 0 {vref}
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
rirefsrc iref 0 10meg
cirefsrc iref 0 1p

vreset rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})

* bias, replica and logic; the comparators of the quantizer read low
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
xrct clk rc_start rc2 rc1 rc0 rc_cmp ib_rc vdd 0 rctune
xlogic clk rst_n 0 0 0 t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half cal rst1 rst2 dump done rc_cmp rc_start rc2 rc1 rc0 vdd 0 fsm_bridge
cwrc2 rc2 0 15f
cwrc1 rc1 0 15f
cwrc0 rc0 0 15f

* loop R_in and a C1 bank at the tuned code, each read as the integrator sees it:
* R_in from VCM + 0.1 V into a held VCM, the bank by the charge that a 0.2 V step on
* its bottom plate draws from its held top plate. The step takes 20 ns because a
* 100 ps edge left too few time points to integrate its charge (1.5 % low).
xen2 rc2 0 0 vdd vdd en2 sky130_fd_sc_hd__inv_1
xen1 rc1 0 0 vdd vdd en1 sky130_fd_sc_hd__inv_1
xen0 rc0 0 0 vdd vdd en0 sky130_fd_sc_hd__inv_1
vrdrive rdrive 0 {vdd/2+0.1}
xr rdrive rsum 0 sky130_fd_pr__res_high_po w=1 l={(r_in-299.4)/325.3-0.247}
vrsum rsum 0 {vdd/2}
vstep step_src 0 pwl(0 {vdd/2-0.1} {tstep} {vdd/2-0.1} {tstep+20n} {vdd/2+0.1})
rstep step_src bot 10
vtop top 0 {vdd/2}
xbank top bot en2 en1 en0 0 capbank c={c1}

.save v(rc2) v(rc1) v(rc0) v(rc_cmp) v(rc_start) v(rdrive) v(rsum) v(bot) v(top) i(vrsum) i(vtop) v(xrct.ramp) v(xrct.tap)
.options method=gear klu
.tran 0.5n {tstep+5*tclk} 0 0.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata rctune.txt v(rc2) v(rc1) v(rc0) v(rdrive) v(rsum) i(vrsum) v(bot) v(top) i(vtop) v(rc_cmp) v(rc_start) v(xrct.ramp) v(xrct.tap)
.endc
.end
