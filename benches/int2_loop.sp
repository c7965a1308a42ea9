* int2 loop margins by Tian's method
.include cells/values.spice
.include cells/int2.spice
.include cells/comparator.spice
.include cells/trimdac.spice
.include cells/quantizer.spice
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

* load with the quantizer itself: its level-shift legs with their threshold currents,
* the comparator inputs and the wiring between the blocks, clock low, trims mid-scale
iqb vdd qib 10u
vqlo qlo 0 0
vqhi qhi 0 {vdd}
xq yp yn qlo qlo qhi qlo qlo qlo qlo qhi qlo qlo qlo qlo qhi qlo qlo qlo qlo qlo q0 q1 q2 qib vdd 0 quantizer
cwyp yp 0 20f
cwyn yn 0 20f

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
