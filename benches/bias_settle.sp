* Bias settling after the supply ramp
.include cells/values.spice
.include cells/comparator.spice
.include cells/quantizer.spice
.param tclk=15.625n vref=0.5

* supply ramp from zero over 1 us, as in mod_dc
vsupply vsup 0 pwl(0 0 1u {vdd})
rsupply vsup vdd 0.05

* IREF = VREF / R_ref sunk from the IP; R_ref is a kit resistor at the same corner
vrefsrc vref_node 0 {vref}
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
rirefsrc iref 0 10meg
cirefsrc iref 0 1p

* bias under test, the amplifiers' tail diodes on their 10 uA outputs, a diode on the RC replica output
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
xl1 ib_int1 ib_int1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib_rc ib_rc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold every DAC at code 3, its outputs at VCM through ammeters
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
bdb2 db2 0 v=v(vdd)
bdb1 db1 0 v=v(vdd)
bdb0 db0 0 v=v(vdd)
vdump dump 0 0
ecm cmn 0 vdd 0 0.5
vop1 o1p cmn 0
von1 o1n cmn 0
vop2 o2p cmn 0
von2 o2n cmn 0
vop0 o0p cmn 0
von0 o0n cmn 0
xdac1 d2 d1 d0 db2 db1 db0 dump o1p o1n ib_dac1 vdd 0 dac iu={i_dac1}
xdac2 d2 d1 d0 db2 db1 db0 dump o2p o2n ib_dac2 vdd 0 dac iu={i_dac2}
xdac0 d2 d1 d0 db2 db1 db0 dump o0p o0n ib_dac0 vdd 0 dac iu={i_dac0}

* quantizer with y at zero from 200 ohm a side, clock held low and cal off
eyp yp_src 0 vdd 0 0.5
eyn yn_src 0 vdd 0 0.5
ryp yp_src yp 200
ryn yn_src yn 200
vclk clk 0 0
vcal cal 0 0
vlo lo 0 0
bhi hi 0 v=v(vdd)
xq yp yn clk cal hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo lo q0 q1 q2 ib_q vdd 0 quantizer

.control
set num_threads=1
save v(vdd) i(vop1) i(von1) i(vop2) i(von2) i(vop0) i(von0) v(xq.vcn) v(xq.vcp) v(xq.pb)
+ v(xq.a0p) v(xq.a0n) v(xq.a2p) v(xq.a2n) v(ib_dac1) v(xdac1.pg) v(iref)
tran 2n 6u 0 10n
let dac1 = (i(vop1) - i(von1))/2
let dac2 = (i(vop2) - i(von2))/2
let dac0 = (i(vop0) - i(von0))/2
let thr0 = v(xq.a0p) - v(xq.a0n)
let thr2 = v(xq.a2p) - v(xq.a2n)
set wr_singlescale
set wr_vecnames
wrdata bias_settle.txt dac1 dac2 dac0 thr0 thr2 v(xq.vcn) v(xq.vcp) v(ib_dac1) v(xdac1.pg) v(iref)
.endc
.end
