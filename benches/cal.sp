* Livaro quantizer calibration with the logic, trip points before and after
.include cells/values.spice
.include cells/comparator.spice
.include cells/quantizer.spice
.include benches/fsm_bridge.inc
.param tclk=15.625n vref=0.5 trst={1n+2*tclk}
.csparam trst={trst}
.csparam v_thr={v_thr}
.csparam rail={vdd}

vsupply vsup 0 {vdd}
rsupply vsup vdd 0.05

* 64 MHz clock with 100 ps edges from a 50 ohm driver
vclock clk_src 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclock clk_src clk 50

* ib = IREF/2 with IREF = VREF / R_ref, R_ref a kit resistor at the same corner
vrefsrc vref_node 0 {vref}
vrefmeas vref_node vref_r 0
xrref vref_r 0 0 sky130_fd_pr__res_high_po w=1 l=76
fib 0 ib vrefmeas 0.5

* reset released at the start: the three searches before calibration run while the
* logic waits for the bias, with the trims at code 16 as in reset
vreset rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
xlogic clk rst_n q2 q1 q0 t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half cal rst1 rst2 dump done 0 rc_start rc2 rc1 rc0 vdd 0 fsm_bridge

* y level and search mark, both set from the control section between clock edges;
* 50 ps of filtering gives each step a real edge
vylevel ylevel 0 dc {-v_thr}
rylevel ylevel ydiff 1k
cylevel ydiff 0 50f
vcounted counted 0 dc 0

* INT2 output stand-in: 200 ohm a side around VDD/2
vycm ycm 0 {vdd/2}
eyp yp_src ycm ydiff 0 0.5
eyn yn_src ycm ydiff 0 -0.5
ryp yp_src yp 200
ryn yn_src yn 200

xq yp yn clk cal t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half q0 q1 q2 ib vdd 0 quantizer

* load each comparator with the input gates of its retime latch, channels at the rails
xl2p vdd q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2n 0 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl1p vdd q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl1n 0 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl0p vdd q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl0n 0 q0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(q0) v(q1) v(q2) v(yp) v(yn) v(done) v(vdd) v(counted)
+ v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n)
* Trapezoidal integration with a little damping (xmu 0.4) and a 3 ns step cap. ngspice
* lowers the truncation factor to 1 for the whole circuit when the logic's XSPICE
* devices are present; xtrtol in the control section sets it to 2 (see the design
* failures under "Testbench time" for what 2, 3 and 4 did to the trip points)
.options method=trap xmu=0.4 chgtol=1e-13 klu
* the stop time covers 200 cycles of calibration; the control section ends the run
.tran 1n {1n+270*tclk} 0 3n

.control
set num_threads=1
set xtrtol=2
let period = 15.625n
let lsb = 0.25m
let half_rail = rail / 2

* Search each comparator's trip point by successive approximation in 0.25 mV steps,
* three while the logic waits for the bias and three once done has risen. y moves
* just after a falling clock edge, is left one period to settle, and then each of 8
* decisions is read after the falling edge that follows it, where y moves to the next
* trial.
let edge = -1
set started = 0
foreach phase 0 1
  if $phase = 1
    delete all
    stop when v(done) > $&half_rail
    resume
    let edge = floor((time[length(time) - 1] - 1n) / period - 0.5)
  end
  foreach k 0 1 2
    let center = v_thr * ($k - 1)
    let code = 128
    let bit = 128
    let step = 0
    alter vylevel dc = $&center
    repeat 9
      let edge = edge + 1
      let t_next = 1n + (edge + 0.5) * period + 0.1n
      delete all
      stop when time > $&t_next
      if $started = 0
        set started = 1
        run
      else
        resume
      end
      if step > 0
        let decided = v(q$k)[length(time) - 1] gt half_rail
        if decided
          let code = code - bit
        end
        let bit = bit / 2
        if bit >= 1
          let code = code + bit
        end
      end
      if bit >= 1
        alter vcounted dc = $&rail
      else
        alter vcounted dc = 0
      end
      let level = center + lsb * (code - 128)
      alter vylevel dc = $&level
      let step = step + 1
    end
  end
  if $phase = 0
    alter vylevel dc = 0
  end
end

meas tran t_done when v(done)=$&half_rail rise=1
let cal_cycles = (t_done - trst) / period
print cal_cycles
set wr_singlescale
set wr_vecnames
wrdata cal.txt v(q0) v(q1) v(q2) v(done) v(counted) v(yp) v(yn) v(xq.a0p) v(xq.a0n) v(xq.a1p) v(xq.a1n) v(xq.a2p) v(xq.a2n)
.endc
.end
