* Comparator trip point against trim code
.include cells/values.spice
.include cells/comparator.spice
.include cells/trimdac.spice

.param period=15.625n
.param vin=0
.param b4=0 b3=0 b2=0 b1=0 b0=0 bh=0

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current tracking a kit resistor, as IREF does
vref ref 0 1.0
xrref ref rsense vss sky130_fd_pr__res_high_po w=1 l=306.7
vsense rsense 0 0
fib vdd ib vsense 1

* Drive the input through the threshold tap resistance
vcm cm 0 {vdd/2}
ep inpi cm vd 0 0.5
en inni cm vd 0 -0.5
vd vd 0 {vin}
rp inpi inp 3.1k
rn inni inn 3.1k

* Clock through a kit inverter
vck ckn 0 pulse({vdd} 0 {1n-50p} 100p 100p {period/2-100p} {period})
xckn clk ckn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckp clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the trim code from parameters
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
vth half 0 {bh*vdd}

xdut inp inn clk t4 t3 t2 t1 t0 half q qb ib vdd vss comparator

* Load the output like the retime input
xn1 z1 q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 z1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 z2 q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 z2 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cq q vss 5f

.control
set num_threads=1
save v(clk) v(q)
let tstop = 1n + 15.625n + 3n
let codes = vector(11)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 7
let codes[3] = 8
let codes[4] = 15
let codes[5] = 16
let codes[6] = 23
let codes[7] = 24
let codes[8] = 30
let codes[9] = 31
let codes[10] = 16
let trips = vector(11)

let n = 0
while n < 11
  * Set the code, and half for the last entry
  let c = codes[n]
  let bit4 = floor(c/16)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  let bith = floor(n/10)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  alterparam bh = $&bith

  * Bisect the trip point on the second decision
  let lo = -0.06
  let hi = 0.06
  repeat 13
    let mid = (lo + hi)/2
    alterparam vin = $&mid
    reset
    tran 50p $&tstop 0 50p
    let over = v(q)[length(v(q)) - 1] - vecmax(v(clk))/2
    set decided = $&over
    destroy all
    if $decided > 0
      let hi = mid
    else
      let lo = mid
    end
  end
  let trips[n] = 1000*(lo + hi)/2
  let shown = trips[n]
  echo "code $&c half $&bith trip $&shown mV"
  let n = n + 1
end

* Report range, steps and the half step
let range = trips[9] - trips[0]
let lsb = range/31
let steps = vector(5)
let steps[0] = trips[1] - trips[0]
let steps[1] = trips[3] - trips[2]
let steps[2] = trips[5] - trips[4]
let steps[3] = trips[7] - trips[6]
let steps[4] = trips[9] - trips[8]
let smallest = vecmin(steps)
let largest = vecmax(steps)
let halfstep = trips[5] - trips[10]
let centre = (trips[4] + trips[5])/2
let low = trips[0]
let high = trips[9]
echo "trim_low_mv = $&low"
echo "trim_high_mv = $&high"
echo "trim_range_mv = $&range"
echo "lsb_mv = $&lsb"
echo "step_min_mv = $&smallest"
echo "step_max_mv = $&largest"
echo "half_mv = $&halfstep"
echo "centre_mv = $&centre"
.endc
.end
