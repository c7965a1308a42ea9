* Livaro model parameters: retime delay from the falling clock edge to the DAC switches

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

* load d and db with three DACs' switch gates
cwd0 d0 0 30f
cwd1 d1 0 30f
cwd2 d2 0 30f
cwdb0 db0 0 30f
cwdb1 db1 0 30f
cwdb2 db2 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(d2) v(db2)
tran 10p 125n 0 50p
wrdata retime.txt v(clk) v(d2) v(db2)
echo retime_done = 1
.endc
.end
