* sh loop margins in hold and track by Tian's method
.include cells/values.spice
.include cells/sh.spice
.option num_threads=1

* stand in for supplies, bias and vcm
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
iib vbias ib 10u
vcmref vcmref 0 {vdd/2}
rcm vcmref vcm 20k
ccm vcm 0 10p

* stand in for y, hold the clock high and reset low
vsrc src 0 {vdd/2}
rsp src inp 100
rsn src inn 100
vclk clkd 0 {vdd}
rclk clkd clk 100
vrst rstd 0 0
rrst rstd rst 100

* load with C_a into the virtual ground of int2
vvg vg 0 {vdd/2}
xcap outp vg sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_a/2e-15)-0.15} l={sqrt(c_a/2e-15)-0.15}
xcan outn vg sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_a/2e-15)-0.15} l={sqrt(c_a/2e-15)-0.15}
cbap outp 0 {0.05*c_a}
cban outn 0 {0.05*c_a}

* close a DC-only path to the floating plate b nodes, pole near 1 kHz
rdcp outp xdut.hbp 1g
rdcn outn xdut.hbn 1g

xdut inp inn outp outn clk rst vcm ib vdd 0 sh

.control
* hold: clock high, C_a on the output through the slave switch
op
let vcm0 = v(vcm)
let outp_mv = 1000*(v(outp) - vcm0)
let outn_mv = 1000*(v(outn) - vcm0)
let ok = abs(outp_mv) lt 10 and abs(outn_mv) lt 10
echo outp_hold_mv = $&outp_mv
echo outn_hold_mv = $&outn_mv
echo hold_cm_hold_v = $&v(xdut.hbp)
echo o1_cm_hold_v = $&v(xdut.xota.o1a)
echo cm1c_hold_v = $&v(xdut.cm1c)
echo cm2c_hold_v = $&v(xdut.cm2c)
let idd_ma = -1000*i(vdd)
echo idd_hold_ma = $&idd_ma
if ok
  echo op_hold_ok = 1
else
  echo op_hold_ok = 0
  quit 1
end

* take the op-amp gain across C_a, because above a few hundred MHz the slave switch hides C_a from the op-amp output
* inject voltage then current at the op-amp inputs for the differential loop
alter @v.xdut.vdp[acmag] = 1
alter @v.xdut.vdn[acmag] = 1
alter @v.xdut.vdn[acphase] = 180
ac dec 40 10k 10g
let a = (v(outp) - v(outn))/(v(xdut.ap) - v(xdut.an))
let dv1 = (v(xdut.hbn) - v(xdut.hbp))/2
let di1 = (i(v.xdut.vdp) - i(v.xdut.vdn))/2
wrdata opamp_hold.txt a
alter @v.xdut.vdp[acmag] = 0
alter @v.xdut.vdn[acmag] = 0
alter @i.xdut.idp[acmag] = 1
alter @i.xdut.idn[acmag] = 1
alter @i.xdut.idn[acphase] = 180
ac dec 40 10k 10g
let dv2 = (v(xdut.hbn) - v(xdut.hbp))/2
let di2 = (i(v.xdut.vdp) - i(v.xdut.vdn))/2
wrdata dm_hold.txt ac1.dv1 ac1.di1 dv2 di2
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
wrdata cm1_hold.txt ac3.cv1 ac3.ci1 cv2 ci2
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
wrdata cm2_hold.txt ac5.cv1 ac5.ci1 cv2 ci2
alter @i.xdut.ic2[acmag] = 0

* track: clock low, the autozero switches close the unity-gain loop without C_a
alter vclk dc = 0
op
let vcm0 = v(vcm)
let outp_mv = 1000*(v(xdut.op) - vcm0)
let outn_mv = 1000*(v(xdut.on) - vcm0)
let ok = abs(outp_mv) lt 10 and abs(outn_mv) lt 10
echo outp_track_mv = $&outp_mv
echo outn_track_mv = $&outn_mv
echo hold_cm_track_v = $&v(xdut.hbp)
echo o1_cm_track_v = $&v(xdut.xota.o1a)
echo cm1c_track_v = $&v(xdut.cm1c)
echo cm2c_track_v = $&v(xdut.cm2c)
let idd_ma = -1000*i(vdd)
echo idd_track_ma = $&idd_ma
if ok
  echo op_track_ok = 1
else
  echo op_track_ok = 0
  quit 1
end

* inject voltage then current at the op-amp inputs for the differential loop
alter @v.xdut.vdp[acmag] = 1
alter @v.xdut.vdn[acmag] = 1
alter @v.xdut.vdn[acphase] = 180
ac dec 40 10k 10g
let a = (v(xdut.op) - v(xdut.on))/(v(xdut.ap) - v(xdut.an))
let dv1 = (v(xdut.hbn) - v(xdut.hbp))/2
let di1 = (i(v.xdut.vdp) - i(v.xdut.vdn))/2
wrdata opamp_track.txt a
alter @v.xdut.vdp[acmag] = 0
alter @v.xdut.vdn[acmag] = 0
alter @i.xdut.idp[acmag] = 1
alter @i.xdut.idn[acmag] = 1
alter @i.xdut.idn[acphase] = 180
ac dec 40 10k 10g
let dv2 = (v(xdut.hbn) - v(xdut.hbp))/2
let di2 = (i(v.xdut.vdp) - i(v.xdut.vdn))/2
wrdata dm_track.txt ac7.dv1 ac7.di1 dv2 di2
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
wrdata cm1_track.txt ac9.cv1 ac9.ci1 cv2 ci2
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
wrdata cm2_track.txt ac11.cv1 ac11.ci1 cv2 ci2
alter @i.xdut.ic2[acmag] = 0
.endc
.end
