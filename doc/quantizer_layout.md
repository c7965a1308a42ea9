# Quantizer layout

The quantizer core is drawn by `layout/quantizer.py`. It places the kit's devices
from Magic's sky130 generators, wires them with klayout.db and writes
`build/gds/quantizer.gds`. `make layout` runs it and then `doc/plot_layout.py`, which
draws the picture below from the GDS.

![Quantizer layout](quantizer_layout.png)

## Floor plan

The cell measures 241.4 um by 325.3 um (78,540 um2). The three comparators sit side
by side along the top. They are copies of one cell, which holds the preamp, the latch
and the SR latch over the comparator's own trim DAC. The trim DAC's steering switches
sit in the row right over the trim units, and the load and degeneration resistors sit
above the input pair. Below them are the six threshold
resistors, and below those the mirrors, cascodes and cal switches of the threshold
currents.

Every device leaves its row on metal1. Each net has a metal2 track in every channel
that it uses, and a metal3 column joins its tracks where the net changes channel.
Each column takes the free slot that adds the least track length. The differential
nets of each comparator (dn and dp, inp and inn, sp and sn, fa and fb, rn and rp,
latchn and latchp) and the threshold taps (a0p to a2n) run next to the row that they
serve, each net between two vss tracks. Both nets of a pair get a track in every
channel that either of them uses, of the same length, and their columns sit side by
side with three free slots on either side. Every port is labelled on its metal3 column in
the top cell.

| Structure | Arrangement |
|---|---|
| Preamp input pair (xm1, xm2) | Four 3 um fingers each in the order ABBAABBA, every other finger mirrored so that each drain faces a drain of the other device, a dummy at each end, under one LVT implant |
| Threshold resistors | Six 2.85 um by 26.18 um bars in the order 0p 1n 2p 2n 1p 0n, so that each pair is symmetric about the centre, with a dummy at each end |
| Threshold sinks (xn2, xn0) and sources (xp2, xp0) | Fingers interleaved ABBA |
| Trim DAC | 32 units of 1.3 um by 8 um in four rows under its own comparator |
| Clock | One metal2 track under the comparators, then the same metal3 drop and the same path inside each copy to its local buffer |
| Latch | xlc, xla, xlt, xlb, xld in that order, with xlb and xld mirrored, so that the two halves are mirror images about the tail device |

## Schematic changes for drawing

The kit's generators draw res_high_po only in widths of 0.35, 0.69, 1.41, 2.85 and
5.73 um. The resistors were moved to the nearest kit width, and their lengths were
fitted at tt with the models that the testbenches use, so that each resistance stays
as it was. MOSFETs wider than 4 um are drawn as fingers of equal width, which LVS
merges, so the schematic sizes stay as they are. The estimated wire loads inside
`quantizer` and `comparator` were removed, because the extraction replaces them.

| Device | Schematic before | Drawn and simulated | Resistance at tt |
|---|---|---|---|
| xr0p to xr2n, threshold | w = 4, l = 37.24 | w = 2.85, l = 26.18 | 3.12 kohm |
| xl1, xl2, preamp load | w = 1, l = 74 | w = 0.69, l = 50.73 | 24.4 kohm |
| xs1, xs2, degeneration | w = 1, l = 4 | w = 0.69, l = 2.45 | 1.68 kohm |

The two block testbenches were run at tt on the schematic with the wire loads still
in place, before and after the resistor change (`signoff sim signoff/livaro.toml
BENCH --corner tt --schematic`).

| Figure | Before | After |
|---|---|---|
| comp_trim trim range | 81.40 mV | 81.34 mV |
| comp_trim LSB | 2.626 mV | 2.624 mV |
| comp_trim centre | 0.27 mV | 0.32 mV |
| qdelay delay_ns | 0.447 ns | 0.450 ns |
| qdelay trip errors, comparators 0, 1, 2 (rise) | 1.54, 1.66, 1.74 mV | 1.62, 1.74, 1.86 mV |
| qdelay kickback at y | 0.80 mV | 0.95 mV |

## Sign-off

`signoff run signoff/quantizer.toml` checks the drawn cell against the limits in
`signoff/quantizer.limits.toml`. It runs the KLayout deck and Magic's full rules,
matches the layout to `cells/quantizer.spice` with Magic and netgen, extracts the
capacitance with Magic and runs `qdelay` on the extracted netlist at every corner.
The netlist it simulates is Magic's extraction with the parallel fingers of each
device merged into one instance (`make extract`, `layout/merge_parallel.py`), which
keeps every extracted capacitor and gives the same figures as the unmerged netlist at
1.6 times less CPU time. `signoff/livaro.toml` simulates the same netlist in `cal`,
`int2_loop`, `model`, `overload`, `mod_sine` and `mod_dc`; the delay rows are judged
here alone. `qdelay` reads each bisection decision 12 ns after the deciding edge, so a
comparator slower than that limit cannot pass (design review, R34).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS | 245 devices and 26 ports match |
| Extracted capacitance, sum of every capacitor | 5507 fF |

The heaviest wiring sits on the nets that cross the cell. The figures below were read
before the shields were added, which load these nets further.

| Net | Wiring |
|---|---|
| ib0, ib1, ib2 (comparator bias, down the trim DAC rows) | 177 to 187 fF |
| clk | 108 fF |
| a0p to a2n (threshold taps) | 56 to 89 fF |
| xtrim_s4 to xtrim_sh (trim unit drains) | 20 to 44 fF |
| dn, dp (preamp outputs) | 38 to 39 fF |
| clki (local clock in each comparator) | 37 fF |
| rn, rp (latch outputs) | 30 to 32 fF |
| fa, fb (latch inner nodes) | 19 to 20 fF |

The extracted clock-to-output delay at 1 mV of overdrive, the worst comparator and
edge, is below, from the CI run of revision 5e4e1a8 (`signoff run
signoff/quantizer.toml`). The limit is 6 ns and the stretch goal is 4 ns. The CI run of
revision 98bd274, with 1 um latch devices, read 2.54, 3.47, 3.62 and 1.85 ns. The schematic gives 0.45 ns at tt; the
wiring on the latch and clock nodes makes up the difference.

| Corner | Delay (extracted) |
|---|---|
| tt | 2.29 ns |
| ss_hot | 3.10 ns |
| ss_cold | 3.28 ns |
| ff_cold | 1.69 ns |

Before the preamp output reset and the shields, the extracted comparators at trim
code 16 tripped up to 5 mV below their thresholds with a settled input, and up to
14 mV below them just after a 0.6 V step in y at ss_hot (design review, R30). `qdelay`
searches each trip point within 20 mV of its threshold.

The layout fault `trim_bits_crossed` crosses trim bits 4 and 3 of comparator 2 where
the trim bus enters the comparator. LVS catches it, because the 16-unit and 8-unit
sinks then hang on the wrong bits.
