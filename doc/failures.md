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
- **INT1 scale from one chaotic run.** The INT1 scale came from the peak of |x1| of one
  run, rounded to two digits, and another machine's last bits gave a peak of 1.322
  instead of 1.289 and rounded it to 0.38 instead of 0.39, so the committed files did
  not rebuild there. The scale is now fixed (V_X1 = 0.33), and `make design` checks
  that the 99.9th percentile of |x1| at -1 dBFS over four tones and two phases stays
  10 % under 0.5 V. Every other figure in the files is rounded far above its spread,
  the build exits when an unrounded value lies near a rounding edge, and the figures
  of chaotic runs are only printed.
- **Resonator fitted with the fast loop open.** R_g takes y from inside the fast loop,
  but the fit set the S/H to zero, so the NTF zeros landed sqrt(1 + a) low, at 0.86
  instead of 1.28 MHz. The loop is now fitted with the fast loop closed to NTF_new,
  with a fitted too, because the S/H settling and INT2's pole spread the fast path over
  more than one sample (a held at l[1] left a fit error of 0.25).
- **Loop with the comparator lag ran away at -1 dBFS.** With the lag in the fit, the
  OBG 1.9 loop passed the stress inputs and the -1 dBFS check on one tone, but a 1e-12
  change of its input made a slow -1 dBFS tone run away, so the choice followed the
  last bits. Every -1 dBFS run (four tones, two phases) and every stress run must now
  stay stable with its input scaled by 1 and 1 +- 1e-9.
- **Stable candidate ran away once rounded.** With an S/H settling of 1.35 ns, the
  OBG 1.9 loop passed the -1 dBFS runs with its fitted coefficients and ran away with
  the same coefficients at six digits, as the files hold them, and later a 0.1 %
  change of INT2's time constant turned the same candidate from rejected to kept. Each
  candidate is now judged at six digits, with R*C at 1 and at both ends of the 5 %
  tuning residual and with the block time constants 5 % either way, which keeps OBG 1.8
  with b1 0.40 and rejects OBG 1.9 with a margin.
- **Rounding guards fired on rejected candidates.** The coefficients were first rounded
  inside the fit with a guard of 1 % of a six-digit step, and the a of a candidate that
  was later rejected fell inside it; the STF peaking of another rejected candidate lay
  within the 1e-3 dB guard of its budget. The coefficients are now rounded once, after
  the choice, and the STF guard is 1e-6 dB, because the STF comes from a linear run.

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

- **Delay search that could not fail.** `qdelay` read each bisection decision 5 ns
  after the deciding edge and timed the 1 mV record in a 5 ns window, so it found the
  overdrive at which a decision takes 5 ns rather than the trip point, and a
  comparator up to about 7 ns slow would have passed. Every decision is now read 12 ns
  after the edge, before the next one, the 1 mV record is as long, and a test reads a
  7 ns edge as 7 ns.
- **Margins computed where no test reached.** The loop testbenches combined the probe
  runs and read the margins in their control sections, while the tested
  `measure/margins.py` was called by nothing, so a flipped sign in the Tian formula
  would have passed. The decks now write the probe records, and `measure/margins.py`
  computes every gbw, pm and cm_pm figure, tested on two-pole loops in closed form.
- **Loop design differed between machines.** `make design` on another processor gave
  an INT1 peak of 1.340 instead of 1.330 units and moved r_in, c1 and r_12 by up to
  1.6 %, because the peak comes from a chaotic run whose last digits follow the
  floating-point kernels. The INT1 scale is now rounded to two digits and the chaotic
  run figures stay in the log, so the committed files come out the same. The test of
  the DC estimator compared one window's plain mean with a fixed bound (0.2 % off) and
  failed for the same reason (0.11 %); it now compares the two estimators over 41
  windows.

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
  The sh_gain row stayed open at the slow corners with these figures until the
  sampling switch and INT2's impedance were changed (below).
- **No S/H margin at ss_hot.** The dummies that neutralise the feed-forward pair's
  gate-drain charge over-cancel at 105 C, where their gate-to-output capacitance
  triples. About 1 fF of net output-to-input capacitance times the op-amp gain made the
  input capacitance -390 fF, which outweighs C_h and closes a local loop inside the
  op-amp around the probe. The dummies are now 18 um instead of 20 um, and pm_sh at
  ss_hot is 81 deg.
- **Output common mode 11.6 mV high at ff, 1.7 V, 105 C.** The 20 um fixed output
  loads carried 220 to 236 uA and the tails ran about 8 % under their ratio, so the
  CMFB share carried 41 to 50 uA instead of 100 uA. Its gate then sat about 0.2 V above
  the diode of the CMFB amplifier's mirror, and the unequal drain voltages in the mirror
  gave the amplifier an offset of 3.4 to 4.8 mV. At ff, 1.7 V and 105 C the mirror
  output reached the edge of saturation and the offset rose to 11.6 mV, past the 10 mV
  that the loop testbenches accept. The fixed loads are now 15 um, the CMFB share
  carries 97 to 107 uA, and every op-amp output is within 2.2 mV of VCM at the four
  corners and both crossings.
- **S/H track loop at 42 deg.** `sh_loop` had held the clock high, so the unity-gain
  loop that the autozero switches close in track was never probed: they tied the
  op-amp output to its input on the far side of the probe. With the probe moved so that
  both loops pass through it, the track loop read 42 deg at ss_cold and 59 deg at
  ss_hot. The 2/4 um autozero switch (a few kohm at 1.7 V and -40 C) and C_h with the
  op-amp's input capacitance made a pole near the loop's crossover. Attempts:
  1. autozero switch 10/20 um on the minimum nor and inverter: track 65 deg, but the
     slow a and ab edges opened it late and the held value at tt fell to -1.42 %;
  2. the same switch with a nor of 2/8 um and a 3/6 um inverter for a and ab: -0.78 %
     at tt, -2.00 % at ss_cold;
  3. 6/12 um: track 58 deg at ss_cold with the held value at -0.60 % (tt) and -1.95 %
     (ss_cold); 8/16 um: 62.6 deg with -0.68 % and -1.98 %.
  The switch is 8/16 um with the stronger drivers. pm_sh is now the worse of the two
  loops at every corner (62.6 deg, ss_cold track), and the held value is 0.2 to 0.3 %
  further from its input than before at every corner (sh_gain stays open).
- **INT1 offset underestimated.** Ten samples gave 2.27 mV sigma, while 40 samples
  gave 2.88 mV and the sum of the device shares (a 1 mV source in each gate, scaled by
  the kit's threshold mismatch of each device) 3.03 mV: the input pair 75 %, the fixed
  loads 16 %, the CMFB share 9 %. The offset is now quoted from both.
- **Long CMFB loads in INT1.** A 32/1 um pair with the first-stage loads and the CMFB
  share at l = 4 cut the offset to 1.4 mV sigma, but the 10/4 um share with its 20/4 um
  diode put about 1.4 pF on cm1s and cm_pm_int1 fell to 38 deg at ff_cold. The share
  is now 5 uA, which keeps the margin at 65.6 deg or more.
- **Large input pair in INT1.** An 88/2 um pair with 20/8 um loads met the 2 mV budget
  (0.64 mV sigma from the device shares), but `int1_loop`'s open-loop gain flattened
  at +5 dB above 500 MHz, so no GBW was read, and the loop crossover fell to about
  200 MHz. The pair was then 40/1 um with the same loads: 1.23 mV sigma (3.7 mV at 3
  sigma), the budget still missed after these three attempts (met later with a
  standard-Vt pair, below).
- **INT1 offset from the lvt input pair.** The kit's lvt nmos has a threshold
  mismatch coefficient of 5.46 mV um against 3.36 mV um for the standard-Vt nmos, and
  that was most of INT1's 1.27 mV sigma (40 samples). Three new attempts:
  1. a standard-Vt 40/1 um pair: 0.68 mV sigma over 40 samples (1.84 mV at 3 sigma
     over the row's ten);
  2. the same with standard-Vt fixed first-stage loads and their diode: 0.71 mV, no
     gain, because the loads carry a small share;
  3. a standard-Vt 48/1.2 um pair: 0.57 mV sigma over 40 samples, 1.57 mV at 3 sigma
     over the ten, inside the 2 mV budget.
  The pair is standard-Vt in every ota, and INT1's is 48/1.2 um. int1_loop keeps at
  least 785 MHz and 80.8 deg, and every loop row holds at the four corners and both
  RC crossings. At 1.7 V and -40 C the 50 uA first-stage tail then sits only 20 mV
  (INT2, S/H) to 60 mV (INT1) above its saturation voltage of 82 mV.
- **S/H input not tracked at ss_cold.** The 2/4 um sampling switch (about 3 kohm at
  1.7 V, ss, -40 C) left plate a about 1 mV behind the input at the sampling edge,
  which read as 0.4 to 1.1 % of held gain error, most after a large step. At 4/8 um
  the lag is under 0.1 mV: sh_gain at ss_cold went from -2.00 % to -0.98 %, and the
  track loop's margin there from 62.6 to 69.5 deg.
- **Slave dummies tuned at one edge rate.** The minimum nor and inverter for s and sb
  gave slow edges, so the master output took most of the slave switch's channel
  charge and the half-size dummies over-cancelled by 0.4 % at tt and 0.6 % at ff_cold.
  The slave gates now have the strength of the a and ab drivers.
- **S/H master disturbed by C_a at 105 C.** With the slave disconnected, the master
  settles to -0.36 % in 2.5 ns at ss_hot. With C_a hung on it through the slave switch
  it rings, because the feed-forward op-amp's closed-loop output impedance rises from
  26 ohm at 1 MHz to about 450 ohm near 200 MHz, and it is still moving at T/2. Three
  recorded attempts at the held gain and the slave settling:
  1. the 4/8 um sampling switch: ss_hot +1.45 % and 0.86 %, ff with RC high -1.00 %;
  2. with it, stronger slave gates and 3 um dummies: ss_hot +1.31 % and 0.78 %, ff
     with RC high -1.22 %, every cold corner within 0.75 %;
  3. with it, C_h at 400 fF: held gain within 1 % at all six corners (+0.94 % at
     ss_hot, -0.97 % at ff with RC high), slave 0.59 % at ss_hot; 600 fF gave +2.18 %.
  A fourth attempt doubled INT2's impedance: C2, C_a and C_0 halved, R_12, R_b1 and R_0
  doubled and the DAC2 and DAC0 currents halved, so every loop coefficient and
  a = C_a/C2 stayed, with a 6 um slave switch and 3.5 um nmos and 2 um pmos dummies.
  Both S/H rows then held at the four corners and both RC crossings (held gain -0.78 to
  +0.76 %, slave at most 0.12 %, pm_sh at least 67.8 deg), but `mod_dc` at ss_hot read
  the model's RMS of y 6 to 16 % under the transistors' in all three samples, and the
  locked model_agreement row failed at 15.86 %. The model's RMS of y rises by 16 % for
  10 % more DAC2 current, so the model no longer held the halved DAC2 and DAC0 units
  well enough; the switching charge of the DAC units, which the model does not carry,
  is a likely cause that was not shown. INT2 is back at its first impedance, and the
  S/H rows stay open with the figures of attempt 2.
- **Mismatch draws move with the netlist text.** A brace expression on a device line,
  even `{16}`, reorders ngspice's fixed-seed draws, so the same sizes gave 2.11 instead
  of 2.27 mV over the ten samples. Samples are compared between runs of the same netlist.

- **Integrators 110 mV off at the release at ss_cold.** The standard-Vt reset
  switches of INT1 and INT2 sit at mid-rail, where at 1.7 V and -40 C both devices are
  nearly off (tens of kohm). The input current through that resistance left x1 at
  -110 mV and y at +170 to +250 mV differential when the loop was released, where tt
  gave 15 mV; R5 had been checked at tt only. The reset switches are now lvt, with the
  pmos at its shortest l of 0.35 um: x1 within 13 mV and y within 14 mV of zero at
  every corner (`mod_dc`, two samples each).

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
- **Retime skew 42 ps at ss_hot.** The retime testbench, run at every corner for the
  first time, read 8.9 ps at tt and 42.2 ps at ss_hot between d and db, against the
  DACs' 30 ps. The output stage's weak pull-down is enabled one inverter ahead of its
  pull-up, and that balance moves with temperature. A 1.5 um pull-down instead of 1 um
  gave 37.5 ps at ss_hot and a 2 um one 73.6 ps, the pull-down then leading; a whole CI
  run with the 2 um pull-down read 101.8 ps at ss_cold and main_sndr_tt 41.4 dB.
- **Matched clocks with one C2MOS output stage.** With the pull-down's clock delayed
  by a transmission gate to match the pull-up's inverter, the skew still read 20.2 ps
  at ss_hot, because the pull-up outgrows the pull-down when hot and each output edge
  passed through one of the two alone. Each path now passes one pull-up and one
  pull-down: a transmission gate opened by both clock phases feeds a static inverter.
- **Clock phase drift set the skew.** With the clocked stage carrying most of the
  delay, the spread between ck and ckb (4.4 ps early at ss_hot, 17 ps late at ss_cold)
  moved the skew from -11 to +17 ps across corners. The output gates open on whichever
  phase arrives first, so the spread no longer counts.
- **Shared driver for both output gates.** The opening gate kicked yb by up to 0.32 V,
  and yb also drove the other side's inverter, so d ran 5 ps behind db on every edge.
  Each gate now has its own driver off y, and the skew is 6.0 to 7.6 ps at every corner.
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

## Testbench time

The long testbenches were cut to bring the whole sign-off within its CPU budget with
every corner, sample and row kept. Each change was checked at tt against the figure it
gave before, with mismatch seed 1 for `cal`, `mod_dc` and `qdelay` and without mismatch
for `mod_sine`. CPU times are user plus system time of one run at tt on this machine,
which is shared, so they scatter by about 10 %.

| Testbench | Runs in CI | CPU a run before | CPU a run now | CI total before | CI total now |
|---|---|---|---|---|---|
| `cal` | 40 | 205 s | 62 s | 137 min | 41 min |
| `mod_dc` | 12 | 861 s | 522 s | 172 min | 104 min |
| `mod_sine` | 1 | 1407 s | 1115 s | 23 min | 19 min |
| `qdelay` | 4 | 334 s | 107 s | 22 min | 7 min |
| Total | | | | 354 min | 171 min |

- **Trip points from slow ramps.** `cal` spent 260 of its 294 cycles on ramps that
  gave one decision a cycle. The testbench now searches each trip point by successive
  approximation, 8 decisions of 0.25 mV a comparator, and starts the searches after
  calibration once done has risen. The run ends after the last decision, so `cal`
  takes 78 cycles (27 before the reset release, about 25 of calibration, 27 after).
  CPU time fell from 205 s to 80 s. The offsets before calibration moved from +7.41,
  +11.14 and -2.45 mV to +7.19, +10.17 and -1.92 mV, within the 2 mV steps of the old
  ramps, and after calibration from -0.65, -0.26 and +0.82 mV to -0.81, -0.33 and
  +0.58 mV, within the old 0.67 mV steps. cal_cycles stayed 24.575.
- **Tester logic beside the calibration logic.** A first search ran in a second
  d_cosim instance. Icarus runs once a process ("This VVP simulation has already run"),
  and a second instance through Verilator crashed ngspice 45 with a segmentation fault
  after "Duplicate value 1 in cm_irreversible()". The search now runs in the control
  section, which stops the transient after each falling clock edge, reads the
  decision, alters the y source and resumes.
- **Search stepped down at every decision.** In the control section `>` redirects
  output, so `let decided = v(q0)[n] > half_rail` wrote a file and kept the voltage.
  The comparison is written with `gt`.
- **Trapezoidal integration and a 3 ns step cap.** The edges set most time points,
  but between them the 1 ns cap still added about 16 points a cycle. With `method=trap`
  and a 3 ns cap, `cal` needs 4481 instead of 5800 time points and 19869 instead of
  23217 Newton iterations, and CPU time fell from 80 s to 62 s with every trip point
  equal within 0.01 mV. Trapezoidal integration with the 1 ns cap moved one trip point
  by one 0.25 mV step. The same options apply to `mod_dc` and `mod_sine`.
- **Device bypass gave coarse trip points.** `bypass=1` took about 20 % off `cal`, but
  the bracket of one trip point at the comparator's own input grew to 0.41 mV for a
  0.25 mV step in y, because bypassed devices miss sub-millivolt changes. The check on
  the bracket width in `measure/cal_post.py` caught it, and bypass is not used.
- **Looser tolerances did nothing.** A truncation factor of 40 instead of 15 gave the
  same 19869 iterations, and abstol=1e-10 with vntol=1e-5 took 2.6 % off. Neither is
  used.
- **Modulator runs past their records.** `mod_dc` ran 260 cycles after the reset release
  and `mod_sine` 570, whatever the length of calibration. Both now stop at the
  calibration release and end the run 201 and 513 cycles after it, so they follow
  the length of calibration. With the integration change, `mod_dc` fell from 861 s to
  574 s (337 to 303 cycles). startup_us stayed 1.1133. dc_error_pct moved from 0.500
  to 0.167 because the mean code moved from 0.1300 to 0.1267, one code step in 200.
  The code sequences part after about 20 cycles, as a loop near a limit cycle does
  under any numerical change, so the DC error carries this step of about 0.33 %.
- **Clock during the supply ramp.** `mod_dc` clocked the whole modulator for 64 cycles
  while the supply was still ramping. The clock now starts on its usual edges once the
  supply is up, 13 cycles before the reset release, which takes 14 % of the Newton
  iterations off: 522 s instead of 574 s. startup_us moved from 1.1133 to 1.1128 and
  dc_error_pct read 0.500, the figure of the old testbench.
- **Sine record.** `mod_sine` now ends 513 cycles after the calibration release and
  uses the same integration options as `mod_dc`: 564 cycles instead of 596, 44,000
  instead of 62,000 time points, and 1115 s instead of 1407 s. sndr_db moved from
  43.18 to 43.42 dB and power_mw from 4.677 to 4.678. The new end alone, with gear
  and the 1 ns cap, gave 1162 s and 41.37 dB: stopping and resuming the transient
  perturbs the loop, and a 512-point record at -3 dBFS moves by about 2 dB under such
  numerical changes, which is most of its margin to the 40 dB limit.
- **Trip points of the delay testbench.** `qdelay` rebuilt the netlist for each of its
  60 transients (`alterparam` and `reset`) and bisected both edges of each comparator
  over the whole +-10 mV window at a 50 ps step. The y levels are now sources that the
  control section alters, the bisection runs take a 200 ps step, and the falling edge
  is searched within four steps either side of the rising edge's trip point, which
  falls back to the whole window if the trip lies outside. That is 42 transients. With
  the delay runs still at 10 ps, CPU time fell from 334 s to 214 s and delay_ns stayed
  0.4513. One trip point moved by one 39 uV step.
- **Delay run step.** The six delay runs then took two thirds of the time at a 10 ps
  step. A 20 ps step gives 172 s and delay_ns 0.4530 (1.7 ps more), and a 50 ps step
  112 s and 0.4588. The testbench uses 20 ps.
- **Default solver in the delay testbench.** `qdelay` had no options line and factored
  its matrix with the default sparse solver. With KLU it takes 107 s instead of 172 s,
  delay_ns stays 0.4530, and two falling-edge trip points move by one 39 uV step.
- **Search loop ran once.** In the control section `repeat $steps`, with steps set
  inside the same loop, was expanded before the `set` ran, so each bisection took one
  step. The loop now has a fixed count and a budget of steps.
- **XSPICE truncation factor.** ngspice lowers the truncation factor to 1 for the whole
  circuit when XSPICE devices are present ("Reducing trtol to 1 for xspice 'A'
  devices"), so the trtol=15 of the options line never applies in `cal`, `mod_dc` or
  `mod_sine`. Overriding it with `set xtrtol=7` took about 18 % off `cal`, but one trip
  point's bracket grew to 0.48 mV for a 0.25 mV step. In `mod_dc` at tt it took
  585 s to 488 s, moved y at the release from -8.1 to +27.4 mV and sum2's common-mode
  swing from +11 to +95 mV, and left a comparator output at 1.07 V at a sampling
  instant, which voided the DC estimate. With bypass=1 as well it took 349 s with the
  same faults. Neither is used.
- **Analog clock stopped during the bias wait.** A NAND gate and inverter in the analog
  clock, enabled by a logic output that falls for the 48-cycle wait, cut `cal`'s time
  points in the wait from 46 to 29 a cycle. The clock source's corners still set
  breakpoints, after each of which ngspice restarts from a step of a tenth of the last
  one. The gate's own inverter edges added about 10 points a cycle whenever the clock
  ran, so `cal` took 86 s against 83 s, and the gate was not kept.
- **Clock without breakpoints.** A sine source through two inverters, and a tanh-shaped
  source, avoid the breakpoints but need small steps on every edge under the truncation
  factor of 1: the tanh clock took 46,661 Newton iterations in `cal` against 36,663, and
  the sine was slower still. The trapezoidal 100 ps pulse stays.
- **Gear and looser tolerances on the extracted quantizer.** With the extracted
  quantizer, `cal` at tt took 10,744 time points, 2,899 rejected, and 55,876 iterations
  against 7,547, 773 and 36,663 on the schematic. Gear took 66,688 iterations;
  abstol=1e-10 or vntol=1e-5 changed nothing. With every extracted capacitor removed
  the time points fall back to 7,521, and with the coupling capacitors moved to ground
  they stay at 10,534, so the ground capacitance of the drawn nets sets the extra time
  points, while the 2,071 coupling capacitors add about 40 % to each iteration.
- **Trip searches during the bias wait.** `cal` searched the three trip points before
  calibration while RST_N was still low, 27 cycles ahead of the release, and then
  waited the logic's 48 cycles for the bias, which its ideal current source does not
  need. The reset is now released at the second cycle and the first searches run during
  the wait with the trims at code 16, as in reset. The comparators' load is the retime's
  input gates instead of the whole retime cell. `cal` at tt takes 128 instead of 153
  cycles, 71 s instead of about 84 s, with offset_before_mv 2.17, offset_after_mv 1.18
  and cal_cycles 98.574 unchanged.
- **Clock before the reset release.** `mod_dc` now starts its clock three cycles before
  the release instead of 13, and `mod_sine` three instead of 25.
- **Delay run step, again.** A 50 ps cap on the six delay runs of `qdelay` gives
  delay_ns 0.4017 against 0.4005 with the 20 ps cap (schematic, tt) and takes about a
  quarter off the testbench.
- **XSPICE truncation factor, second attempt.** With a little trapezoidal damping
  (xmu 0.4), `set xtrtol` was tried at 2, 3 and 4 in `cal` and `mod_dc` (extracted
  quantizer). In `cal` at tt, sample 1, factors of 2 and 4 gave the six trip points
  of a factor of 1 within 0.01 mV, and 3 moved two of them by one 0.25 mV step, with
  7,277, 6,792 and 6,446 time points against 9,006.
  At ss_cold, sample 2, 3 and 4 moved trip points by up to three 0.25 mV steps, and
  4 left comparator 0 at 1.22 V at a read instant in the ten-sample run: with 3 ns
  steps across its slow regeneration the decision reached the rail one point late,
  and the run gave no figure. A factor of 2 moved one trip point by one step there.
  `cal`, `mod_dc` and `mod_sine` now run at 2 with xmu 0.4. Against the factor of 1:
  `cal` over ten samples (`signoff sim`) gave a figure in each of the 40 runs, with the
  offset after calibration at most 1.61 mV at ss_cold, 1.87 mV at ss_hot, 1.80 mV at
  tt and 1.69 mV at ff_cold, against 1.64, 1.71, 1.59 and 1.75 mV in the earlier runs
  at a factor of 1; at ss_cold and ss_hot, where both runs were kept sample by sample,
  each sample's figure moved by at most one 0.25 mV search step, except ss_hot sample
  3, by two (1.37 to 1.87 mV);
  `mod_dc` at tt 18,213 time points
  against 23,407, dc_error_pct 0.2492 both, y at the release 23.3 against 23.9 mV;
  at ss_cold over two samples 18,776 and 18,492 points against 23,711 and 23,866,
  dc_error_pct 0.091 and 0.091 % against 0.058 and 0.025 %, startup_us equal within
  2 ns, summing-node common modes within 2.5 mV. `mod_sine` at tt gave 44.69 dB at a
  factor of 2 and 43.4 dB at 4, against 46.9 dB in the CI run of 98bd274: its short
  record moves by about 2 dB under any numerical change, because the code sequence
  parts after a few cycles (the sine record note above).
- **Small coupling capacitors grounded, again.** Moving the extracted coupling
  capacitors under 0.5 fF to ground (1,682 of 2,096, 225 fF of 2,072 fF) took 22 % off
  `cal` at tt, sample 1, with every capacitance kept; moving all of them took 17 %,
  because the time points rose. The first moved the offset before calibration from
  6.37 to 7.37 mV and after it from 1.07 to 1.43 mV, so the couplings under 0.5 fF
  still steer the comparators at the millivolt level, and they stay in the netlist.
- **Narrow falling search in the delay testbench.** `qdelay` first searched each
  falling-edge trip point in a window of eight steps around the rising edge's. The
  falling trip lies 1 to 4 mV under the rising one at every corner (the decision
  memory of the drawn comparators), so the narrow search never bracketed it, and its
  three transients were spent before the whole window was searched. The falling
  search now takes the whole 40 mV window at once: 66 transients instead of 75, and
  the same trip points and delays at tt to the printed digit.
- **Coupling capacitors lumped, profiled (fifth attempt at the CPU budget).** A clean
  clone of c46b13a on another machine of the same kind took 375 CPU minutes (22,258 s
  user, 238 s system) and 58 minutes on 8 cores, with other work sharing the machine.
  The twelve `mod_dc` transistor runs took 9,754 CPU seconds (734 to 873 s each, about
  2.6 s a clock cycle) and their parameter extractions another 1,143, so on two cores
  that run would need about 190 minutes against the 120 of CI. `cal` at tt (two
  samples, extracted quantizer) was profiled with ngspice's `rusage`: 8,531 time points
  with 1,237 rejected, 4 Newton iterations a point, 68 % of the time in device
  evaluation and 15 % in factorisation. With the 1,349 coupling capacitors under
  0.2 fF (of 2,235) lumped to ground the run took 8 % less CPU, and offset_after_cal
  moved by up to 0.27 mV, within one trim step. The capacitors are not the lever: the
  time is set by the transistors times the time points, and every corner, sample and
  row stays. The budget stays open (ci_cpu_budget).


## Layout

- **Pfet wells without a tap.** Each generated pfet brought its own well, and the
  implant and well boxes were first merged over each run of devices between taps, so
  the taps sat in wells of their own. DRC found wells under 0.84 um and 1.27 um apart,
  and LVS found 77 pfet bodies off vdd. One well now covers each pfet row with its taps.
- **Tap contacts 0.17 um apart.** The hand-drawn taps spaced their mcons at the licon
  pitch, under the 0.19 um rule, and gave li no 0.08 um margin. The mcon pitch is now
  0.36 um and li overlaps the licons by 0.08 um at the sides.
- **Latch-up reach.** Taps at the row ends left diffusions more than 15 um from a tap
  in the long rows (LU.2, LU.3). A tap is now placed wherever a run of devices
  would pass 25 um.
- **Short metal3 columns.** A port column that joins one track was 0.4 um long and
  broke the 0.24 um2 minimum area. Every column is now at least 0.8 um long.
- **Thresholds moved 4 mV.** The kit-width resistor lengths were first fitted with
  the kit's plain model library, whose res_high_po differs by 2 % from the models
  that the testbenches use. The lengths were refitted with the sign-off header, which
  brought the trip errors back to within 0.1 mV of the w = 4 um schematic.
- **Latch nodes at 64 fF.** The first floor plan put every metal3 column in a strip
  at the left of the cell, so each net that changes channel ran the width of the cell
  on metal2. Each column now sits on the free slot nearest the middle of its stubs,
  which took the latch nodes to 32 fF and the whole wiring from 4.1 to 2.7 pF.
- **Comparators tripping more than 10 mV off.** The first extracted `qdelay` run at tt
  found every trip point outside its 10 mV search window. The clock and its local
  copies ran beside dp (1.2 fF from clk, 1.5 fF from clki) while clkb ran beside dn
  (2.4 fF), so every clock edge kicked the preamp outputs apart. The differential
  nets of each comparator and the threshold taps now run on neighbouring tracks
  between two vss tracks, their columns sit side by side with three free slots on
  either side, and the latch devices are ordered so that both input gates have the
  same neighbours. Comparator 0 then tripped 0.5 mV off at tt.
- **Trip points 9 mV low with the trim switches beside the input pair.** Moving the
  steering switches of the trim DAC next to the input pair shortened dn and dp to
  26 fF, but the drains of the trim units then ran up to the preamp row and reached
  61 fF. When the preamp saturates, the switches on its high side turn off and those
  drains fall towards vss. They are recharged from the preamp outputs when the input
  returns, which left the outputs 34 mV apart 7.8 ns after a 0.6 V step. The switches
  went back to the row over the units, where the drains carry 20 to 44 fF.
- **Systematic offset of the extracted comparator.** With every comparator at trim
  code 16, the extracted comparator 0 tripped 8.6 mV below its threshold at tt with a
  settled input, against 1.6 mV above it on the schematic. The same run with every
  coupling capacitor moved to ground gave -4.6 mV, and with no wiring capacitance at
  all +2.0 mV, so unequal loads and unequal coupling on the two sides shared the
  blame. Both nets of a pair now get tracks of the same length in the same channels,
  the right half of the latch is mirrored and the input fingers alternate in
  direction, which brought the settled trip point to -5.0 mV. After a 0.6 V step from
  either side it is -9.3 and -2.7 mV, because the trim unit drains still recharge
  slowly. The trim DAC covers this in operation (40 mV range), but `qdelay` searches
  only 10 mV either side of the threshold at code 16. These trip points come from a
  one-off transient bisection on the extracted netlist at tt, outside the sign-off.
- **Extracted quantizer 2.8 times slower than its schematic.** Magic extracts every
  finger as its own device, so the 233 devices of the schematic became 426, and
  `cal` at tt took 362 s of CPU time instead of 128 s. `layout/merge_parallel.py`
  merges fingers that share all four nets, width and length into one instance with
  m and mult, which the kit's mismatch model scales as the summed area, and keeps
  every extracted capacitor. The same run then took 227 s with the same figures to the
  microvolt. Grounding the 737 coupling capacitors under 0.1 fF took only 6 % more off
  and moved the offset after calibration from 1.57 to 1.97 mV, so it is not done.
- **No falling trip point at ss_hot.** After the 0.6 V step from above, the extracted
  comparators at code 16 trip 10 to 14 mV below their thresholds at ss_hot, outside the
  10 mV window that `qdelay` searched. The window is now 20 mV with one more bisection
  step: 2.89 ns at ss_hot.
- **Extracted comparators miss the offset row in the loop.** With the extracted
  quantizer in `cal`, a rehearsal CI run read the offset after calibration up to
  4.1 mV at tt over ten samples (schematic 1.86 mV), and one search found decisions
  0.9 mV apart. The drawn comparators remember their last decision (design review,
  R30), so the trim search and the trip search both see it.
- **Preamp outputs still apart at the next decision.** After a large step in y the
  wired preamp outputs and the trim unit drains took longer than half a period to
  settle. Two pmos switches on the latch nodes now short dp to dn from the decision
  until the precharge, so each decision starts from a preamp that was not driven
  hard. The trim unit drains, the bias gates and the clock and cal lines are shielded.
- **Calibration read 3 mV off operation.** The half line runs the length of the
  quantizer beside the clock, and its switch passed every kick on its gate into outn
  while half was high. Each trim DAC now drives its half switch from a local copy.
- **Threshold sinks without a path when cal falls.** The dump switches open at once
  and the tap switches close only when calb has risen, and a minimum inverter on the
  drawn calb line left the sinks floating for 0.5 ns, after which the mirror gates
  took several cycles to recover. calb now has a 2/4 um inverter beside the steering
  switches.
- **Decisions left open at the slow corners.** In the CI run with the extracted
  quantizer in the modulator, 5 of the 40 `cal` runs (ss_cold and ss_hot) gave no
  figure: a comparator output sat at 0.72 V when a trip search read it. With 1 um
  cross-coupled devices the drawn latch nodes (about 45 fF) regenerate with a 0.7 ns
  time constant at ss_cold, and a decision within 0.1 mV of the trip point was still
  open 7 ns after the edge. In one more run two decisions of a search were 0.5 mV apart.
  The cross-coupled devices are now 2 um, and `cal` at every corner over ten samples
  gives a figure for each run, at most 1.75 mV (ff_cold); in the CI run of 5e4e1a8, at
  the truncation factor of 2, all 40 runs gave a figure, at most 1.87 mV (ss_hot).


## Calibration logic and its flow

- **Reset test read every output unknown.** The first reset test sampled just after
  the first rising clock edge, 1 ns in, and found all 25 outputs unknown. The
  registers take their asynchronous reset on an edge of rst_n, and a reset held low
  from time zero has none, so the registers are reset only by the first falling
  clock edge, 8.8 ns in. In silicon the reset acts on its level. The test then sampled
  after every clock edge from the first falling one on.
- **Reset test blind to a lost asynchronous reset.** That test held rst_n low from time
  zero and released it once, so with `or negedge rst_n` removed both logic figures
  still read 0. The test now starts with rst_n high, asserts it before the first clock
  edge and again in every state and in the watch's reset cycle, at odd offsets from
  the clock, checks every output 0.1 ns later for its reset value and for unknowns,
  and releases at odd offsets. A synchronous reset now reads 89 unknown or wrong
  output bits, and it is the second planted logic fault.
- **Reset test targets met at once.** The first rewrite of the reset test declared its
  counters with initialisers inside a loop. Icarus makes such variables static, so the
  counts carried over and later targets were asserted too early. The counters are set
  at the top of each pass (Icarus warns: "Static variable initialization requires
  explicit lifetime").
- **Logic testbench model decided at once.** The quantizer model took each decision
  with the trims of that rising edge, so a logic that read the decision half a cycle
  after the trial bit passed all 387 checks. The model now sees trims, half and cal
  through a register on the rising edge, one cycle of settling: that early read fails
  18 checks, and the logic, which reads 2.5 cycles after the trial bit, passes.
- **Comparator decisions missed setup at the slow corner.** The decisions reach the
  logic 6 ns after the rising edge (the limit of the quantizer delay) and are taken
  on the falling edge. Through the trim registers they missed setup at the slow
  corner (ss, 1.60 V, 100 C) with the 5 % derate: -0.089 ns with a flow setup margin
  of 0.1 ns, -0.002 ns with 0.3 ns, and -0.002 ns again with ABC mapping for a 1.5 ns
  period. The decision entered an or4 of 0.9 ns at the first gate level, which
  repair_timing could only upsize. The search now loads the decision as the trial
  bit itself, which it always is at that point, so cmp enters at the last gate:
  +0.269 ns of setup slack at that corner.
- **The hot slow corner was not the slowest.** At 1.60 V the kit's cells are slower at
  -40 C than at 100 C (temperature inversion): the routed design that had +0.269 ns
  at ss, 100 C had +0.039 ns at ss, -40 C. The flow now repairs at ss, -40 C, 1.60 V
  and ff, -40 C, 1.95 V, and `flow/corners.tcl` times the routed design at 100 C too.
- **Corner timing without wires.** The flow's 6_final.spef escapes the brackets of the
  clock buffers named after pins_in[0], and OpenSTA could not match them (STA-1648,
  STA-1650), so `flow/corners.tcl` ran `extract_parasitics` itself. No corner took that
  extraction: `report_parasitic_annotation` found 331 of 331 drivers unannotated, and
  the slack was the same with the min, nominal or max rules or none. The script now
  extracts with the kit's max rules for the slow corners and its min rules for the fast
  ones, writes each SPEF, removes the `\[ \]` escapes and reads it back with
  `read_spef -corner`. 11 drivers stay unannotated, all without a load, and the worst
  slow setup slack went from +0.1585 ns to +0.0301 ns (the overload watch's path from
  cmp to its end-code counter).
- **A flow without a clock passed.** With `create_clock` on a port that does not exist,
  OpenSTA made a virtual clock and printed a slack of 1e39 at every corner, which the
  report reader accepted. The reader now requires exactly one clock with a source pin
  and an empty `check_setup` report, and rejects a slack whose magnitude reaches the
  clock period and an unannotated driver that has a load and is not an input port.

## SNDR ceiling

`make sndr-attempts` (`design/sndr_attempts.py`) judges each attempt on the sampled CT
loop of `design/loop.py` with the 4-level quantizer at -3 dBFS. The figure is the mean
SQNR of four in-band tones over 16384-period coherent records, and it counts only where
the loop survives the stress inputs of `make design` and every tuned NTF pole over the RC
sweep stays under 0.9. A single record moves by about 1 dB when a coefficient changes in
its sixth digit, and the four-tone mean still moves by about 0.5 dB. The committed loop
reads 44.9 dB. The run takes about 150 CPU seconds on one core.

- **Attempt 1, a wider search of second-order NTFs (47.2 dB).** The zero pair was
  searched from DC to 0.028 fs and the pole pair over radius 0.2 to 0.8 and angle 0 to
  0.2 fs, with the factor (1 + a z^-1) and a = l[1] inside the ideal SQNR and a quick
  stability screen. The best ideal NTF_new gives 48.5 dB and 46.8 dB in the CT loop, and
  the best CT loop 47.2 dB (zeros at 0.020 fs, poles of radius 0.75 at 0.150 fs, a =
  1.10, ideal 48.2 dB). It stops short because the twelve best candidates all have a
  between 0.85 and 1.22, which costs 5.4 to 6.8 dB in band. A smaller a needs poles
  nearer z = 1 (radius 0.80 for a = 0.85), which reach 0.85 after RC tuning, and the
  CT loop then keeps less of the ideal figure (46.8 dB of 48.5 dB).
- **Attempt 2, k0, k1, k2 and g fitted freely (47.1 dB).** A Nelder-Mead search from the
  committed loop maximised the SQNR of two 4096-period records and rejected unstable
  loops, which gives NTF_new a fourth-order denominator (poles of radius 0.74, 0.74,
  0.51 and 0.26). It reached 48.6 dB on its own short records and 47.1 dB on the long
  ones, so part of its gain was the spread of the short records. It stops short because
  the zeros stay fixed by (1 + a z^-1) and the resonator, and the free denominator only
  moves the poles outwards as attempt 1 did, against the same overload.
- **Attempt 3, the split between the fast loop and k0 (45.7 dB).** The committed NTF
  was refitted with a held at 0.6 to 1.25 of l[1]. k0's NRZ pulse starts at 1.5 T and
  cannot reach the sample at T, so l[1] - a is left unmatched. Below l[1] the in-band
  loss falls but the loop poles rise (0.79 at 0.8 l[1], 0.88 at 0.7, unstable at 0.6),
  and above l[1] the loop is unstable from 1.1 l[1]. The best figure (45.7 dB at 0.8 l[1])
  is within the spread of the committed loop.

The best of the three is 47.2 dB, 4.8 dB short of the 52 dB of the sndr row before any
circuit loss. The limit is set by the 1.5 T delay on a second-order loop with four
levels, so the row stays pending with this figure.

## Real-number model and its parameters

- **Comparator lag from the preamp's .ac.** The model delayed y by the preamp's
  79.6 MHz pole (2.0 ns at tt) and read the STF 1.6 dB above the transistors. Clocked
  decisions on a ramp show 1.10 to 1.13 ns at tt, because the latch decides after the
  edge and each decision starts from the preamp reset of the one before. The lag now
  comes from `qlag.sp`, a bisection of clocked decisions.
- **STF read on y_sample.** The STF row fed the DACs and read the gain from y at the
  sampling edge, while the comparators decide on the lagged y, so it measured a loop
  without the comparators' lag (2.32 dB at tt, 4.28 dB on the same loop read on the
  lagged y). The linear mode now feeds the lagged y to the DACs and reads the STF on it.
- **Model's comparator filter lagged too little.** The sub-step update pulled the lagged
  y towards the end-of-step y, which delays a ramp by tau - h/2 (0.97 ns for 1.20 ns at
  32 sub-steps). y is now taken as a ramp over the sub-step.
- **INT2 pole read without the quantizer.** The model's INT2 pole came from a deck that
  loaded y with resistor legs and ideal current sources for the quantizer, while the
  quantizer's preamp inputs, switch drains and wiring load y too (`int2_loop` has
  loaded y with the quantizer cell since R37). The pole read 193 MHz at tt and 131 MHz
  at ss_hot instead of 138 and 97 MHz, and on the refitted loop the model's RMS of y
  lay 18.5 % under the transistors' at ss_hot (sample 3), past the 15 % of the
  model_agreement row. The deck now loads y with the quantizer cell: 12.0 % there.
  The loop fit reads the same pole, so the loop was refitted, and the fit moved
  between OBG 1.8 and 1.9 from one round of block figures to the next until the S/H
  settling settled at OBG 1.8.
- **INT1 scale lowered for the x1 check.** With OBG 1.9 on the way, the 99.9th
  percentile of x1 reached 0.515 V against 0.45 V, and the INT1 scale was taken down
  from 0.33 to 0.27. INT1 then clipped later in an overload, and the model's recovery
  rose from about 43 to 47 cycles at three corners and to 356 at ff_cold, where a
  change of 1e-9 in the source resistance brought it back to 48: the loop sat on the
  edge of a long limit cycle after the negative burst. With OBG 1.8 chosen, the scale
  is 0.33 again (0.435 V against 0.45 V), and the recovery reads 42 to 44 cycles at
  every corner under the same small changes.
- **Clocked lag search too slow for CI.** Seven decisions with 20 ps steps took 43 CPU
  seconds a corner, 17 CPU minutes over the 24 extractions of CI. Six decisions over a
  2.4 ns bracket with 40 ps steps take 15 CPU seconds and move the lag by 31 ps at tt.

- **Comparator DC sweeps took three minutes.** A `.dc` sweep of y across the three
  thresholds of the extracted quantizer fell back to gmin stepping at every point, and
  352 points took 177 CPU seconds at tt (raising itl2 to 200 saved a fifth). The
  degenerated preamp is linear well past the few millivolts of an offset, so each trip
  point is now the zero of the preamp output found from two operating points 4 mV
  apart. Ten operating points give the same trip points to 0.1 mV in 4 seconds.
- **Comparator delay at the wrong overdrive.** The first extraction deck read the trip
  point with `meas dc` and set y from it in the same control section. The measure
  failed silently, so the delay transient ran at 0.26 mV of overdrive instead of 1 mV.
  The trip point is now computed in Python and written into a separate delay deck.
- **S/H settling read twice too slow.** An exponential fit of the slave output gave a
  1.83 ns time constant at tt, but the slave approach is underdamped (about 10 %
  overshoot), and the fit followed the ringing tail. The model now takes the time from
  the slave switch closing until the output first comes within 1/e of its step.
- **STF peaking of 7 dB in a short record.** The in-band and out-of-band tone lists of
  the linear-mode STF record overlapped at one bin in a 256-cycle record, so that tone
  had twice its amplitude. The in-band tones are now every sixth bin below the band
  edge and the others start nine bins above it.
- **Op-amp outputs in the rails under mismatch.** The extraction decks first closed
  the integrators' DC paths with 100 Mohm, whose noise gain of about 2900 times the
  op-amp offset of a mismatch sample drove the outputs into the rails, and the loaded
  gain read 25 dB at tt sample 2 (`rms_agreement_pct` 37 %). The paths are now 1 Mohm,
  and the extraction fails when either output sits more than 0.25 V off.
- **Capacitors read through the integrators.** C2 and C_a/C2 read from INT2's
  transfers carried INT2's finite loop gain, which the model applies again: C_a/C2 read
  6 % low at 10 MHz and C2 moved by 12 % between 300 kHz and 10 MHz. A regression of
  y[n+1] on y, x1 and the codes gave the transistors a 7 % stronger S/H path and x1
  path than the model. The banks are now read alone with an AC source on the top plate
  and the current at the bottom plate.
- **S/H gain read before the slave opened.** The held value was read at the end of the
  slave's half period, before the charge its switch leaves on opening, and gave 0.991
  at tt against 0.998 a period later. It is now read just before the next edge. With
  this and the bank reads, `rms_agreement_pct` at tt went from 16.4 % and 6.6 % to
  6.4 % and 1.0 % on samples 1 and 2.

- **Resistors read 15 % off under mismatch.** Each resistor was read as the 20 mV
  drive over the change of its current, with the capacitors shorted. Under mismatch at
  ss_cold the summing nodes' common mode moved by 3 mV over the sweep, and R_in read
  35.9 k and 45.9 k on samples 1 and 2 against 42.3 k nominal, which moved the tuned
  bank code from 6 to 5 and 7 (`rms_agreement_pct` 23.1 % on sample 1). Each resistor
  is now read as the change of the voltage across it over the change of its current,
  which gives 42.1 k and 42.3 k.
- **Model RMS y 9 to 14 % under the transistors.** With the fixes above and each DAC's
  current step timed from the retime edge (0.30 ns at tt), the model run again on the
  stored transistor records of `mod_dc` reads 10.8 % and 10.2 % (tt, samples 1 and 2)
  and 14.3 % and 9.2 % (ss_cold), each time low. A regression of y[n+1] on y, x1 and
  the codes gives the transistors an S/H path about 6 % stronger than the model's, and
  at ss_cold an x1 path 15 % stronger. Within a period, the transistors' y follows the
  S/H step and the DAC steps about 1 ns later than the model's. Part of it was the
  start: the reset switches leave x1 and y off zero at the release (at ss_cold about
  -110 mV and +170 to +250 mV differential), which the model did not see. Started from
  the transistors' release state, the model reads 4.2 % at tt and 11.4 % and 0.8 % at
  ss_cold on the same records (from 11.4 %, 19.2 % and 15.2 %).

- **Model agreement scattered by 15 %.** With the start state fixed, single noiseless
  model runs still read 1.3 to 15.2 % from the transistors over the eight `mod_dc` runs
  at the four corners, the model sometimes high and sometimes low. The RMS of 200
  cycles of the loop's limit cycle moves by about 5 % between runs that differ only in
  the noise seed. The model's figure now pools eight runs with the integrator noise of
  `.noise`, each under its own fixed seed, which reads 0.6 to 9.5 % on the same records.

## Overload recovery

- **In-band error too noisy to judge.** A sinc-squared filter of 31 taps left a clean
  -6 dBFS record of the sampled loop with an in-band error of up to 1.7 % of full
  scale, beyond the 1 % that recovery is judged by. With 63 taps it peaks at 0.45 %,
  so `measure/recovery.py` uses 63 taps and states the delay that this costs.
- **False excursions at the end of the record.** The filter window was first cut and
  renormalised at both ends of the record, and the short windows at the end read
  1.08 % on a loop that had long recovered. Only positions whose window lies inside
  the record after the burst are judged now.
- **Transistor overload run voided.** The first run of `overload_tran` measured the
  reset release on v(rst_n), which the testbench did not save, so ngspice reported an
  error and signoff voided the run after 11 CPU minutes. The testbench saves v(rst_n)
  now. The record of that run was complete, and its post-processing gave a recovery
  of 39 cycles with 7 watch resets at tt.
- **Tone fit too short at ss_hot.** The tone was first fitted over the last 256 of
  512 cycles after the burst. A fit over two and a half periods of the tone leaves an
  error of its own at the tone frequency, which raised the in-band error of a settled
  record to 0.8 to 0.9 % of full scale. With the model's integrator noise at ss_hot
  the negative burst then read 1.1 % at 306 cycles after the burst, and the testbench
  failed. The model now runs 1536 cycles after the burst and fits over the last 768,
  which leaves 0.4 to 0.55 % on a settled record at every corner. The transistor
  record first kept 320 cycles after the burst, because it costs 13 CPU minutes, and
  read 0.83 % once back. With the refitted loop and the lvt reset switches its in-band
  error wandered up to 1.16 % long after the loop was back (at 48 cycles), inside a tone
  fitted over only 1.6 periods, and the run gave no figure. The record now runs 560
  cycles after the burst (21 CPU minutes), fits the tone over 2.7 periods, and reads
  40 cycles with at most 0.84 % once back.
- **Model slower to recover than the transistors.** The model's integrators and S/H
  have no output swing limits, so the +6 dBFS burst drives x1 to 5.5 V and y to 20 V
  differential, where the transistors clip near 1.7 V. The charge left on C1 takes the
  model 55 to 61 cycles to work off at the four corners, against 39 on the
  transistors at tt, and the model without the watch never comes back at all. The
  `overload_recovery` row read the model's pessimistic figure and missed its 50
  cycles. The model now limits x1 and y to the op-amp swing (VDD less 0.1 V
  differential, an estimate from the transistor record), and recovers in 42 to 43
  cycles at the four corners.
