* Quantizer clock-to-output delay
.include cells/values.spice
.include cells/comparator.spice
.include cells/quantizer.spice

.param period=15.625n
.param tedge=2n
.param yfrom=-0.6 yto=0

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current tracking a kit resistor, as IREF does
vref ref 0 1.0
xrref ref rsense vss sky130_fd_pr__res_high_po w=1 l=306.7
vsense rsense 0 0
fib vdd ib vsense 1

* Drive y from the INT2 output impedance
vy yd 0 pwl(0 {yfrom} {tedge+period/2} {yfrom} {tedge+period/2+100p} {yto})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vt) v(clk) v(yp) v(yn) v(q0) v(q1) v(q2) v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n)
let tstop = 2n + 15.625n + 5n
op
set vthr = "$&v(vt)"
destroy all

foreach k 0 1 2
  foreach up 1 0
    * Bisect the trip point after the opposite decision
    if $up = 1
      set dir = rise
      let start = -0.6
    else
      set dir = fall
      let start = 0.6
    end
    let th = $vthr*($k - 1)
    let lo = th - 0.01
    let hi = th + 0.01
    alterparam yfrom = $&start
    repeat 9
      let mid = (lo + hi)/2
      alterparam yto = $&mid
      reset
      tran 50p $&tstop 0 50p
      let over = v(q$k)[length(v(q$k)) - 1] - vecmax(v(clk))/2
      set decided = $&over
      destroy all
      if $decided > 0
        let hi = mid
      else
        let lo = mid
      end
    end
    let trip = (lo + hi)/2
    let errmv = (trip - th)*1000
    echo "trip_{$k}_{$dir}_mv = $&errmv"

    * Apply 1 mV of overdrive and record the edge
    let ytest = trip + 0.001*(2*$up - 1)
    alterparam yto = $&ytest
    reset
    tran 10p $&tstop 0 10p
    wrdata qdelay_{$k}_{$dir}.txt v(clk) v(q$k) v(yp)-v(yn) v(xq.a{$k}p)-v(xq.a{$k}n)
    destroy all
  end
end
.endc
.end
