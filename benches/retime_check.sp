* Retime check
.include cells/values.spice
.param tclk=15.625n

* supply and a 64 MHz clock through the clock tree's 200 ohm
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 200
cwclk clk 0 10f

* drive q as the comparators' SR latches do, changing 0.15 ns after the edge in even
* cycles (half the comparators' fastest) and 7.0 ns after it in odd ones (beyond their
* 6 ns limit)
vq0 f0 0 pwl(0n 0 22.625n 0 22.725n 1 85.125n 1 85.225n 0 93.9n 0 94n 1 116.375n 1 116.475n 0 125.15n 0 125.25n 1 178.875n 1 178.975n 0 187.65n 0 187.75n 1 250.15n 1 250.25n 0 272.625n 0 272.725n 1)
vq1 f1 0 pwl(0n 0 22.625n 0 22.725n 1 31.4n 1 31.5n 0 53.875n 0 53.975n 1 85.125n 1 85.225n 0 93.9n 0 94n 1 116.375n 1 116.475n 0 147.625n 0 147.725n 1 178.875n 1 178.975n 0 218.9n 0 219n 1 250.15n 1 250.25n 0 272.625n 0 272.725n 1)
vq2 f2 0 pwl(0n 0 22.625n 0 22.725n 1 31.4n 1 31.5n 0 62.65n 0 62.75n 1 85.125n 1 85.225n 0 147.625n 0 147.725n 1 178.875n 1 178.975n 0 241.375n 0 241.475n 1 250.15n 1 250.25n 0)
bq0 q0s 0 v=v(vdd)*v(f0)
bq1 q1s 0 v=v(vdd)*v(f1)
bq2 q2s 0 v=v(vdd)*v(f2)
rq0 q0s q0 1k
rq1 q1s q1 1k
rq2 q2s q2 1k

* retime under test
xretime q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd 0 retime

* load d and db with DAC1, DAC2 and DAC0, outputs held at VCM
vcm cm 0 {vdd/2}
vdump dump 0 0
ib1 vdd ib1 {4*i_dac1}
ib2 vdd ib2 {4*i_dac2}
ib0 vdd ib0 {4*i_dac0}
xdac1 d2 d1 d0 db2 db1 db0 dump cm cm ib1 vdd 0 dac iu={i_dac1}
xdac2 d2 d1 d0 db2 db1 db0 dump cm cm ib2 vdd 0 dac iu={i_dac2}
xdac0 d2 d1 d0 db2 db1 db0 dump cm cm ib0 vdd 0 dac iu={i_dac0}
cwd0 d0 0 10f
cwd1 d1 0 10f
cwd2 d2 0 10f
cwdb0 db0 0 10f
cwdb1 db1 0 10f
cwdb2 db2 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(d0) v(d1) v(d2) v(db0) v(db1) v(db2)
tran 5p 310n 0 25p
let t = 15.625n
meas tran vdd_v avg v(vdd)
let mid = vdd_v/2

* find the first falling clock edge at the pin
meas tran tclkf when v(clk)=$&mid fall=1

* time every d and db edge after the first output period
let worst_delay = 0
let best_delay = 1
let worst_skew = 0
let k = 1
while k <= 9
  meas tran td when v(d0)=$&mid cross=$&k td=25n
  meas tran tdb when v(db0)=$&mid cross=$&k td=25n
  let dl = td - tclkf - floor((td - tclkf)/t)*t
  let sk = abs(tdb - td)
  if dl > worst_delay
    let worst_delay = dl
  end
  if dl < best_delay
    let best_delay = dl
  end
  if sk > worst_skew
    let worst_skew = sk
  end
  let k = k + 1
end
let k = 1
while k <= 11
  meas tran td when v(d1)=$&mid cross=$&k td=25n
  meas tran tdb when v(db1)=$&mid cross=$&k td=25n
  let dl = td - tclkf - floor((td - tclkf)/t)*t
  let sk = abs(tdb - td)
  if dl > worst_delay
    let worst_delay = dl
  end
  if dl < best_delay
    let best_delay = dl
  end
  if sk > worst_skew
    let worst_skew = sk
  end
  let k = k + 1
end
let k = 1
while k <= 8
  meas tran td when v(d2)=$&mid cross=$&k td=25n
  meas tran tdb when v(db2)=$&mid cross=$&k td=25n
  let dl = td - tclkf - floor((td - tclkf)/t)*t
  let sk = abs(tdb - td)
  if dl > worst_delay
    let worst_delay = dl
  end
  if dl < best_delay
    let best_delay = dl
  end
  if sk > worst_skew
    let worst_skew = sk
  end
  let k = k + 1
end

* compare d at (n+2)T with q[n] from the source pattern
compose bit0 values 0 1 1 1 1 0 1 0 1 1 1 0 1 1 1 1 0 1
compose bit1 values 0 1 0 1 1 0 1 0 0 1 1 0 0 0 1 1 0 1
compose bit2 values 0 1 0 0 1 0 0 0 0 1 1 0 0 0 0 1 0 0
let errors = 0
let n = 0
while n < 17
  let ts = (n + 2)*t
  meas tran s0 find v(d0) at=$&ts
  meas tran s1 find v(d1) at=$&ts
  meas tran s2 find v(d2) at=$&ts
  meas tran sb0 find v(db0) at=$&ts
  if (s0 > mid) ne bit0[n]
    let errors = errors + 1
  end
  if (s1 > mid) ne bit1[n]
    let errors = errors + 1
  end
  if (s2 > mid) ne bit2[n]
    let errors = errors + 1
  end
  if (sb0 > mid) eq bit0[n]
    let errors = errors + 1
  end
  let n = n + 1
end
meas tran dmin min v(d1) from=40n to=300n
meas tran dmax max v(d1) from=40n to=300n

* report
let retime_delay_ps = worst_delay*1e12
let retime_delay_min_ps = best_delay*1e12
let skew_ps = worst_skew*1e12
let retime_errors = errors
let d_undershoot_mv = -dmin*1e3
let d_overshoot_mv = (dmax - vdd_v)*1e3
print retime_delay_ps retime_delay_min_ps skew_ps retime_errors d_undershoot_mv d_overshoot_mv
.endc
.end
