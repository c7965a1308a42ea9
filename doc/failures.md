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
