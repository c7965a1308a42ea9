* int1 against the input common mode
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

* input source common mode swept in the control section, 100 ohm a side
vsrc src 0 {vdd/2}
rsp src inp 100
rsn src inn 100

* resonator feedback from y at VCM, as INT2's common-mode loop holds it
vyy ysrc 0 {vdd/2}
ryp ysrc yp 100
ryn ysrc yn 100

* close a 1 Mohm DC path across C1 so that .op has a solution; the integrator keeps
* its own summing-node common mode, which follows the input through R_in against R_g
rdcp sump outp 1meg
rdcn sumn outn 1meg

* load with R_12 into the virtual ground of int2
vvg vg 0 {vdd/2}
xr12p outp vg 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
xr12n outn vg 0 sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}

xdut inp inn yp yn sump sumn outp outn 0 0 0 0 vcm ib vdd 0 int1

* refer the output to the input through the DC gain 1 Mohm / R_in
.csparam half_rail={vdd/2}
.csparam dc_gain={1e6/r_in}

.control
* keep the figures in variables, because every op opens a plot of its own
op
let offset_mid = (v(outp) - v(outn)) / dc_gain
set offset_mid = "$&offset_mid"
let cm_mid = (v(outp) + v(outn)) / 2
set cm_mid = "$&cm_mid"
set gain = "$&dc_gain"
set half = "$&half_rail"
set shift_worst = 0
set cm_worst = 0

* read the shifts of the input-referred offset and the output common mode at +-100 mV
foreach delta -0.1 0.1
  let level = $half + $delta
  set level = "$&level"
  alter vsrc dc = $level
  op
  let shift = abs((v(outp) - v(outn)) / $gain - $offset_mid) * 1000
  let cm_error = abs((v(outp) + v(outn)) / 2 - $cm_mid) * 1000
  let sum_cm = (v(sump) + v(sumn)) / 2
  echo input at $level V: summing nodes at $&sum_cm V, offset shift $&shift mV, output CM shift $&cm_error mV
  if shift > $shift_worst
    set shift_worst = "$&shift"
  end
  if cm_error > $cm_worst
    set cm_worst = "$&cm_error"
  end
end
echo cm_offset_shift_mv = $shift_worst
echo cm_output_error_mv = $cm_worst
.endc
.end
