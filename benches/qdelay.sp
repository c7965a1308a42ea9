* Quantizer clock-to-output delay
.include cells/values.spice
.include cells/comparator.spice
.include cells/quantizer.spice

.param period=15.625n
.param tedge=2n

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current tracking a kit resistor, as IREF does
vref ref 0 1.0
xrref ref rsense vss sky130_fd_pr__res_high_po w=1 l=306.7
vsense rsense 0 0
fib vdd ib vsense 1

* Drive y from the INT2 output impedance, stepping from one level to the other in
* 100 ps; the levels are sources that the control section alters without a reset
vfrom from 0 -0.6
vto to 0 0
vstep step 0 pwl(0 0 {tedge+period/2} 0 {tedge+period/2+100p} 1)
byd yd 0 v=v(from) + (v(to) - v(from))*v(step)
vcm cm 0 {vdd/2}
eyp ypi cm yd 0 0.5
eyn yni cm yd 0 -0.5
ryp ypi yp 200
ryn yni yn 200
cyp yp vss {c_h}
cyn yn vss {c_h}

* Clock through a kit inverter
vck ckn 0 pulse({vdd} 0 {tedge-50p} 100p 100p {period/2-100p} {period})
xckn clk ckn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckp clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Expose the threshold to the control section
vthr vt 0 {v_thr}

* Hold calibration off, every trim at code 16
vcal cal 0 0
vhi hi 0 {vdd}
vlo lo 0 0
xq yp yn clk cal hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo lo q0 q1 q2 ib vdd vss quantizer

* Load the outputs with the retime cell
xrt q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd vss retime

* KLU solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vt) v(clk) v(yp) v(yn) v(q0) v(q1) v(q2) v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n)
* Read every decision 12 ns after the deciding edge, before the next one: a
* decision read sooner finds the overdrive at which the comparator takes that long,
* not its trip point, and the 1 mV record must be as long to show a slow edge
let tstop = 2n + 15.625n + 12n
op
set vthr = "$&v(vt)"
destroy all

foreach k 0 1 2
  let th = $vthr*($k - 1)
  foreach up 1 0
    * Bisect the trip point within 20 mV of the threshold after the opposite
    * decision, ten steps each way. The falling edge's trip lies 1 to 4 mV under the
    * rising edge's at every corner (decision memory of the drawn comparators), so it
    * gets the whole window too. The extracted comparators trip up to 11 mV off at
    * code 16 after the 0.6 V step at ss_hot.
    if $up = 1
      set dir = rise
      alter vfrom dc = -0.6
    else
      set dir = fall
      alter vfrom dc = 0.6
    end
    let lo = th - 0.02
    let hi = th + 0.02
    let lo_moved = 0
    let hi_moved = 0
    repeat 10
      let mid = (lo + hi)/2
      alter vto dc = $&mid
      * a decision needs no fine step: 200 ps moves a trip point by one step at most
      tran 50p $&tstop 0 200p
      let over = v(q$k)[length(v(q$k)) - 1] - vecmax(v(clk))/2
      set decided = $&over
      destroy all
      if $decided > 0
        let hi = mid
        let hi_moved = 1
      else
        let lo = mid
        let lo_moved = 1
      end
    end
    let trip = (lo + hi)/2
    let errmv = (trip - th)*1000
    echo "trip_{$k}_{$dir}_mv = $&errmv"

    * Apply 1 mV of overdrive and record the edge; a 50 ps step cap keeps the delay
    * within 2 ps of a 20 ps cap
    * A search that never moved one end found no trip point in the window: it writes
    * no record, so the post fails on the missing file.
    if lo_moved = 1 & hi_moved = 1
      let ytest = trip + 0.001*(2*$up - 1)
      alter vto dc = $&ytest
      tran 10p $&tstop 0 50p
      wrdata qdelay_{$k}_{$dir}.txt v(clk) v(q$k) v(yp)-v(yn) v(xq.a{$k}p)-v(xq.a{$k}n)
      destroy all
    else
      echo "trip_{$k}_{$dir}: no trip point within 20 mV of the threshold"
    end
  end
end
.endc
.end
