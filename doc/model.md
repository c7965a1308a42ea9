# Real-number model

`model/livaro.sv` is a real-number SystemVerilog model of the whole modulator. It runs
in Icarus Verilog, one clock period in 32 fixed sub-steps, from the calibration
release. Every parameter comes from short block testbenches that `model/params.py`
runs at the corner (and mismatch sample) of the sign-off run, through the sign-off's
own header and cells, so the model follows the circuit as drawn: a wrong resistor in an
integrator cell, or a wrong DAC or bias current, moves the model's figures.

## What the model contains

| Block | Equations in the model |
|---|---|
| Input | The bench's source resistance of 100 ohm a side divides the input against R_in and R_b1 in parallel |
| INT1 | Charge on C1 from R_in (input and noise), R_g (fed -y) and DAC1; a one-pole op-amp of DC gain gain1, unity-gain frequency gbw1 and input offset vos1 |
| INT2 | Charge on its summing node from R_12, R_b1 (fed -u) and DAC2; C2, C_a and C_0 into the same node; the output settles at the loaded closed-loop pole pole2 with DC gain gain2 |
| DAC0 and R_0 | The DAC0 voltage across R_0 settles with R_0*C_0 and reaches y through C_0 |
| S/H | The master holds sh_gain times y at the sampling edge (sh_gain read a period later, with the charge of the opening slave switch); the slave closes sh_delay later and settles with sh_tau until the falling edge |
| Quantizer | Three comparators with their own trip points (thresholds, offsets and the trim the calibration leaves), each seeing y late by the lag of clocked decisions, as a pole cmp_pole; a decision later than half a period leaves the previous code |
| Retime and DACs | NRZ codes reach each DAC's output current its own delay after the falling edge, 1.5 periods after sampling; each DAC has three units with their own errors |
| Noise | A seeded Gaussian sequence at the INT1 input, one value a period, sized from the in-band density of `.noise` |
| Overload watch | WATCH_COUNT end codes (000 or 111) in a row reset INT2 and the S/H for one period, as the logic does in RUN |
| Output swing | x1 and y are limited to VDD less 0.1 V differential; past it the summing nodes leave virtual ground and the charge on C1 and C2 stops growing |

The bank code of the loop capacitors is the one that the search of `design/rcbank.py`
picks for the corner's raw R*C, read from R_in and C1 as built. The capacitors are read
from their banks and not through the integrators, because a reading through an
integrator carries the op-amp's finite loop gain, which the model then applies a
second time.

## Parameters and their testbenches

| Deck | Analysis | Parameters |
|---|---|---|
| `amps.sp` | DC sweeps with C1 and C2 shorted | R_in, R_g, R_12, R_b1, R_0 |
| `amps.sp` | operating point with a 1 Mohm DC path across C1 and the inputs at VCM | INT1 input offset vos1, x1 over the DC gain of that path |
| `caps.sp` | `.ac` of each bank alone at code 4 | C1, C2, C_a and C_0 |
| `amps.sp` | `.ac` from the S/H output through C_a, y loaded by the quantizer cell itself | INT2 closed-loop pole |
| `amps.sp` | `.ac` at the op-amp probes | DC gain and GBW of both op-amps, loaded by their integrators |
| `noise.sp` | `.noise` of INT1 with DAC1 | input-referred density from 10 kHz to 2 MHz |
| `sh.sp` | transient, three steps | held gain, slave closing delay, settling constant |
| `quant.sp` | ten operating points and one `.ac` | trip points, offsets in calibration, trim and half steps, preamp pole (quoted) |
| `qlag.sp` | transient, six clocked decisions of comparator 1 on a 10 mV/ns ramp | comparator input lag, cmp_pole = 1/(2 pi lag) |
| `qdelay.sp` | transient | comparator 1 delay at 1 mV overdrive |
| `dac` (written by `params.py`) | four operating points, 8 sets drawn with mismatch | unit currents of DAC1, DAC2 and DAC0, unit sigma |
| `retime.sp` | transient of the retime driving DAC1, DAC2 and DAC0 | falling clock edge to the middle of each DAC's current step |

The output swing is the one parameter that is estimated rather than simulated: the
op-amp outputs reach within about 50 mV of either rail, as the transistor overload
record at tt shows (y at 1.7 V differential on a 1.8 V supply).

Each trip point is the zero of the preamp output with the latch precharged, found from
two operating points 4 mV apart. The latch's own offset (about 8 mV at 1 sigma, about
1.6 mV at the input after the preamp gain of 5) is therefore not in the model's
offsets, and a clocked search of the three trip points would add about 45 CPU seconds
to each extraction. The noise is an estimate from `.noise`, because ngspice devices
are silent in a transient.

The comparators see y late by 1.13 ns at tt (0.99 ns at ff_cold to 1.37 ns at
ss_cold), found from clocked decisions on a 10 mV/ns ramp, each from the preamp reset
of the decision before. The preamp's `.ac` pole (79.6 MHz, 2.0 ns) overstates the lag,
because the latch decides after the edge, and with it the model read the STF about
1.6 dB above the transistors.

The comparator offsets and the DAC unit errors follow the mismatch draw of the run, as
do the op-amp gains and the INT2 pole to a small degree. In a mismatch sample the
block decks draw their own devices with the sample's seed. They do not repeat the
draw of the modulator testbench device by device, so a sample's parameters share its
statistics and not its exact offsets.

## Running it

You run the model testbench at one corner with `make sim BENCH=model CORNER=tt`. It
prints the extracted figures, then `sndr_db` (a -3 dBFS tone in 8192 cycles with a Hann
window, the integrator noise and each DAC's units at +3, 0 and -3 unit sigma) and
`stf_peak_db` (the comparators replaced by their linear gain on the lagged y that they
decide on, 29 tones at once).

From Python, `model.params.extract()` returns the parameters under a sign-off command
testbench, and `model.run.simulate(params, stimulus, cycles, seed)` returns the codes,
y, x1 and the watch flag of each cycle. A stimulus is a list of `model.run.dc` and
`model.run.sine` parts in full scale (1.0 V differential peak), each active over its
own cycles, so an overload burst followed by a tone is two parts.

`mod_dc` runs the transistors with the logic and then the model with the parameters of
the same corner and sample from the same release, and prints `rms_agreement_pct`. The
model starts from the x1 and y that the transistor run prints at the release, where
the reset switches leave them (within 13 mV of zero differential at every corner since
the switches are lvt; before, about -110 mV and +200 mV at ss_cold), and with the INT1
offset that the transistor run reads across its summing nodes in reset, because the
block decks of a sample draw their own devices. The RMS of y over
200 cycles of the loop's limit cycle moves by about 5 % from one run to the next with
the smallest change of a parameter, so the model's figure pools eight runs, each with
its integrator noise under its own fixed seed.

`mod_dc` also compares the weighted mean code, the mean of y and the distribution of y
(Kolmogorov-Smirnov distance) of the same runs. The mean of y over the window is set by
the DC balance at INT1's summing node through R_g: it follows INT1's offset, the input
current against DAC1's and the thresholds between which the quantization error sits,
and it is the figure that a wrong trip point moves most (30 mV of trip offset moved it
by 34 mV). Each limit is 1.25 times the largest spread of 64 single model runs against
the pool of eight at tt and ss_hot (`python3 -m model.agreement_limits PARAMS`). A
missing resonator, trip points 30 mV high and DAC1 units 5 % apart each fail one of
these rows; INT1's gain at 20, its GBW at 100 MHz and R_b1 equal to R_12 do not, because
a DC record of 200 cycles does not tell them apart from the loop's own noise
(`tests/test_agreement_limits.py` keeps them as listed misses). The model misses the
mean-code and mean-of-y rows on mismatch samples whose DC error comes from their own
device draw.

The picture below compares y at the sampling edges of the transistors and of the model
at tt, mismatch sample 1 (the `mod_dc` testbench of revision 76115d7, the schematic
with the extracted quantizer). The two records follow different limit cycles, which is
why the row compares their RMS values. `doc/plot_model_agreement.py` draws it from
the `y_compare.txt` of that run.

![Model against transistors at tt](model_agreement_tt.png)
