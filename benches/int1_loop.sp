* int1 loop margins by Tian's method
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

* drive the source, resonator feedback and reset
vsrc src 0 {vdd/2}
rsp src inp 100
rsn src inn 100
ryp src yp 100
ryn src yn 100
vrst rstd 0 0
rrst rstd rst 100

* load the summing nodes with DAC1 output capacitance
cdacp sump 0 30f
cdacn sumn 0 30f

* load with R_12 into the virtual ground of int2
vvg vg 0 {vdd/2}
xr12p outp vg 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
xr12n outn vg 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
cnp outp 0 20f
cnn outn 0 20f

* close a DC-only path across C1, pole near 1 kHz
rdcp outp sump 100meg
rdcn outn sumn 100meg

* RC code 000: the largest banks, with every bank switch in the loop
xdut inp inn yp yn sump sumn outp outn 0 0 0 rst vcm ib vdd 0 int1

.control
op
let vcm0 = v(vcm)
let outp_mv = 1000*(v(outp) - vcm0)
let outn_mv = 1000*(v(outn) - vcm0)
let ok = abs(outp_mv) lt 10 and abs(outn_mv) lt 10
echo outp_mv = $&outp_mv
echo outn_mv = $&outn_mv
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
let a = (v(outp) - v(outn))/(v(xdut.ap) - v(xdut.an))
let dv1 = (v(sumn) - v(sump))/2
let di1 = (i(v.xdut.vdp) - i(v.xdut.vdn))/2
wrdata opamp.txt a
alter @v.xdut.vdp[acmag] = 0
alter @v.xdut.vdn[acmag] = 0
alter @i.xdut.idp[acmag] = 1
alter @i.xdut.idn[acmag] = 1
alter @i.xdut.idn[acphase] = 180
ac dec 40 10k 10g
let dv2 = (v(sumn) - v(sump))/2
let di2 = (i(v.xdut.vdp) - i(v.xdut.vdn))/2
wrdata dm.txt ac1.dv1 ac1.di1 dv2 di2
alter @i.xdut.idp[acmag] = 0
alter @i.xdut.idn[acmag] = 0

* break each stage's common-mode loop at its own sense net
alter @v.xdut.vc1[acmag] = 1
ac dec 40 10k 10g
let cv1 = v(xdut.cm1s)
let ci1 = i(v.xdut.vc1)
alter @v.xdut.vc1[acmag] = 0
alter @i.xdut.ic1[acmag] = 1
ac dec 40 10k 10g
let cv2 = v(xdut.cm1s)
let ci2 = i(v.xdut.vc1)
wrdata cm1.txt ac3.cv1 ac3.ci1 cv2 ci2
alter @i.xdut.ic1[acmag] = 0
alter @v.xdut.vc2[acmag] = 1
ac dec 40 10k 10g
let cv1 = v(xdut.cm2s)
let ci1 = i(v.xdut.vc2)
alter @v.xdut.vc2[acmag] = 0
alter @i.xdut.ic2[acmag] = 1
ac dec 40 10k 10g
let cv2 = v(xdut.cm2s)
let ci2 = i(v.xdut.vc2)
wrdata cm2.txt ac5.cv1 ac5.ci1 cv2 ci2
alter @i.xdut.ic2[acmag] = 0
.endc
.end
