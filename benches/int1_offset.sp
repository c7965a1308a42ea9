* int1 input offset with C1 shorted
.include cells/values.spice
.include cells/int1.spice
.option num_threads=1

* stand in for supplies, bias and vcm
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
iib vbias ib 10u
vcmref vcmref 0 {vdd/2}
rcm vcmref vcm 20k
ccm vcm 0 10p

* hold the input and the resonator feedback at VCM through their sources
vsrc src 0 {vdd/2}
rsp src inp 100
rsn src inn 100
ryp src yp 100
ryn src yn 100

* close the reset switches, so the op-amp buffers its own offset
vrst rstd 0 {vdd}
rrst rstd rst 100

* load with R_12 into the virtual ground of int2
vvg vg 0 {vdd/2}
xr12p outp vg 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
xr12n outn vg 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}

xdut inp inn yp yn sump sumn outp outn 0 0 0 rst vcm ib vdd 0 int1

.control
op
* read the offset at the outputs and at the summing nodes
let offset_mv = 1000*(v(outp) - v(outn))
let sum_offset_mv = 1000*(v(sump) - v(sumn))
echo offset_mv = $&offset_mv
echo sum_offset_mv = $&sum_offset_mv
.endc
.end
