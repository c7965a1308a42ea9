# Design failures

Each entry is a failure met while designing Livaro, with its cause and its fix.

## System design

- **Loop fit diverged.** The first fit matched the impulse response of the whole
  loop with the fast loop closed. With a above 1 that response grows as (-a)^n, so
  the late samples swamped the fit and left a loop pole at 1.36. The fit now matches
  the DAC paths with the fast loop open to L minus the fast loop's own sampled
  response, which keeps the NTF poles and leaves 1 + P as the extra zero.
- **Best NTF was unstable.** OBG 2.1 gave the highest SQNR at -3 dBFS on one tone but
  ran away on a slow -3 dBFS tone and on DC inputs from 0.72 of full scale.
  `make design` now takes the best NTF that survives DC steps to 0.8 of full scale
  and slow and fast tones at both phases.
- **DC gain 1.8 % low.** With the input weighted like DAC1, the resonator g leaves
  a DC gain of k1/(k1 + g). The input resistor is now sized for k1 + g.
- **Symmetric Hann window.** `np.hanning(N)` leaks a coherent tone into bins beyond its
  neighbours and capped the measured SNDR near 65 dB. The periodic window
  `np.hanning(N + 1)[:-1]` is used.
- **STF computed on an unstable path.** The forward gain was first taken with the
  fast loop alone closed, which is unstable for a above 1, and gave NaN. The STF is
  now read from the whole closed loop with a unity-gain quantizer.

## Logic and testbenches

- **Logic outputs unknown.** d_cosim maps the first node of an XSPICE vector to the
  most significant bit of the Verilog port. Listed least significant first, reset
  and clock landed on constant inputs and every output stayed unknown. The bridge
  now lists the nodes most significant first.
- **Logic clocked twice a period.** The clock entered the logic through an adc_bridge
  with an unknown band between its two thresholds, so each falling edge gave two
  negative edges (1 to unknown, unknown to 0) and calibration finished in half the
  cycles. The bridge now has one threshold at mid-rail.
- **Whole modulator at 9 s a cycle.** The transient step was capped by the print step
  of 0.1 ns, so quiet stretches took 160 points a cycle. The modulator testbenches now
  give a 1 ns cap, gear integration with a looser truncation factor and KLU: about
  2 s a cycle, with the calibration trip points equal to 0.01 mV.
- **Trip point outside its window.** The level-shift mismatch moves an outer threshold
  in y by several mV, which calibration does not see. A +-6 mV window after
  calibration missed the trip in three of ten samples at tt, and a +-10 mV window in
  one sample at ss_cold. The windows after calibration are now +-16 mV.
- **DC error read off a plain mean.** The mean of 200 four-level codes steps in 0.33 %
  of full scale and carries the integrator states at the window's ends. On the sampled
  loop at 1/8 of full scale from rest it was 0.23 % away from the loop's own long-run
  mean; a symmetric sinc-squared weighting over the same 200 codes is 0.018 % away, and
  `mod_dc` now uses it at every corner.
- **DC testbench input reversed.** The offset sources of the DC input were written with
  their nodes swapped, so the input was -1/8 of full scale and the error read 25 %.

## Amplifiers

- **Second-stage current set by the first-stage level.** A common-source second stage
  gated by o1 ran at 350 to 440 uA instead of 100 to 150 uA because of the first
  stage's CM error, and the outputs fell to 0.33 V. The second stage is now a pair with
  its own tail, and the first-stage CMFB compares o1 with vcm.
- **Output common mode 70 mV high.** A diode-loaded CMFB error amplifier had too little
  gain. It is now a high-gain error amplifier compensated by R_z and C_c (error 4 mV).
- **First-stage gain 47 dB.** The pmos loads are now 1 um long and the second-stage pair
  wider (51 to 52 dB).
- **S/H gain 0.96.** The gate-drain capacitance of the feed-forward pair acts as a
  feedback capacitor in hold. Shorted half-size dummies on the opposite outputs cancel
  it.
- **S/H slow settling.** A small autozero switch left plate b charging when sampled,
  and a 0.4 pF ccomp left a slow doublet near 70 MHz. The autozero switch is 2/4 um
  and the S/H ota uses ccomp = 0.07 pF.
- **S/H slave 1.45 ns late.** A long-channel delay chain delayed the slave. One inverter
  after bd now drives it.
- **S/H phase margin 18 deg at ss_cold.** The flip-around switch's resistance sat in the
  hold loop. It is now a 10/0.35 um LVT n and p pair (65 deg).
- **S/H loop read 440 deg of margin at ss_hot.** The loop gain phase turned up below
  1 MHz and the measure wrapped. The decks and `measure/margins.py` now refuse a margin
  above 180 deg, so the figure is missing rather than false.
- **S/H dead at 1.7 V, ss, cold.** With y at mid-rail, the standard-Vt sampling and
  slave switches were nearly off, so the held value reached 10 % of the input at ss_cold
  and 92 % at ss_hot (`sh_step`, which had run at tt only). The sampling, autozero and
  slave switches are now lvt. Three attempts at the held gain:
  1. lvt switches at the old widths, pmos at its shortest l of 0.35 um: ss_cold -0.14 %,
     but tt +1.38 %, because the larger lvt pmos channel injects signal-dependent charge
     into C_a when the slave opens;
  2. smaller pmos switches to balance the channel charge: tt -0.11 %, but ss_cold -17 %,
     because at mid-rail and 1.7 V the body effect leaves the nmos off and the pmos
     carries the step;
  3. 8 um lvt slave switches with half-size dummies that take back the channel charge:
     tt -0.50 %, ff_cold -0.35 %, but ss_cold -1.53 % and ss_hot +1.42 %. At ss_cold the
     master itself holds 1.1 to 1.7 % low; at ss_hot the error follows the previous step.
     A stronger autozero switch made both worse (-1.80 %, +1.65 %).
  The sh_gain row stays open at the slow corners with these figures.
- **No S/H margin at ss_hot.** The dummies that neutralise the feed-forward pair's
  gate-drain charge over-cancel at 105 C, where their gate-to-output capacitance
  triples. About 1 fF of net output-to-input capacitance times the op-amp gain made the
  input capacitance -390 fF, which outweighs C_h and closes a local loop inside the
  op-amp around the probe. The dummies are now 18 um instead of 20 um, and pm_sh at
  ss_hot is 81 deg.

## Quantizer

- **Threshold drift after a large step in y.** The taps swing 0.45 V and kicked the
  mirror gates through their gate-drain capacitance, leaving the threshold 5 mV off
  7 ns later. Wide-swing cascodes hold the threshold sinks and sources.
- **Thresholds 3.5 % low with the cascodes.** The mirror diodes sat at a different
  drain voltage from their copies. The diodes now have the same cascode.
- **Tap settling.** 10 uA into 13.3 kohm against 50 fF of preamp input left 0.5 mV at the
  clock edge. The shifts now use 40 uA into 3.1 kohm.
- **6.5 mV of hysteresis.** The NAND set-reset latch loaded the two latch outputs
  unequally with its stored state. Inverters buffer both outputs into a NOR latch.
- **Preamp tail at 0.04 V.** Two new net names collided with the preamp source nodes.
  The nets were renamed.
- **Thresholds 4 % off.** The resistor length came from the sheet resistance alone. It
  now comes from a length fitted in simulation.

## DACs, bias and retiming

- **DAC currents still moving at 3 us.** Each DAC's pmos diode and its three unit sources
  share one gate of about 900 um2, fed by a single unit current, so the gate of DAC2
  (3.3 uA) took 3.1 us after the supply ramp to bring the unit current within 0.2 %
  (`bias_settle` at tt), while calibration was released at 1.2 us. Both DAC diodes and
  the bias outputs now run at four unit currents in four unit devices, so the gate
  settles in about 0.45 of the time: 1.63 us at tt and 1.70 us at ss_hot, with the same
  unit sizes and so the same mismatch.
- **Trim range short at the slow corners.** `comp_trim`, run at every corner for the
  first time, gave -37.1 to +37.6 mV at ss_cold and -39.5 to +40.0 mV at ss_hot against
  the +-40 mV the calibration needs. The trim units are now 1.3 um wide instead of
  1.15 um: -43.9 to +44.3 mV at ss_cold, LSB 3.07 mV at tt.
- **DAC compliance sweep ran out of range at ff_cold.** At 1.9 V the DAC1 sink stays
  within 1 % beyond -0.45 V, so the measure found no edge and voided the run. The sweep
  now spans +-0.7 V.

- **Parameter named ln.** ngspice read it as its logarithm function. The size
  parameters were renamed.
- **Channels over 20 um.** The kit's models end at l = 20 um. Lengths are capped there
  and the widths rebalanced.
- **Mixed channel lengths in bias.** Outputs at l = 2 and 4 against an l = 8 diode came
  out 16 % and 8 % high. Their widths are trimmed, which holds at tt only.
- **Retime skew 162 ps.** A weak pull-up launched one inverter late. Stronger clock
  buffers and a 5/1 output stage bring it to 9 ps.
- **Retime overshoot 190 mV.** Clock devices moved to the rails let the hold-phase
  node changes couple into the floating output. They were moved back and a weak keeper
  added (86 mV).

## RC tuning

- **Tap moved 0.15 V each clock.** The comparator's input pair kicked the bare tap
  through its gate capacitance, and the 119 kohm tap took 5 ns to recover, where the
  1 pF replica moved 10 mV. The first search at tt ended at code 6 (14 % low). The tap
  now carries a MIM as large as the replica, so both inputs take the same kick.
- **C1 bank read 1.5 % low.** The testbench first stepped the bottom plate in 100 ps,
  and the record held too few time points across the charge spike. The step now takes
  20 ns.
- **Loop R*C read 3.7 % high.** Timing a step response through R_in into the bank also
  timed the switch junctions and the resistor's own capacitance on the top plate,
  which the integrator's virtual ground hides. R_in and the bank are now read
  separately, each with its other end held.
- **Code 5 at tt.** The ramp gain was first read at the logic's falling edge, half a
  clock after the comparator decides, which put the threshold 7 % low. It is now read
  at the deciding rising edge (0.954 of I*t/C against I*R_tap).
- **Three bits cannot hold 5 % over RC 0.70 to 1.36 with margin.** The bank steps must
  be near 10 % to span 1.94:1 in eight codes, so with a threshold centred in the
  largest step the ideal residual is 4.98 %, and any decision error takes a corner on
  a step edge past 5 %. The first placement left ff_cold 0.7 % from a decision, which
  then gave -7 %. The fixed part (0.752) and the threshold (0.9575) now keep every kit
  corner at least 2 % from a decision. The ideal sweep then peaks at 5.8 % in narrow
  bands near RC 0.70 and 1.27, which are no kit corner.
