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

The figures below come from the CI run of revision 8a0cad8 (`bash .ci/run` on a clean
clone, with `signoff run` on `signoff/livaro.toml` and `signoff/quantizer.toml`). The
whole-modulator, calibration and model testbenches simulate the extracted quantizer
with the other blocks from their schematics and estimated wire loads between them. The
drawn quantizer ended SIGNOFF PASS, and the modulator SIGNOFF OPEN: every row that
fails is in `signoff/pending`. The worst corner is named where a row runs at every
corner. [The datasheet](doc/datasheet.md) gives every row with its minimum, typical and
maximum, written from the same run by `make datasheet`.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| main_sndr_tt: SNDR in 2 MHz, -3 dBFS, 512 points | at least 40 dB | 42.16 dB | tt | met (extracted quantizer) |
| power while converting | at most 28 mW | 5.25 mW | tt | met (extracted quantizer) |
| main_dc: DC error at 1/8 of full scale, 3 samples | at most 1 % | 0.375 % | ff_cold | met (extracted quantizer) |
| startup: amplifier CM within 50 mV after the supply ramp | at most 2 us | 1.34 us | ss_cold | met (extracted quantizer) |
| model_agreement: model against transistors, RMS y, 3 samples | at most 15 % | 9.42 % | ss_cold | met (model and extracted quantizer) |
| sndr: peak SNDR at -3 dBFS | at least 52 dB (stretch 56) | 44.28 dB | ss_hot | pending (model) |
| stf_peaking | at most 4 dB | 2.63 dB | ss_hot | met (model) |
| offset_after_cal: comparator offset, 10 samples | at most 3 mV | 1.87 mV | ss_hot | met (extracted quantizer) |
| cal_cycles: reset release to calibration done | at most 200 | 98.6 | every corner | met (extracted quantizer) |
| offset_before_cal (quoted) | no limit | 14.0 mV | tt | quoted (extracted quantizer) |
| gbw_int1, gbw_int2 | at least 150 MHz | 776, 309 MHz | ss_hot | met (schematic) |
| pm_int1, pm_int2 | at least 55 deg | 83.7, 84.5 deg | ss_cold, ff_cold | met (schematic) |
| cm_pm_int1, cm_pm_int2 | at least 50 deg | 66.0, 66.4 deg | ff_cold | met (schematic) |
| pm_sh, cm_pm_sh: worse of the hold and track loops | at least 55, 50 deg | 62.6, 62.5 deg | ss_cold, ff_cold | met (schematic) |
| quantizer_delay at 1 mV overdrive, drawn quantizer | at most 6 ns (stretch 4) | 3.29 ns | ss_cold | met (extracted) |
| DRC, LVS of the drawn quantizer | 0 errors, match | 0, match | | met (extracted) |
| logic_bench, logic_reset | 0, 0 | 0, 0 | one run | met (Icarus) |
| flow_violations, flow_slack | 0, at least 0 ns | 0, 0.097 ns | slow corner | met (OpenROAD, sky130hd) |
| watch_valid_inputs, model_watch_on_tone | 0, 0 | 0, 0 | sampled loop, every corner | met (design, model) |
| overload_recovery: +6 dBFS for 50 cycles, then -6 dBFS | at most 50 cycles | 42 | tt, ss_cold, ff_cold | met (model) |
| overload_recovery_tran (`make overload`, outside CI) | at most 50 cycles | 40 | tt | met (extracted quantizer) |
| bias_settle: DAC currents within 0.2 %, cascodes up | at most 2 us | 1.73 us | ss_hot | met (schematic) |
| rc_residual: tuned loop R*C error, 10 samples | at most 5 % | 2.47 % | ss_cold | met (schematic) |
| trim_low, trim_high: trim range | +-40 mV | -43.6, +44.3 mV | ss_cold | met (schematic comparator) |
| trim_monotonic: smallest step | at least 0.5 mV | 2.84 mV | ss_cold | met (schematic comparator) |
| dac_cm_current | at most 5 % of a unit | 2.30 % | ss_cold | met (schematic) |
| retime_function, retime_delay | 0, at most 500 ps | 0, 362 ps | ss_cold | met (schematic) |
| retime_skew | at most 30 ps | 7.7 ps | ss_cold | met (schematic) |
| sh_gain | within 1 % | -1.98, +1.36 % | ss_cold, ss_hot | pending (schematic) |
| sh_settling | at most 0.5 % | 0.97 % | ss_hot | pending (schematic) |
| int1_offset (quoted, 3 sigma of 10 samples) | no limit | 4.5 mV | tt | quoted (schematic) |

The sndr row stays short of 52 dB: the loop design prints an ideal SQNR of NTF_new at
-3 dBFS of 46.1 dB for this architecture, and three recorded attempts to raise it
reached 47.2 dB at best (the design review, R1 and R40). The S/H held value and slave
settling miss at the slow corners after three recorded attempts (R28, R35), and the
INT1 input offset (4.5 mV at 3 sigma) is over its 2 mV budget after three sizing
attempts (R24). The drawn quantizer's own configuration gave DRC 0, an LVS match,
delays from 1.69 ns (ff_cold) to 3.29 ns (ss_cold), and the planted layout fault caught
by LVS; the three planted faults of the modulator's configuration were caught (the
CMFB capacitor by cm_pm_int1, the swapped R_b1 by stf_peaking, the crossed trim
decisions by logic_bench). The 512-point main_sndr_tt record moves by about 2 dB under
any small change of the circuit or the integration (the sine record note of the design
failures); the loop refitted on the model's block figures reads 42.16 dB.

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
least 2 % of R*C from a decision. The ideal sweep then peaks at 5.8 % in narrow bands
near 0.70 and 1.27, and every NTF pole stays under 0.62. The `rctune` testbench runs
the replica with the logic through d_cosim and reads R_in and a C1 bank at the chosen
code, each with its other end held, so `rc_residual` is |R_in*C1(code) / (r_in*c1) - 1|
as the integrator sees it.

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

The CI run of revision 8a0cad8 took 230 CPU minutes (user plus system of
`time bash .ci/run`, 226.9 user and 3.1 system) and 33 minutes on 8 cores, against the 180 CPU minutes that a
two-core machine needs to finish inside 120 minutes; this stands in `signoff/pending`
(ci_cpu_budget). The run of 15caf88 took 251 to 314 CPU minutes. The delay rows now run
in the drawn quantizer's configuration alone, which saves about 17 CPU minutes. The
table gives each testbench's CPU time a run, measured in single-testbench runs of
`signoff sim` on the same machine during this work (the `time` of each run, or the
CPU seconds that the command testbenches log), and its share of the CI run:

| Testbench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| `mod_dc` (transistors, then the extraction and eight model runs) | 12 | about 9 min | about 108 min |
| `cal` | 40 | about 45 s | about 30 min |
| `mod_sine` | 1 | about 18 min | about 18 min |
| `qdelay`, drawn quantizer (extracted) | 4 | about 2 min | about 8 min |
| `model` (extraction and model) | 4 | about 60 s | about 4 min |
| `overload` (extraction and model) | 4 | about 55 s | about 4 min |
| `flow` (stock OpenROAD flow) | 1 | about 3.5 min | about 3.5 min |
| `logic` (Icarus testbench and reset test) | 1 | about 2 s | under 1 min |
| `rctune` | 40 | about 13 s | about 9 min |
| `comp_trim`, `dac_check`, `retime_check` | 4 each | 35 to 75 s | about 10 min |
| `bias_settle`, `sh_step`, loop testbenches, `int1_offset`, `watch` | 42 | seconds | about 3 min |
| faults (the CMFB capacitor, the swapped R_b1, the crossed trim decisions, the layout slip) | | | about 7 min |
| tests, design, layout, extraction, DRC, LVS | | | about 3 min |

What the model, its extraction, the logic and the flow add comes to about 27 CPU
minutes: 4 and 4 for `model` and `overload`, about 11 for the extraction and model
runs inside the twelve `mod_dc` runs, 3.5 for `flow`, about 4 for the swapped-R_b1
fault, which reruns `model` at every corner, and seconds for `logic` and its fault.
`cal`, `mod_dc` and `mod_sine` run at a truncation factor of 2 with damped trapezoidal
steps (xmu 0.4), which took about a fifth off each against ngspice's factor of 1 for
circuits with XSPICE devices. `doc/failures.md` lists what each testbench does to keep
its time down, and the simulator options and circuit changes that were tried for time
and not kept (under "Testbench time").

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
