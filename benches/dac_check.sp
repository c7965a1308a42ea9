* DAC and bias check
.include cells/values.spice
.options savecurrents=0

* supply
vsup vdd 0 {vdd}

* sink IREF = VREF/R_ref through a long-channel mirror with pin capacitance
vref vrefn 0 1.0
xrref vrefn rsn 0 sky130_fd_pr__res_high_po_1p41 w=1.41 l=215
vrs rsn 0 0
fcopy 0 mdn vrs 1
xmd mdn mdn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmo irefb mdn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
cref irefb 0 2p
rref irefb irefm 1k
viref iref irefm 0

* bias under test, with the amplifiers' nmos diodes on the 10 uA pins
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
vmint1 ib_int1 nd1 0
xl1 nd1 nd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib_q ib_q 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib_rc ib_rc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the thermometer code and dump as full-swing levels through 1 kohm
bd0 d0s 0 v=v(vdd)*v(f0)
bd1 d1s 0 v=v(vdd)*v(f1)
bd2 d2s 0 v=v(vdd)*v(f2)
bdb0 db0s 0 v=v(vdd)*(1-v(f0))
bdb1 db1s 0 v=v(vdd)*(1-v(f1))
bdb2 db2s 0 v=v(vdd)*(1-v(f2))
bdm dumps 0 v=v(vdd)*v(fdump)
vf0 f0 0 pwl(0n 0 100n 0 100.1n 1 500n 1 500.1n 0 600n 0 600.1n 1 615.625n 1 615.725n 0 631.25n 0 631.35n 1 646.875n 1 646.975n 0 662.5n 0 662.6n 1 725n 1 725.1n 0 840.625n 0)
vf1 f1 0 pwl(0n 0 200n 0 200.1n 1 500n 1 500.1n 0 600n 0 600.1n 1 615.625n 1 615.725n 0 631.25n 0 631.35n 1 646.875n 1 646.975n 0 678.125n 0 678.225n 1 693.75n 1 693.85n 0 709.375n 0 709.475n 1 725n 1 725.1n 0 840.625n 0)
vf2 f2 0 pwl(0n 0 300n 0 300.1n 1 500n 1 500.1n 0 600n 0 600.1n 1 615.625n 1 615.725n 0 631.25n 0 631.35n 1 646.875n 1 646.975n 0 840.625n 0)
vfd fdump 0 pwl(0n 0 400n 0 400.1n 1 500n 1 500.1n 0 840.625n 0)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rdb0 db0s db0 1k
rdb1 db1s db1 1k
rdb2 db2s db2 1k
rdm dumps dump 1k
cwd0 d0 0 10f
cwd1 d1 0 10f
cwd2 d2 0 10f
cwdb0 db0 0 10f
cwdb1 db1 0 10f
cwdb2 db2 0 10f

* hold every output at VCM + vx through ammeters
ecm cmn 0 vdd 0 0.5
vx cmx cmn 0
vop1 o1p cmx 0
von1 o1n cmx 0
vop2 o2p cmx 0
von2 o2n cmx 0
vop0 o0p cmx 0
von0 o0n cmx 0

* expose the supply and the DAC currents to the control section
vpv pv 0 {vdd}
vpi1 pi1 0 {i_dac1}
vpi2 pi2 0 {i_dac2}
vpi0 pi0 0 {i_dac0}

* DAC1, DAC2 and DAC0 on one code bus
xdac1 d2 d1 d0 db2 db1 db0 dump o1p o1n ib_dac1 vdd 0 dac iu={i_dac1}
xdac2 d2 d1 d0 db2 db1 db0 dump o2p o2n ib_dac2 vdd 0 dac iu={i_dac2}
xdac0 d2 d1 d0 db2 db1 db0 dump o0p o0n ib_dac0 vdd 0 dac iu={i_dac0}

.control
set num_threads=1
save v(pv) v(pi1) v(pi2) v(pi0) i(vop1) i(von1) i(vop2) i(von2) i(vop0) i(von0) i(viref) i(vmint1) v(vcm) v(d2) v(db2)

* step the codes, dump and a switching sequence
tran 5p 860n 0 50p
let t = 15.625n
let i1 = (i(vop1) - i(von1))/2
let i2 = (i(vop2) - i(von2))/2
let i0 = (i(vop0) - i(von0))/2
let c1 = i(vop1) + i(von1)
let c2 = i(vop2) + i(von2)
let c0 = i(vop0) + i(von0)
let a1 = abs(i(vop1)) + abs(i(von1))
let a0 = abs(i(vop0)) + abs(i(von0))
meas tran iref_a avg i(viref) from=380n to=400n
meas tran ib_int1_a avg i(vmint1) from=380n to=400n
meas tran vcm_v avg v(vcm) from=380n to=400n
meas tran p1c0 avg i1 from=80n to=100n
meas tran p1c1 avg i1 from=180n to=200n
meas tran p1c2 avg i1 from=280n to=300n
meas tran p1c3 avg i1 from=380n to=400n
meas tran p2c0 avg i2 from=80n to=100n
meas tran p2c3 avg i2 from=380n to=400n
meas tran p0c0 avg i0 from=80n to=100n
meas tran p0c3 avg i0 from=380n to=400n
meas tran m1c0 avg c1 from=80n to=100n
meas tran m1c1 avg c1 from=180n to=200n
meas tran m1c2 avg c1 from=280n to=300n
meas tran m1c3 avg c1 from=380n to=400n
meas tran m2c0 avg c2 from=80n to=100n
meas tran m2c3 avg c2 from=380n to=400n
meas tran m0c0 avg c0 from=80n to=100n
meas tran m0c3 avg c0 from=380n to=400n
meas tran dump1 avg a1 from=480n to=500n
meas tran dump0 avg a0 from=480n to=500n

* report unit currents and common-mode currents
let iu1 = (p1c3 - p1c0)/6
let iu2 = (p2c3 - p2c0)/6
let iu0 = (p0c3 - p0c0)/6
let iref_ua = iref_a*1e6
let ib_int1_ua = ib_int1_a*1e6
let vcm_mv = (vcm_v - v(pv)[0]/2)*1e3
let dac1_unit_ua = iu1*1e6
let dac2_unit_ua = iu2*1e6
let dac0_unit_ua = iu0*1e6
let dac1_gain_err_pct = 100*(iu1/(iref_a*v(pi1)[0]/20u) - 1)
let dac2_gain_err_pct = 100*(iu2/(iref_a*v(pi2)[0]/20u) - 1)
let dac0_gain_err_pct = 100*(iu0/(iref_a*v(pi0)[0]/20u) - 1)
let dac1_step1_pct = 100*((p1c1 - p1c0)/2/iu1 - 1)
let dac1_step2_pct = 100*((p1c2 - p1c1)/2/iu1 - 1)
let dac1_step3_pct = 100*((p1c3 - p1c2)/2/iu1 - 1)
let dac1_cm_na_0 = m1c0*1e9
let dac1_cm_na_1 = m1c1*1e9
let dac1_cm_na_2 = m1c2*1e9
let dac1_cm_na_3 = m1c3*1e9
compose cmall values m1c0 m1c1 m1c2 m1c3 m2c0 m2c3 m0c0 m0c3
compose cmrel values m1c0/iu1 m1c1/iu1 m1c2/iu1 m1c3/iu1 m2c0/iu2 m2c3/iu2 m0c0/iu0 m0c3/iu0
let cm_current_pct = 100*vecmax(abs(cmrel))
compose dumpall values dump1 dump0
let cm_current_na = vecmax(abs(cmall))*1e9
let dump_leak_na = vecmax(abs(dumpall))*1e9
print iref_ua ib_int1_ua vcm_mv
print dac1_unit_ua dac2_unit_ua dac0_unit_ua
print dac1_gain_err_pct dac2_gain_err_pct dac0_gain_err_pct
print dac1_step1_pct dac1_step2_pct dac1_step3_pct
print dac1_cm_na_0 dac1_cm_na_1 dac1_cm_na_2 dac1_cm_na_3 cm_current_na cm_current_pct dump_leak_na

* report the charge error of each switching period as an equivalent delay
let e1 = 631.25n
meas tran q1r integ i1 from=600n to=615.625n
meas tran q1f integ i1 from=615.625n to=631.25n
meas tran q0r integ i0 from=600n to=615.625n
meas tran q0f integ i0 from=615.625n to=631.25n
let dac1_rise_delay_ps = (p1c3*t - q1r)/(p1c3 - p1c0)*1e12
let dac1_fall_delay_ps = (p1c0*t - q1f)/(p1c0 - p1c3)*1e12
let dac0_rise_delay_ps = (p0c3*t - q0r)/(p0c3 - p0c0)*1e12
let dac0_fall_delay_ps = (p0c0*t - q0f)/(p0c0 - p0c3)*1e12
print dac1_rise_delay_ps dac1_fall_delay_ps dac0_rise_delay_ps dac0_fall_delay_ps

* sweep the output common mode at code 0 and find where a current drops 1 %
dc vx -0.7 0.7 5m
let isrc = i(von0)
let isnk = -i(vop0)
let isrc1 = i(von1)
let isnk1 = -i(vop1)
meas dc src_mid find isrc at=0
meas dc snk_mid find isnk at=0
meas dc src1_mid find isrc1 at=0
meas dc snk1_mid find isnk1 at=0
meas dc x_hi when isrc=$&src_mid*0.99 fall=1
meas dc x_lo when isnk=$&snk_mid*0.99 rise=1
meas dc x1_hi when isrc1=$&src1_mid*0.99 fall=1
meas dc x1_lo when isnk1=$&snk1_mid*0.99 rise=1
meas dc src_02 find isrc at=0.2
meas dc snk_02 find isnk at=-0.2
let dac0_compliance_hi_mv = x_hi*1e3
let dac0_compliance_lo_mv = x_lo*1e3
let dac1_compliance_hi_mv = x1_hi*1e3
let dac1_compliance_lo_mv = x1_lo*1e3
let drop_src = src_02/src_mid - 1
let drop_snk = snk_02/snk_mid - 1
compose drops values drop_src drop_snk
let dac0_drop_at_200mv_pct = 100*vecmax(abs(drops))
print dac0_compliance_hi_mv dac0_compliance_lo_mv dac1_compliance_hi_mv dac1_compliance_lo_mv dac0_drop_at_200mv_pct

.endc
.end
