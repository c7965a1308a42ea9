* Livaro model parameters: INT1 input-referred noise with DAC1 at its summing nodes

* supplies, reference current and bias
vdd vdd 0 {vdd}
vrefsrc vref_node 0 0.5
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
vcmr cmr 0 {vdd/2}

* input from an ideal differential source, y held at the common mode
vud ud 0 dc 0 ac 1
eip ip cmr ud 0 0.5
ein in cmr ud 0 -0.5
vrst rst 0 0
vrc2 rc2 0 {vdd}
vrc1 rc1 0 0
vrc0 rc0 0 0
xint1 ip in cmr cmr s1p s1n x1p x1n rc2 rc1 rc0 rst vcm ib_int1 vdd 0 int1

* DAC1 steering a static code 110 into the summing nodes
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 0
vdb2 db2 0 0
vdb1 db1 0 0
vdb0 db0 0 {vdd}
vdump dump 0 0
xdac1 d2 d1 d0 db2 db1 db0 dump s1n s1p ib_dac1 vdd 0 dac iu={i_dac1}

* load with R_12 into the virtual ground of INT2, DC path across C1 as in amps.sp
xr12p x1p cmr 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
xr12n x1n cmr 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
rdc1p s1p x1p {RDC}
rdc1n s1n x1n {RDC}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let x1_mv = 1000 * (v(x1p) - v(x1n))
print x1_mv
noise v(x1p, x1n) vud dec 20 1k 20meg
setplot noise1
wrdata noise.txt inoise_spectrum
echo noise_done = 1
.endc
.end
