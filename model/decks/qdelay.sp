* Livaro model parameters: comparator delay at 1 mV overdrive

.param tclk=15.625n

* supplies, reference current and bias
vdd vdd 0 {vdd}
vrefsrc vref_node 0 0.5
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
vcmr cmr 0 {vdd/2}

* y low at the first edge, then 1 mV above comparator 1's trip point at the second
vyd yd 0 pwl(0 -0.3 12n -0.3 12.1n {TRIP})
eyp ypi cmr yd 0 0.5
eyn yni cmr yd 0 -0.5
ryp ypi yp 200
ryn yni yn 200
cyp yp 0 {c_h}
cyn yn 0 {c_h}

* clock through a kit-sized inverter, rising at 5 ns and 20.6 ns
vck ckn 0 pulse({vdd} 0 4.95n 100p 100p {tclk/2-100p} {tclk})
xckn clk ckn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckp clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration off, every trim at code 16
vcal cal 0 0
vhalf half 0 0
vhi hi 0 {vdd}
xq yp yn clk cal hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 half q0 q1 q2 ib_q vdd 0 quantizer
xrt q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd 0 retime

.save v(clk) v(q1)
.options klu
.tran 5p 28n 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata q_delay.txt v(clk) v(q1)
echo qdelay_done = 1
.endc
.end
