* Livaro sample-and-hold steps into C_a
.include cells/values.spice
.include cells/sh.spice
.param tclk=15.625n

vsupply vdd 0 {vdd}
* ib = IREF/2 with IREF = VREF / R_ref, R_ref a kit resistor at the same corner
vrefsrc vref_node 0 0.5
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
fib 0 ib vrefmeas 0.5
vcmref vcmref 0 {vdd/2}
rcm vcmref vcm 25k

* y moves while the master tracks, from INT2's output through 200 ohm a side
vydiff ydiff 0 pwl(0 0 {0.55*tclk} 0 {0.56*tclk} 0.25 {1.55*tclk} 0.25 {1.56*tclk} -0.25
+ {2.55*tclk} -0.25 {2.56*tclk} 0.10 {3.55*tclk} 0.10 {3.56*tclk} -0.05 {4.55*tclk} -0.05
+ {4.56*tclk} 0.28 {5.55*tclk} 0.28 {5.56*tclk} -0.28 {6.55*tclk} -0.28 {6.56*tclk} 0.15)
vycm ycm 0 {vdd/2}
eyp yp_src ycm ydiff 0 0.5
eyn yn_src ycm ydiff 0 -0.5
ryp yp_src inp 200
ryn yn_src inn 200

* clock with 100 ps edges from 50 ohm, reset released after 5 ns
vclock clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclock clk_src clk 50
vreset rst 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* C_a into INT2's virtual ground, with its bottom-plate parasitic
vvg vg 0 {vdd/2}
xcap outp vg sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_a/2e-15)-0.15} l={sqrt(c_a/2e-15)-0.15}
xcan outn vg sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_a/2e-15)-0.15} l={sqrt(c_a/2e-15)-0.15}
cbap outp 0 {0.05*c_a}
cban outn 0 {0.05*c_a}

xdut inp inn outp outn clk rst vcm ib vdd 0 sh

.save v(outp) v(outn) v(inp) v(inn) v(clk) v(xdut.op) v(xdut.on)
.options method=gear klu
.tran 5p {8*tclk} 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sh_step.txt v(outp) v(outn) v(inp) v(inn) v(xdut.op) v(xdut.on)
.endc
.end
