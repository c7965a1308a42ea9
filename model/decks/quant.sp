* Livaro model parameters: comparator trip points, trim steps and delay

.param tclk=15.625n

* supplies, reference current and bias
vdd vdd 0 {vdd}
vrefsrc vref_node 0 0.5
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
vcmr cmr 0 {vdd/2}

* y from INT2's output impedance
vyd yd 0 dc 0 ac 0
eyp ypi cmr yd 0 0.5
eyn yni cmr yd 0 -0.5
ryp ypi yp 200
ryn yni yn 200
cyp yp 0 {c_h}
cyn yn 0 {c_h}

* clock low through a kit-sized inverter, so every latch is precharged
vck ckn 0 {vdd}
xckn clk ckn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckp clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration off, every trim at code 16
vcal cal 0 0
vhalf half 0 0
vhi hi 0 {vdd}
vt00 t00 0 0
vt10 t10 0 0
vt20 t20 0 0
xq yp yn clk cal hi 0 0 0 t00 hi 0 0 0 t10 hi 0 0 0 t20 half q0 q1 q2 ib_q vdd 0 quantizer
xrt q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd 0 retime

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* preamp outputs with the latches precharged: thresholds in place, each near its own
{OPS}

* preamp bandwidth of comparator 1 at its threshold
alter @vhalf[dc] = 0
alter @vcal[dc] = 0
alter @vyd[dc] = 0
alter @vyd[acmag] = 1
ac dec 20 1meg 20g
let pm = mag(v({DP1}) - v({DN1}))
wrdata q_ac.txt pm
echo quant_done = 1
.endc
.end
