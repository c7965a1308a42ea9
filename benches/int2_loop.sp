* int2 loop margins by Tian's method
.include cells/values.spice
.include cells/int2.spice
.option num_threads=1

* stand in for supplies, bias and vcm
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
iib vbias ib 10u
vcmref vcmref 0 {vdd/2}
rcm vcmref vcm 20k
ccm vcm 0 10p

* drive int1 output, feed-in source, S/H output and reset
vsrc src 0 {vdd/2}
rxp src x1p 100
rxn src x1n 100
rup src up 100
run src un 100
rhp src shp 100
rhn src shn 100
vrst rstd 0 0
rrst rstd rst 100

* load with DAC2 and DAC0 output capacitance
cdacp sump 0 30f
cdacn sumn 0 30f
ck0p k0p 0 30f
ck0n k0n 0 30f

* load with the quantizer level-shift resistors, their currents and comparator gates
xrq1p yp q1p 0 sky130_fd_pr__res_high_po w=1 l=30
xrq2p yp q2p 0 sky130_fd_pr__res_high_po w=1 l=30
xrq3p yp q3p 0 sky130_fd_pr__res_high_po w=1 l=30
xrq1n yn q1n 0 sky130_fd_pr__res_high_po w=1 l=30
xrq2n yn q2n 0 sky130_fd_pr__res_high_po w=1 l=30
xrq3n yn q3n 0 sky130_fd_pr__res_high_po w=1 l=30
iq1p q1p 0 20u
iq2p q2p 0 20u
iq3p q3p 0 20u
iq1n q1n 0 20u
iq2n q2n 0 20u
iq3n q3n 0 20u
cq1p q1p 0 20f
cq2p q2p 0 20f
cq3p q3p 0 20f
cq1n q1n 0 20f
cq2n q2n 0 20f
cq3n q3n 0 20f

* load with the S/H input while tracking, switch and hold capacitor
rshp yp ship 300
rshn yn shin 300
cship ship 0 {c_h}
cshin shin 0 {c_h}

* return R_g to the virtual ground of int1
vvg vg 0 {vdd/2}
xrgp yp vg 0 sky130_fd_pr__res_high_po w=1 l={(r_g-299.4)/325.3-0.247}
xrgn yn vg 0 sky130_fd_pr__res_high_po w=1 l={(r_g-299.4)/325.3-0.247}

* close a DC-only path across C2, pole near 3 kHz
rdcp yp sump 100meg
rdcn yn sumn 100meg

* RC code 000: the largest banks, with every bank switch in the loop
xdut x1p x1n up un sump sumn shp shn k0p k0n yp yn 0 0 0 rst vcm ib vdd 0 int2

.control
op
let vcm0 = v(vcm)
let yp_mv = 1000*(v(yp) - vcm0)
let yn_mv = 1000*(v(yn) - vcm0)
let ok = abs(yp_mv) lt 10 and abs(yn_mv) lt 10
echo yp_mv = $&yp_mv
echo yn_mv = $&yn_mv
echo sum_cm_v = $&v(sump)
echo o1_cm_v = $&v(xdut.xota.o1a)
echo cm1c_v = $&v(xdut.cm1c)
echo cm2c_v = $&v(xdut.cm2c)
let idd_ma = -1000*i(vdd)
echo idd_ma = $&idd_ma
if ok
  echo op_ok = 1
else
  echo op_ok = 0
  quit 1
end

* inject voltage then current at the op-amp inputs for the differential loop
alter @v.xdut.vdp[acmag] = 1
alter @v.xdut.vdn[acmag] = 1
alter @v.xdut.vdn[acphase] = 180
ac dec 40 10k 10g
let a = (v(yp) - v(yn))/(v(xdut.ap) - v(xdut.an))
let a_db = db(a)
let dv1 = (v(sumn) - v(sump))/2
let di1 = (i(v.xdut.vdp) - i(v.xdut.vdn))/2
alter @v.xdut.vdp[acmag] = 0
alter @v.xdut.vdn[acmag] = 0
alter @i.xdut.idp[acmag] = 1
alter @i.xdut.idn[acmag] = 1
alter @i.xdut.idn[acphase] = 180
ac dec 40 10k 10g
let dv2 = (v(sumn) - v(sump))/2
let di2 = (i(v.xdut.vdp) - i(v.xdut.vdn))/2
alter @i.xdut.idp[acmag] = 0
alter @i.xdut.idn[acmag] = 0
let dd = 2*(ac1.di1*dv2 - ac1.dv1*di2) - ac1.dv1 - di2
let t = dd/(1 - dd)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac a0_db find ac1.a_db at=10k
meas ac gbw_hz when ac1.a_db=0 fall=1
meas ac fc_hz when t_db=0 fall=1
meas ac t_ph_c find t_ph when t_db=0 fall=1

* break each stage's common-mode loop at its own sense net
alter @v.xdut.vc1[acmag] = 1
ac dec 40 10k 10g
let cv1 = v(xdut.cm1s)
let ci1 = i(v.xdut.vc1)
alter @v.xdut.vc1[acmag] = 0
alter @i.xdut.ic1[acmag] = 1
ac dec 40 10k 10g
let dd = 2*(ac3.ci1*v(xdut.cm1s) - ac3.cv1*i(v.xdut.vc1)) - ac3.cv1 - i(v.xdut.vc1)
let t1 = dd/(1 - dd)
let t1_db = db(t1)
let t1_ph = 180/pi*cph(t1)
alter @i.xdut.ic1[acmag] = 0
meas ac fc1_hz when t1_db=0 fall=1
meas ac t1_ph_c find t1_ph when t1_db=0 fall=1
alter @v.xdut.vc2[acmag] = 1
ac dec 40 10k 10g
let cv2 = v(xdut.cm2s)
let ci2 = i(v.xdut.vc2)
alter @v.xdut.vc2[acmag] = 0
alter @i.xdut.ic2[acmag] = 1
ac dec 40 10k 10g
let dd = 2*(ac5.ci2*v(xdut.cm2s) - ac5.cv2*i(v.xdut.vc2)) - ac5.cv2 - i(v.xdut.vc2)
let t2 = dd/(1 - dd)
let t2_db = db(t2)
let t2_ph = 180/pi*cph(t2)
alter @i.xdut.ic2[acmag] = 0
meas ac fc2_hz when t2_db=0 fall=1
meas ac t2_ph_c find t2_ph when t2_db=0 fall=1
meas ac t1_dc_db find ac4.t1_db at=10k
meas ac t2_dc_db find t2_db at=10k

* report the figures
let gbw_mhz = ac2.gbw_hz/1e6
let pm_deg = 180 + ac2.t_ph_c
let cm1_pm = 180 + ac4.t1_ph_c
let cm2_pm = 180 + t2_ph_c
let cm_pm_deg = cm1_pm
if cm2_pm lt cm1_pm
  let cm_pm_deg = cm2_pm
end
echo cm1_pm = $&cm1_pm
echo cm2_pm = $&cm2_pm
* refuse a phase that has wrapped past a full turn, because such a margin cannot be read
let wrapped = pm_deg gt 180 or cm1_pm gt 180 or cm2_pm gt 180
if wrapped
  echo margin_readable = 0
  quit 1
end
echo gbw_mhz = $&gbw_mhz
echo pm_deg = $&pm_deg
echo cm_pm_deg = $&cm_pm_deg
.endc
.end
