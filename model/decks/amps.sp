* Livaro model parameters: integrator components, op-amp gain and INT2 pole

* supplies, reference current and bias
vdd vdd 0 {vdd}
vrefsrc vref_node 0 0.5
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
vcmr cmr 0 {vdd/2}

* drive each input differentially from its own control source
vud ud 0 dc 0 ac 0
eip ip cmr ud 0 0.5
ein in cmr ud 0 -0.5
vmip ip mip 0
vmin in min 0
vgd gd 0 dc 0 ac 0
egp gp cmr gd 0 0.5
egn gn cmr gd 0 -0.5
vmgp gp mgp 0
vmgn gn mgn 0
vxd xd 0 dc 0 ac 0
exp xp cmr xd 0 0.5
exn xn cmr xd 0 -0.5
vmxp xp mxp 0
vmxn xn mxn 0
vbd bd 0 dc 0 ac 0
ebp bp cmr bd 0 0.5
ebn bn cmr bd 0 -0.5
vmbp bp mbp 0
vmbn bn mbn 0
vsd sd 0 dc 0 ac 0
esp shp cmr sd 0 0.5
esn shn cmr sd 0 -0.5
ik0 k0n k0p dc 0 ac 0

* reset (shorts C1 and C2) and the tuning code 4
vrst rst 0 0
vrc2 rc2 0 {vdd}
vrc1 rc1 0 0
vrc0 rc0 0 0

* INT1 with DAC1 capacitance and R_12 of INT2 as its load
xint1 mip min mgp mgn s1p s1n x1p x1n rc2 rc1 rc0 rst vcm ib_int1 vdd 0 int1
cd1p s1p 0 30f
cd1n s1n 0 30f
xr12p x1p cmr 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
xr12n x1n cmr 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
cx1p x1p 0 10f
cx1n x1n 0 10f
* Close a DC path across C1. A larger one times the op-amp offset of a mismatch
* sample drove the outputs into the rails.
rdc1p s1p x1p {RDC}
rdc1n s1n x1n {RDC}

* INT2 with DAC2 and DAC0 capacitance, loaded by R_g, the quantizer and the S/H
xint2 mxp mxn mbp mbn s2p s2n shp shn k0p k0n yp yn rc2 rc1 rc0 rst vcm ib_int2 vdd 0 int2
cd2p s2p 0 30f
cd2n s2n 0 30f
cd0p k0p 0 30f
cd0n k0n 0 30f
xrgp yp cmr 0 sky130_fd_pr__res_high_po w=1 l={(r_g-299.4)/325.3-0.247}
xrgn yn cmr 0 sky130_fd_pr__res_high_po w=1 l={(r_g-299.4)/325.3-0.247}
* load y with the quantizer itself, as int2_loop does: its level-shift legs with their
* threshold currents, the comparator inputs and the wiring, clock low, trims mid-scale
vqlo qlo 0 0
vqhi qhi 0 {VDD}
xq yp yn qlo qlo qhi qlo qlo qlo qlo qhi qlo qlo qlo qlo qhi qlo qlo qlo qlo qlo qo0 qo1 qo2 ib_q vdd 0 quantizer
cwyp yp 0 20f
cwyn yn 0 20f
rshp yp ship 300
rshn yn shin 300
cship ship 0 {c_h}
cshin shin 0 {c_h}
* close a DC path across C2
rdc2p s2p yp {RDC}
rdc2n s2n yn {RDC}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Read each resistor as the change of the voltage across it over the change of its
* current, with the capacitors shorted and both signs of a 20 mV drive. The summing
* nodes' common mode moved by 3 mV over the sweep at ss_cold under mismatch, so the
* drive alone over the current read R_in 15 % off.
alter @vrst[dc] = {VDD}
dc vud -0.02 0.02 0.04
let across = v(mip) - v(s1p)
let r_in = (across[1] - across[0]) / (i(vmip)[1] - i(vmip)[0])
print r_in
dc vgd -0.02 0.02 0.04
let across = v(mgp) - v(s1p)
let r_g = (across[1] - across[0]) / (i(vmgp)[1] - i(vmgp)[0])
print r_g
dc vxd -0.02 0.02 0.04
let across = v(mxp) - v(s2p)
let r_12 = (across[1] - across[0]) / (i(vmxp)[1] - i(vmxp)[0])
print r_12
dc vbd -0.02 0.02 0.04
let across = v(mbp) - v(s2p)
let r_b1 = (across[1] - across[0]) / (i(vmbp)[1] - i(vmbp)[0])
print r_b1
dc ik0 -1u 1u 2u
let across = v(k0p) - v(vcm)
let r_0 = (across[1] - across[0]) / 2u
print r_0
alter @vrst[dc] = 0

* operating point of the integrators in use
op
let x1_cm = (v(x1p) + v(x1n)) / 2
let y_cm = (v(yp) + v(yn)) / 2
let vcm_v = v(vcm)
let x1_dm = v(x1p) - v(x1n)
let y_dm = v(yp) - v(yn)
print x1_cm y_cm vcm_v x1_dm y_dm

* INT1 from its input, INT2 from the S/H through C_a
alter @vud[acmag] = 1
ac dec 20 100k 1g
let h = (v(x1p) - v(x1n)) / (v(ip) - v(in))
let hm = mag(h)
wrdata ac_int1.txt hm
alter @vud[acmag] = 0
alter @vsd[acmag] = 1
ac dec 20 100k 1g
let h = (v(yp) - v(yn)) / (v(shp) - v(shn))
let hm = mag(h)
wrdata ac_sh.txt hm
alter @vsd[acmag] = 0

* open-loop gain of each op-amp at its probe, loaded by its integrator
alter @v.xint1.vdp[acmag] = 1
alter @v.xint1.vdn[acmag] = 1
alter @v.xint1.vdn[acphase] = 180
ac dec 20 10k 10g
let hm = mag((v(x1p) - v(x1n)) / (v(xint1.ap) - v(xint1.an)))
wrdata ac_ota1.txt hm
alter @v.xint1.vdp[acmag] = 0
alter @v.xint1.vdn[acmag] = 0
alter @v.xint2.vdp[acmag] = 1
alter @v.xint2.vdn[acmag] = 1
alter @v.xint2.vdn[acphase] = 180
ac dec 20 10k 10g
let hm = mag((v(yp) - v(yn)) / (v(xint2.ap) - v(xint2.an)))
wrdata ac_ota2.txt hm
echo amps_done = 1
.endc
.end
