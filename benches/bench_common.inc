* Livaro bench: clock, reference, reset and logic
.param tclk=15.625n vref=0.5 clock_start=1n

* 64 MHz clock with 100 ps edges from a 50 ohm driver
vclock clk_src 0 pulse(0 {vdd} {clock_start} 100p 100p {tclk/2-100p} {tclk})
rclock clk_src clk 50

* IREF = VREF / R_ref sunk from the IP; R_ref is a kit resistor at the same corner
vrefsrc vref_node 0 {vref}
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
rirefsrc iref 0 10meg
cirefsrc iref 0 1p

* reset released once bias has settled
vreset rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})

* calibration logic
xlogic clk rst_n q2 q1 q0 t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half cal rst1 rst2 dump done rc_cmp rc_start rc2 rc1 rc0 vdd 0 fsm_bridge
