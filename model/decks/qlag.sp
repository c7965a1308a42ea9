* Livaro model parameters: comparator input lag under a clocked ramp

.param tclk=15.625n

* supplies, reference current and bias
vdd vdd 0 {vdd}
vrefsrc vref_node 0 0.5
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
firef iref 0 vrefmeas 1
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd 0 bias
vcmr cmr 0 {vdd/2}

* y ramps through comparator 1's trip point at tc, 10 mV/ns as a -3 dBFS tone near 2 MHz
.param tc=16n slope=10e6 trip={TRIP}
vyd yd 0 pwl(0 {trip-slope*tc} 30n {trip+slope*(30n-tc)})
eyp ypi cmr yd 0 0.5
eyn yni cmr yd 0 -0.5
ryp ypi yp 200
ryn yni yn 200
cyp yp 0 {c_h}
cyn yn 0 {c_h}

* clock rising at 2 ns and 17.6 ns, so the second decision starts from the preamp
* reset of the first, as every decision in the loop does
vck ckn 0 pulse({vdd} 0 1.95n 100p 100p {tclk/2-100p} {tclk})
xckn clk ckn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckp clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration off, every trim at code 16
vcal cal 0 0
vhalf half 0 0
vhi hi 0 {vdd}
xq yp yn clk cal hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 half q0 q1 q2 ib_q vdd 0 quantizer
xrt q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd 0 retime

.save v(clk) v(q1)
.options klu
.tran 10p 21n 0 40p

.control
set num_threads=1

* Bisect the crossing time between a ramp that crosses 2.4 ns before the second
* edge (decision high) and one that crosses at it (decision low), to 38 ps in six
* runs; 40 ps steps moved the lag by 31 ps against 20 ps steps at tt
let half_rail = {VDD} / 2
let t_clock = 0
let lo = 15.4n
let hi = 17.8n
let k = 0
while k < 6
  let mid = (lo + hi) / 2
  alterparam tc = $&mid
  reset
  tran 10p 21n 0 40p
  meas tran q_after find v(q1) at=20.9n
  meas tran t_edge when v(clk)=$&const.half_rail rise=2
  if q_after > const.half_rail
    let const.lo = const.mid
  else
    let const.hi = const.mid
  end
  let const.t_clock = t_edge
  setplot const
  let k = k + 1
end
let lag = const.t_clock - (const.lo + const.hi) / 2
let lag_span = const.hi - const.lo
let lag_low = const.t_clock - 17.8n
let lag_high = const.t_clock - 15.4n
print lag lag_span lag_low lag_high
echo qlag_done = 1
.endc
.end
