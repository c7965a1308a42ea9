# Livaro

Livaro is a second-order continuous-time delta-sigma modulator on SKY130, the
wideband ADC channel of a mixed-signal microcontroller. It samples at 64 MS/s over a
2 MHz band (OSR 16) with a 2-bit flash quantizer whose decisions reach the feedback
DACs 1.5 clock cycles after sampling. A sample-and-hold fast loop of gain a around the
second integrator and an extra NRZ DAC k0 compensate that delay, a resonator g places
the NTF zeros in band, and a feed-in b1 takes the signal off the first integrator.
A calibration state machine tunes the loop's R*C, trims the three comparators after
reset and then watches for overload.

```
          R_in                        R_12                              y
INP/INN --/\/\--+--[INT1: ota, C1]-- x1 --/\/\--+--[INT2: ota, C2]--+-----> QUANTIZER --q--> RETIME --d--> DACs
                | sum1                    R_b1  | sum2 (adder)      |      3 comparators     T/2 and 1.5T      |
                +-- DAC1 (k1)     u ----/\/\----+                   |      with 5-bit trim                     |
                +-- R_g <-- y (resonator)       +-- DAC2 (k2)       |                                          |
                                                +-- C_0 <-- DAC0 (k0) across R_0                               |
                                                +-- C_a <-- S/H(y), unity gain, held one period                |
                        thermometer code d, NRZ from nT + 1.5T, to DAC1, DAC2 and DAC0 <-----------------------+
```

## Results

The figures below come from the CI run of revision b6f3fd9 (`bash .ci/run` on a clean
clone, with `signoff run` on `signoff/livaro.toml` and `signoff/quantizer.toml`). The
whole-modulator, calibration and model testbenches simulate the extracted quantizer
with the other blocks from their schematics and estimated wire loads between them. The
drawn quantizer ended SIGNOFF PASS, and the modulator SIGNOFF OPEN: every row that
fails is in `signoff/pending`. The worst corner is named where a row runs at every
corner. [The datasheet](doc/datasheet.md) gives every row with its minimum, typical and
maximum, written by `make datasheet` from the CI run of revision 751e71a, which changed
documents only and gave the same figures.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| main_sndr_tt: SNDR in 2 MHz, -3 dBFS, 512 points | at least 40 dB | 46.3 dB | tt | met (extracted quantizer) |
| power while converting | at most 28 mW | 5.24 mW | tt | met (extracted quantizer) |
| power_corners (quoted, DC at 1/8 of full scale) | no limit | 4.23 to 6.93 mW | every corner | quoted (extracted quantizer) |
| main_dc: DC error at 1/8 of full scale, 3 samples | at most 1 % | 0.645 % | ss_cold sample 3 | met (extracted quantizer) |
| startup: amplifier CM within 50 mV after the supply ramp | at most 2 us | 1.28 us | ss_cold sample 1 | met (extracted quantizer) |
| model_agreement: model against transistors, RMS y, 3 samples | at most 15 % | 13.8 % | ss_hot sample 3 | met (model and extracted quantizer) |
| model_mean_code, model_mean_y, model_y_distribution | at most 0.40 %, 14 mV, 0.12 | 0.994 %, 17.8 mV, 0.108 | mismatch samples | first two pending (model and extracted quantizer) |
| sndr: peak SNDR at -3 dBFS | at least 52 dB (stretch 56) | 44.1 dB | ss_hot | out of reach, pending (model) |
| stf_peaking | at most 4 dB | 3.34 dB | ss_hot | met (model) |
| offset_after_cal: comparator offset, 10 samples | at most 3 mV | 1.87 mV | ss_hot sample 3 | met (extracted quantizer) |
| cal_cycles: reset release to calibration done | at most 200 | 98.6 | every corner | met (extracted quantizer) |
| offset_before_cal (quoted) | no limit | 14 mV | tt sample 5 | quoted (extracted quantizer) |
| gbw_int1, gbw_int2 | at least 150 MHz | 783, 325 MHz | ss_hot | met (schematic) |
| pm_int1, pm_int2 | at least 55 deg | 82.1, 87.2 deg | | met (schematic) |
| cm_pm_int1, cm_pm_int2 | at least 50 deg | 63.4, 67.7 deg | | met (schematic) |
| pm_sh, cm_pm_sh: worse of the hold and track loops | at least 55, 50 deg | 64.9, 61.3 deg | | met (schematic) |
| quantizer_delay at 1 mV overdrive, drawn quantizer | at most 6 ns (stretch 4) | 3.29 ns | ss_cold | met (extracted) |
| DRC, LVS of the drawn quantizer | 0 errors, match | 0, match | | met (extracted) |
| logic_bench, logic_reset | 0, 0 | 0, 0 | one run | met (Icarus) |
| flow_violations, flow_slack | 0, at least 0 ns | 0, 0.0301 ns | slow corner, wires extracted | met (OpenROAD, sky130hd) |
| watch_valid_inputs, model_watch_on_tone | 0, 0 | 0, 0 | sampled loop, every corner | met (design, model) |
| overload_recovery: +6 dBFS for 50 cycles, then -6 dBFS | at most 50 cycles | 759 | ss_hot | pending (model): a late noise peak over 1 % |
| bias_settle: DAC currents within 0.2 %, cascodes up | at most 2 us | 1.72 us | ss_hot sample 2 | met (schematic) |
| rc_residual: tuned loop R*C error, 10 samples | at most 5 % | 2.34 % | ss_cold sample 8, schematic | met on the samples run; one code off on a sample whose replica comparator offset exceeds the decision margin (RC tuning) |
| trim_low, trim_high: trim range | +-40 mV | -43.6, +44.3 mV | | met (schematic comparator) |
| trim_monotonic: smallest step | at least 0.5 mV | 2.84 mV | ss_cold | met (schematic comparator) |
| dac_cm_current | at most 5 % of a unit | 2.27 % | ss_cold | met (schematic) |
| retime_function, retime_delay | 0, at most 500 ps | 0, 361 ps | ss_cold | met (schematic) |
| retime_skew | at most 30 ps | 7.71 ps | ss_cold | met (schematic) |
| input_cm_offset, input_cm_output: VDD/2 +-100 mV | at most 0.5 mV, 10 mV | 0.0807, 0.431 mV | | met (schematic) |
| sh_gain | within 1 % | -0.7, +1.29 % | ss_hot | pending (schematic) |
| sh_settling | at most 0.5 % | 0.773 % | ss_hot | pending (schematic) |
| int1_offset (quoted, 3 sigma of 10 samples) | no limit (budget 2 mV) | 1.57 mV | tt | quoted (schematic) |

The sndr row is out of reach: a second-order loop with four levels and 1.5 cycles of
loop delay gives an ideal SQNR of 45.6 dB for the chosen NTF_new at -3 dBFS, and three
recorded attempts to raise it reached 47.2 dB at best (the design review, R1 and R40);
the third-order variant is the route past it. The S/H held value and slave settling
miss at ss_hot after four recorded attempts (R53). INT1's offset now meets its 2 mV
budget with a standard-Vt input pair (R54). The model's mean code and mean of y miss
their own rows on mismatch samples whose DC error the model's block decks do not
repeat (R51), and the model's overload recovery at ss_hot is counted at a late noise
peak of the refitted loop (R11). The drawn quantizer's own configuration gave DRC 0,
an LVS match and the planted layout fault caught by LVS; the four planted faults of the
modulator's configuration were caught (the CMFB capacitor by cm_pm_int1, the swapped
R_b1 by stf_peaking, the crossed trim decisions by logic_bench, the synchronous reset
by logic_reset). The 512-point main_sndr_tt record moves by about 2 dB under any small
change of the circuit or the integration (the sine record note of the design
failures).

![Output spectrum at tt](doc/spectrum_tt.png)

Everything that is not met is listed, with its reason, in `signoff/pending`.

## Set-up

Two commands set up a fresh machine and run everything:

| Command | What it does |
|---|---|
| `bash .ci/run` | The main job: installs what it uses, runs the tests, builds the design and the logic, and runs the whole sign-off, then prints the open items |
| `make test` | Installs the Python packages the project imports and runs the tests |

The project needs these tools on the machine:

- `signoff` (`signoff help`) judges the design against the locked specification
  rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
  OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the d_cosim code model and Icarus Verilog 13, the SKY130 kit under
  `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest.
- Magic, netgen and KLayout, with `$PYTHON_EXE` the Python that has the klayout
  module, for the drawn quantizer.
- Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` with the sky130hd
  platform, for the calibration logic's flow.

## Start-up and reset

RST_N can be released once the supply is up, and no earlier than 1.2 us after the
supply starts to ramp. The logic then waits 48 clocks (BIAS_WAIT) before it tunes
R*C, so calibration starts 1.95 us after the start of the ramp at the earliest. By
then every DAC unit current is within 0.2 % of its final value and the quantizer's
cascode gates within 5 mV: the `bias_settle` row reads at most 1.74 us (ss_hot) over
every corner and three mismatch samples. The DACs' bias diodes run at four unit
currents for this reason. RC tuning and the comparator search follow, and DONE rises
99 clocks after the reset release.

## Loop design

`make design` picks the NTF and fits a, k0, k1, k2 and g to NTF_new = (1 + a z^-1) NTF
with the fast loop closed, because R_g takes y from inside it. The fit uses the NRZ
pulses delayed 1.5 T, INT2's loaded closed-loop pole, the S/H settling and the
comparators' input lag, and writes `design/coefficients.toml` and `cells/values.spice`.
Each candidate NTF gets the largest b1 that its STF budget allows. It is kept only if
the loop with that b1, at the six digits that the files hold, survives the stress
inputs (DC steps to 0.8 of full scale, slow and fast -3 dBFS tones) and stays stable
at -1 dBFS with R*C as designed and at both ends of the 5 % tuning residual, and with
the block time constants 5 % either way. The
script prints the ideal SQNR of NTF_new at -3 dBFS (45.6 dB for OBG 1.8 with its zeros
at 0.020 fs), the maximum stable amplitude (0.0 dBFS on one tone) and the STF peaking
of the sampled loop (1.67 dB). The INT2 pole, the S/H slave delay and settling and the
comparators' lag come from the real-number model's parameter extraction at tt through
`make blockfit`, so the loop fit and the model read one source. `make update-design`
copies the generated files into place, and the sign-off checks that the committed
copies equal a fresh build.

The build gives the same files on any machine. The INT1 scale is fixed (0.33 V of x1 a
loop unit) and checked against the 99.9th percentile of |x1| at -1 dBFS, every written
value is rounded far above its machine spread and the build stops when one lies near a
rounding edge, the figures of chaotic runs are only printed, and every stability run is
repeated with its input scaled by 1 +- 1e-9. `tests/test_design_rebuild.py` builds the
committed NTF twice, once with every input changed by 1e-12, and requires identical
files. The Python packages are pinned in `requirements.txt`.

`make stf-tran` runs the whole modulator on transistors at tt with two -14 dBFS tones
(bin 7 and an out-of-band bin of a 768-cycle record) and the model with the same
stimulus. At revision b6f3fd9 the transistors read 2.65, 3.87 and -1.55 dB of STF
peaking at 0.111, 0.1185 and 0.126 fs, and the model 2.40, 1.19 and 2.85 dB (mean of
four seeds); each figure carries about 1.5 dB of quantization noise, and the stf_peaking
row of the model reads at most 3.34 dB (ss_hot) in the CI run.

`make sndr-attempts` runs the three recorded attempts to raise the ideal SNDR towards
the 52 dB of the sndr row (best 47.2 dB on the loop of revision 8a0cad8, see the design
failures, "SNDR ceiling"); they were not run again on the refitted loop.

## RC tuning

The kit's corners move R*C of the loop from about 0.74 (ff_cold) to 1.32 (ss_hot) of
its design value. C1, C2, C_a and C_0 are therefore each a bank (`cells/capbank.spice`)
of a fixed part and three switched parts, all driven by one code rc[2:0], so every
capacitor ratio holds while R*C is tuned. A part is connected while its bit is low,
so the capacitance falls as the code rises, and code 4 is nominal at tt. The parts
are grown so that no step between codes exceeds 10.5 %. The switches are LVT nmos on
the virtual-ground side, sized for R_on*C near 60 ps.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Bank / design capacitance | 1.347 | 1.268 | 1.181 | 1.102 | 0.997 | 0.918 | 0.831 | 0.752 |

`cells/rctune.spice` measures R*C against the clock period. A DAC-unit current
(4 uA from `bias`) charges a 1 pF replica of the bank at the trial code for 7.5
clocks, and a clocked comparator compares the ramp with the same current in a
res_high_po tap. The current cancels, so the decision compares R_tap*C with the charge
time. The logic holds the replica empty for 48 clocks after reset (BIAS_WAIT) and then
searches the code MSB first in three steps of eight charging clocks, the second and
third after one emptying clock (26 clocks). It keeps a bit while the comparator reads R*C above the threshold. Calibration
then takes 99 clocks from reset release to done.

| Port | Direction | Function |
|---|---|---|
| clk | in | 64 MHz clock; the comparator fires on its rising edge |
| start | in | high empties the replica and stops the comparator clock |
| rc2, rc1, rc0 | in | bank code of the replica |
| cmp | out | high when the replica's R*C is above the threshold |
| ib | in | 4 uA from the bias mirror |
| vdd, vss | supply | |

`make design` sweeps raw R*C from 0.70 to 1.36 through the search. Three bits cannot
hold the residual within 5 % over that whole range with any margin for a wrong
decision, so the fixed part and the threshold are placed to keep every kit corner at
least 2 % of R*C from a decision. The replica comparator has no preamp, so on a
mismatch sample whose comparator offset exceeds that margin the search ends one code
off, which leaves R*C up to one bank step (10.5 %) from its target. The ideal sweep
then peaks at 5.8 % in narrow bands near 0.70 and 1.27, and every NTF pole stays under
0.62. The `rctune` testbench runs the replica with the logic through d_cosim and reads
R_in and a C1 bank at the chosen code, each with its other end held, so `rc_residual`
is |R_in*C1(code) / (r_in*c1) - 1| as the integrator sees it.

## Quantizer layout

`make layout` draws the quantizer (`layout/quantizer.py`, with Magic's device
generators and klayout.db), and `make extract` extracts it with Magic and merges the
parallel fingers of the extracted netlist (`layout/merge_parallel.py`).
`signoff/quantizer.toml` checks DRC and LVS and runs `qdelay` on that netlist at
every corner; the delay rows live there alone. `qdelay` reads every bisection decision
12 ns after the deciding edge, so a slow comparator reads as slow. `signoff/livaro.toml`
simulates the same extracted netlist in `cal`, `int2_loop` (as INT2's load), `model`,
`overload`, `mod_dc` and `mod_sine`. The floor plan, the matching and the
extracted figures are in [the quantizer layout note](doc/quantizer_layout.md). The
picture below is generated from the GDS by `doc/plot_layout.py` (`make layout`).

![Quantizer layout](doc/quantizer_layout.png)

## Crossed corners

`make crossed` runs each block's shortest testbench at ss with R*C low at 1.7 V and
-40 C, at ff with R*C high at 1.7 V and 105 C, and the comparators, retime and DACs
also at sf (1.7 V, 105 C) and fs (1.7 V, -40 C), against the same rows
(`sweeps/crossed.toml`). It is not part of CI. Its last run and what it found are in
the design review (R27).

## CI time

The CI run of revision 751e71a, which changed documents only, took 182 CPU minutes
(user plus system of `time bash .ci/run`, 180.1 user and 1.9 system) and 27 minutes on
8 cores with nothing else running, against the 180 CPU minutes that a two-core machine
needs to finish inside 120 minutes; this stands in `signoff/pending` (ci_cpu_budget).
The run of b6f3fd9 took 229 CPU minutes (43 minutes on 8 cores, with a three-process
`make stf-tran` run beside it) and that of 8a0cad8 230; a clean clone of c46b13a took
375 on another machine with other work on it. The table gives each testbench's CPU time a run, measured in single-testbench
runs of `signoff sim` on this machine up to b6f3fd9 (the `time` of each run, or the
CPU seconds that the command testbenches log), and its share of the CI run. The shares
add to about 215 minutes, against the 182 of the run of 751e71a, so they are upper
figures; 751e71a added no testbench:

| Testbench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| `mod_dc` (transistors, then the extraction and eight model runs) | 12 | about 9 min | about 108 min |
| `cal` | 40 | about 50 s | about 33 min |
| `mod_sine` | 1 | about 18 min | about 18 min |
| `qdelay`, drawn quantizer (extracted) | 4 | about 2 min | about 8 min |
| `model` (extraction and model) | 4 | about 75 s | about 5 min |
| `overload` (extraction and model) | 4 | about 70 s | about 5 min |
| `flow` (stock OpenROAD flow, wires extracted at each corner) | 1 | about 3.5 min | about 3.5 min |
| `logic` (Icarus testbench and reset test) | 1 | about 3 s | under 1 min |
| `rctune` | 40 | about 13 s | about 9 min |
| `comp_trim`, `dac_check`, `retime_check` | 4 each | 35 to 75 s | about 10 min |
| `bias_settle`, `sh_step`, `input_cm`, loop testbenches, `int1_offset`, `watch` | 58 | seconds | about 3 min |
| faults (the CMFB capacitor, the swapped R_b1, the crossed trim decisions, the synchronous reset, the layout slip) | | | about 7 min |
| tests, design, layout, extraction, DRC, LVS | | | about 5 min |

The total of b6f3fd9 did not grow against the 230 CPU minutes of 8a0cad8. What that
revision added is estimated from single runs at about 9 CPU minutes, inside the
run-to-run scatter of about 10 %: the comparators' lag search in each of the 24
parameter extractions (about 15 s each), the design's wider stability checks and
their rebuild test (about 2 min), the input common-mode testbench, the reset test and
its fault, and the flow's extraction at each corner (seconds each). `cal`, `mod_dc` and
`mod_sine` run at a truncation factor of 2 with damped trapezoidal steps (xmu 0.4),
which took about a fifth off each against ngspice's factor of 1 for circuits with
XSPICE devices. `doc/failures.md` lists what each testbench does to keep its time down,
and the simulator options and circuit changes that were tried for time and not kept
(under "Testbench time").

## Working on a block

`make sim BENCH=int1_loop CORNER=tt` runs one testbench at one corner. The whole
modulator testbenches (`mod_sine`, `mod_dc`) and the calibration testbench (`cal`)
run the logic through d_cosim, compiled by `make rtl`. Outside CI, `make overload`
runs the transistor overload recovery at tt, `make stf-tran` the two-tone STF on
transistors at tt beside the model's, `make plots` draws the datasheet's curves
from the runs it names, `make datasheet` writes the datasheet's results table from a
sign-off run, and `make logic` and `make flow` run the logic's testbenches and flow
alone.

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, `livaro.spice` at the top |
| `rtl/` | The calibration and overload-watch logic |
| `model/` | The real-number model (`livaro.sv`, `quantizer.sv`), its driver and its parameter extraction |
| `flow/` | The calibration logic through the stock OpenROAD flow (`make flow`) |
| `benches/` | ngspice testbenches, one a locked figure group |
| `design/` | The loop design and its sampled-loop model |
| `measure/` | Post-processing of the testbench records |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `layout/` | The quantizer layout script and the finger merge of its extraction |
| `sweeps/` | The crossed-corner sweep and the transistor overload run, outside CI |
| `doc/` | The datasheet, the model note, the design review table and the design failures met |
