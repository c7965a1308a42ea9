* Livaro model parameters: delay from the falling clock edge to the DAC output currents

.param tclk=15.625n

* supply and a 64 MHz clock through the clock tree's 200 ohm
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 200
cwclk clk 0 10f

* q2 rises 0.15 ns after the second rising edge and falls after the fifth
vq2 q2s 0 pwl(0 0 {tclk+0.15n} 0 {tclk+0.25n} {vdd} {4*tclk+0.15n} {vdd} {4*tclk+0.25n} 0)
rq2 q2s q2 1k
vq1 q1 0 0
vq0 q0 0 0
xretime q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd 0 retime

* drive DAC1, DAC2 and DAC0 from the retime outputs, biased from IREF, outputs held at VCM
vcmr cmr 0 {vdd/2}
vrefsrc vref_node 0 0.5
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
xbias iref ii1 ii2 ish iq ib1 ib2 ib0 irc vcm vdd 0 bias
vdump dump 0 0
vo1p cmr o1p 0
vo1n cmr o1n 0
vo2p cmr o2p 0
vo2n cmr o2n 0
vo0p cmr o0p 0
vo0n cmr o0n 0
xdac1 d2 d1 d0 db2 db1 db0 dump o1p o1n ib1 vdd 0 dac iu={i_dac1}
xdac2 d2 d1 d0 db2 db1 db0 dump o2p o2n ib2 vdd 0 dac iu={i_dac2}
xdac0 d2 d1 d0 db2 db1 db0 dump o0p o0n ib0 vdd 0 dac iu={i_dac0}

* add wire loads on the code lines
cwd0 d0 0 15f
cwd1 d1 0 15f
cwd2 d2 0 15f
cwdb0 db0 0 15f
cwdb1 db1 0 15f
cwdb2 db2 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vo1p) i(vo1n) i(vo2p) i(vo2n) i(vo0p) i(vo0n)
tran 10p 125n 0 50p
let dac1 = i(vo1p) - i(vo1n)
let dac2 = i(vo2p) - i(vo2n)
let dac0 = i(vo0p) - i(vo0n)
wrdata retime.txt v(clk) dac1 dac2 dac0
echo retime_done = 1
.endc
.end
