* Livaro model parameters: S/H held value, slave delay and settling

* supplies, reference current and bias
vdd vdd 0 {vdd}
vrefsrc vref_node 0 0.5
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
vcmr cmr 0 {vdd/2}

.param tclk=15.625n

* y steps while the master tracks, from 200 ohm a side
vydiff ydiff 0 pwl(0 0 {0.55*tclk} 0 {0.56*tclk} 0.25 {1.55*tclk} 0.25 {1.56*tclk} -0.25
+ {2.55*tclk} -0.25 {2.56*tclk} 0.15)
eyp yp_src cmr ydiff 0 0.5
eyn yn_src cmr ydiff 0 -0.5
ryp yp_src inp 200
ryn yn_src inn 200

* clock with 100 ps edges from 50 ohm, reset released after 5 ns
vclock clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclock clk_src clk 50
vreset rst 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* C_a into the virtual ground of INT2, with its bottom-plate parasitic
xcap outp cmr sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_a/2e-15)-0.15} l={sqrt(c_a/2e-15)-0.15}
xcan outn cmr sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_a/2e-15)-0.15} l={sqrt(c_a/2e-15)-0.15}
cbap outp 0 {0.05*c_a}
cban outn 0 {0.05*c_a}
xsh inp inn outp outn clk rst vcm ib_sh vdd 0 sh

.save v(outp) v(outn) v(inp) v(inn) v(clk) v(xsh.s)
.options method=gear klu
.tran 5p {4*tclk} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sh.txt v(outp) v(outn) v(inp) v(inn) v(clk) v(xsh.s)
echo sh_done = 1
.endc
.end
