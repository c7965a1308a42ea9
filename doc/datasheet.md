# Livaro datasheet

Livaro is a second-order continuous-time delta-sigma modulator for SKY130, built as
the wideband ADC channel of a mixed-signal microcontroller. It samples at 64 MS/s
and converts a 2 MHz band at an oversampling ratio of 16. The loop filter is two
active-RC integrators, and a 2-bit flash quantizer of three trimmed comparators
drives three NRZ current-steering feedback DACs 1.5 clock cycles after each sampling
edge. That delay is compensated by a unity-gain sample-and-hold fast loop around the
second integrator and a direct DAC k0, a resonator g places the NTF zeros in band,
and a feed-in b1 takes the signal off the first integrator. A calibration state
machine tunes the loop's R*C against the clock, trims the comparators after reset
and then watches for overload. The loop filter has no clocked input stage, so the
loop itself filters aliases and you need no anti-alias filter ahead of it.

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

The IP is delivered as the transistor-level top cell `livaro` (`cells/livaro.spice`)
and the calibration logic `cal_fsm` (`rtl/cal_fsm.sv`). The quantizer is drawn
(`layout/quantizer.py`), and the other blocks are schematics.

## Not met

These rows are not met. Each stands in `signoff/pending` with its reason, and CI prints
that list. The figures are from the CI run of b6f3fd9.

- **Peak SNDR (sndr, specification).** The model reads 44.1 dB (ss_hot)
  to 45.8 dB at -3 dBFS against 52 dB, with corner parameters, 3-sigma DAC units
  and the integrator noise of `.noise`. A second-order loop with four levels and 1.5
  cycles of loop delay cannot reach 52 dB: the best NTF that stays stable gives 45.6 dB
  ideal, and three recorded attempts reached 47.2 dB at best. The row is marked out of
  reach, and the third-order variant with a 4-bit quantizer is the route past it.
- **S/H held value and settling (sh_gain, sh_settling, and the crossed corners).** At
  ss_hot the held value is 1.29 % high against 1 % and the slave is
  0.773 % of its step off at the end of its half period against 0.5 %; at ff
  with R*C high, 1.7 V and 105 C the held value is 1.21 % low. C_a on the master's
  output through the slave switch makes it ring at 105 C. Four recorded attempts did not
  meet both rows without spoiling the model's agreement.
- **Overload recovery (overload_recovery, model).** The model comes back in 43 to 44
  cycles at three corners, but at ss_hot a late peak of the loop's own in-band noise over
  the 1 % threshold is counted (759 cycles), against 50.
- **Model mean code and mean of y (model_mean_code, model_mean_y).** On some mismatch
  samples the transistors' DC error follows their own device draw, which the model's
  block testbenches do not repeat: the mean code differs by up to 0.994 %
  of full scale against 0.40 % and the mean of y by up to 17.8 mV against
  14 mV.
- **CI time (ci_cpu_budget).** The whole sign-off takes 229 CPU minutes against the
  180 that a two-core machine needs to finish inside CI's 120 minutes. Five recorded
  attempts cut it, and no corner, sample or row was dropped.

## Pins

The IP is the analog cell `livaro` and the logic `cal_fsm` together. The first table
lists the pins of the IP, with the direction seen from outside it. The loads and
drives are those of the testbenches: the clock load is read by `mod_dc` at every corner
(row power_corners and the clock charge it prints), and nothing else was loaded.

| Pin | Cell | Direction | Level | Load or drive | Function |
|---|---|---|---|---|---|
| VDD | both | supply | 1.7 to 1.9 V | 5.24 mW at tt while converting, 4.23 to 6.93 mW over the corners | Analog and logic supply |
| VSS | both | supply | 0 V | | Ground |
| INP, INN | livaro | in | VDD/2 +-100 mV common mode, 1.0 V differential peak at full scale | about 29.7 kohm a side to virtual grounds at VCM | Differential input into R_in and R_b1 |
| CLK | both | in | CMOS, 0 to VDD | 205 fF at tt, 202 to 211 fF over the corners (the charge of one rising edge over VDD, livaro and cal_fsm with its bridges, printed by `mod_dc` in the CI run of b6f3fd9, extracted quantizer) | 64 MHz clock; the comparators sample on the rising edge, the logic and the retime registers act on the falling edge |
| RST_N | cal_fsm | in | CMOS, active low | one kit gate input | Asynchronous reset of the calibration logic; its release starts calibration |
| IREF | livaro | out (current) | about VDD - 0.8 V | 20 uA sunk by the host | Reference current; every DAC current, threshold and bias is mirrored from it |
| VCM | livaro | out | VDD/2 | 25 kohm Thevenin, 1.2 pF to each rail on chip | Common-mode reference from a res_high_po divider; leave it unloaded or buffer it |
| D2, D1, D0 | livaro | out | CMOS | drives the DAC switches inside the IP and 15 fF of wire; no external load was simulated | Thermometer output code, NRZ, valid from nT + 1.5T for one period |
| DONE | cal_fsm | out | CMOS | one kit output, routed in the flow with no external load | High once calibration has finished and the loop runs |

Buffer D2 to D0 with a kit inverter placed beside the IP before any other load. Each
bit has a complement db that switches the other side of every DAC unit, and a load on
d alone would move its edge against db's and add to the 30 ps skew that the
retime_skew row allows.

The second table lists the connections between the two cells, which you wire exactly
as `benches/bench_common.inc` does and never load from outside. The directions are
those of the logic.

| Port of cal_fsm | Pins of livaro | Direction | Width | Function |
|---|---|---|---|---|
| clk | CLK | in | 1 | Every register of the logic changes on the falling edge |
| rst_n | RST_N | in | 1 | Asynchronous reset, active low |
| cmp[2:0] | Q2, Q1, Q0 | in | 3 | Comparator decisions, read by the trim search and the overload watch |
| rc_cmp | RC_CMP | in | 1 | RC replica comparator, high while the replica's R*C is above its threshold |
| t0, t1, t2 | T0[4:0], T1[4:0], T2[4:0] | out | 5 each | Trim codes of comparators 0, 1 and 2 (16 in reset) |
| half | HALF | out | 1 | Lowers every trip point by half a trim step during the search |
| rc[2:0] | RC2, RC1, RC0 | out | 3 | Capacitor bank code; a part is connected while its bit is low (100 in reset) |
| cal | CAL | out | 1 | Connects each comparator to its own threshold tap during the search |
| rst1 | RST1 | out | 1 | Holds INT1 empty until the release |
| rst2 | RST2 | out | 1 | Holds INT2 and the S/H empty until the release, and for one cycle after 9 end codes in a row |
| dump | DUMP | out | 1 | Steers the DAC currents to the dump node until the release |
| done | DONE | out | 1 | High once calibration has finished |
| rc_start | RC_START | out | 1 | Empties the RC replica and stops its comparator clock (high in reset) |

In reset the outputs are t0 = t1 = t2 = 16, half 0, rc 100, cal 0, rst1 = rst2 = dump
= 1, done 0 and rc_start 1. The ngspice testbenches run `cal_fsm` through d_cosim
inside the wrapper `cal_fsm_pins` (`rtl/cal_fsm_pins.sv`), which packs the ports into
one input vector and one output vector, and the flow takes `cal_fsm` itself.

The output code is the number of ones in D[2:0]. The levels are -1, -1/3, +1/3 and +1
of full scale for zero to three ones, and a DC input of x full scale gives a mean code
of x.

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Condition |
|---|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V | |
| Temperature | -40 | 27 | 105 | C | |
| Clock frequency | | 64 | | MHz | 100 ps edges from 50 ohm; simulated at 64 MHz only |
| Clock duty cycle | | 50 | | % | simulated at 50 % only; see "Connecting the IP" |
| IREF | | 20 | | uA | VREF / R_ref with VREF = 0.5 V and R_ref a res_high_po resistor of 1 um by 76 um |
| IREF source impedance | | 10 | | Mohm | with 1 pF in parallel, as in every testbench |
| Input common mode | VDD/2 - 0.1 | VDD/2 | VDD/2 + 0.1 | V | rows input_cm_offset and input_cm_output at every corner |
| Input full scale (FS) | | 1.0 | | V | differential peak; -3 dBFS is 0.707 V |
| Source impedance | | 100 | | ohm | a side, as in every testbench |
| Supply ramp | | 1 | | us | from 0 V to VDD |
| RST_N release | 1.2 | | | us | after the supply starts to ramp |

The sign-off corners combine process, supply, temperature and the kit's resistor and
capacitor spread as follows.

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.7 V | 105 C | high |
| ss_cold | ss | 1.7 V | -40 C | high |
| ff_cold | ff | 1.9 V | -40 C | low |

## Connecting the IP

The testbenches connect the IP through `benches/bench_common.inc`, and you should
reproduce those circuits on the host.

- **IREF.** The host sinks IREF = VREF / R_ref from the pin, where R_ref is a
  res_high_po resistor of the same kit at the same corner. Because the DAC currents and
  the thresholds are mirrored from IREF and the integrators use resistors of the same
  kind, the modulator's gain is a resistor ratio and does not follow the absolute
  resistor value. The testbench uses a current-controlled sink with 10 Mohm and 1 pF
  across it.
- **VCM.** VCM is generated inside the IP. The input source must be centred on VDD/2.
  A load on VCM moves every integrator's common mode, so drive other circuits from a
  buffer.
- **Clock.** Drive CLK with a CMOS square wave of 50 % duty cycle. The testbenches use
  100 ps edges from a 50 ohm driver. The clock can run from before the reset release.
  Only 64 MHz and 50 % were simulated. The high phase must hold the comparators'
  decision time (3.29 ns at 1 mV overdrive at ss_cold, extracted) and the logic's
  setup before the falling edge, and the low phase is the S/H slave's settling time,
  which already misses its 0.5 % row at ss_hot at 50 %, so never shorten the low phase.
  The RC tuning compares R*C with the clock period, so it also retunes for another
  clock frequency, but its three bits cover R*C/T from 0.70 to 1.36 of the design value,
  which the kit's own spread already uses. On a mismatch sample whose replica comparator
  offset exceeds the decision margin, the tuning ends one code off, up to 10.5 % of R*C
  (the largest bank step, from `make design`).
- **Input common mode.** The input common mode may lie 100 mV either side of VDD/2. The
  summing nodes follow it through R_in against R_g, and over that range INT1's offset
  referred to its input moves by less than 0.5 mV and its output common mode by less
  than 10 mV at every corner over mismatch (rows input_cm_offset and input_cm_output).
- **Reset.** Hold RST_N low while the supply ramps and release it no earlier than
  1.2 us after the supply starts to rise. `mod_dc` and `overload_tran` ramp VDD from 0 V
  over 1 us through 50 mohm and release RST_N at 1.2 us. `mod_sine` starts from a
  steady supply and releases RST_N at 0.4 us.
- **Input.** Drive INP and INN differentially through the source impedance. Each side
  draws the signal current of its input resistors, so the source impedance adds gain
  error of about 0.3 % for each 100 ohm a side.

## Start-up and calibration

After RST_N rises the logic holds every integrator and the S/H empty and steers the
DAC currents to a dump node. It waits 48 clocks (BIAS_WAIT) for the bias to settle,
tunes R*C and searches the three trim codes, and then releases the loop. All steps
are counted in clock cycles from the reset release.

| Step | Cycles | What happens |
|---|---|---|
| Bias wait | 48 | The RC replica is held empty while the DAC currents settle within 0.2 % |
| RC tuning | 26 | Three steps, MSB first, of eight charging cycles, the second and third after one emptying cycle (the bias wait leaves the replica empty); a bit of rc[2:0] is kept where the replica reads R*C above its threshold |
| Comparator settle | 4 | CAL connects each comparator to its own threshold tap, HALF adds a half-LSB offset |
| Trim search | 19 | Five bits of all three trim codes together: three settling cycles for the MSB, whose trial value is the reset code 16, and one trial cycle and three settling cycles for each of the other four |
| Release | 2 | CAL falls, then the shorts and the dump open together on a falling clock edge, so the first DAC code comes from a conversion |
| Total | 99 | DONE rises and conversion starts |

The first output code after DONE is a valid conversion. The loop starts from empty
integrators, so the first few tens of codes carry its settling.

## Overload

An input beyond full scale drives the quantizer to an end code and clips the
integrators and the S/H. A clipped S/H leaves the 1.5-cycle delay uncompensated, and
a second-order loop in that state can stay saturated after the input returns. The
logic therefore counts end codes (000 and 111 alike) while DONE is high and, after 9
in a row (WATCH_COUNT), resets INT2 and the S/H for one clock cycle. The count is
three above the longest run of end codes that a valid input up to -3 dBFS produces,
so the watch never acts on a valid signal (row `watch_valid_inputs`).

Recovery is measured with a +6 dBFS DC burst (2.0 V differential) of 50 cycles
followed by a -6 dBFS tone at 625 kHz. A DC level is used because it drives both
integrators in one direction for the whole burst, while a tone returns through zero
every half period and loads the loop less. The recovery time is counted from the last
sample of the burst to the first sample from which the output stays on the input
tone. The output less the tone fitted to the second half of the record (amplitude,
phase and offset at the known frequency) is filtered by a zero-phase sinc-squared
low-pass of 63 taps, whose window is cut at the end of the burst, and must stay
within 1 % of full scale until the end of the record. The fitted tone must lie within
1 dB of the input, and its offset within 1 % of full scale. The filter's half width
(32 cycles) sets the resolution. An error of full scale that ends abruptly is counted
up to 27 cycles late, so the figure is an upper bound on the loop's own recovery.

Note that +6 dBFS takes each input pin 1.0 V from VDD/2, which is 0.1 V beyond the
rails at 1.8 V. The input resistors are poly over field oxide and tolerate it, and the
clamps of your pads set the limit.

The model runs the burst with either sign at every corner (row `overload_recovery`,
testbench `overload`) and reports the worse sign. The transistors run the positive
sign at tt once, after the supply ramp and calibration (row `overload_recovery_tran`,
`make overload`, outside CI because it takes about 21 CPU minutes). Both count the
watch resets. During the burst the watch fires every nine or ten cycles, and it fires
again after the burst while INT1 gives back the charge that it collected, because the
watch does not reset INT1.

The transistor run was made at revision 8a0cad8, on the loop before its refit: back
after 40 cycles with 7 watch resets, where the model of that revision read 40 to 42
cycles. It was not run again on the refitted loop, whose model reads
43 to 759 cycles in the CI run of b6f3fd9
(see "Not met" for ss_hot). The model limits its integrator outputs to the op-amp
swing, as the circuit clips. Without the watch the model of 8a0cad8 did not come back.

## Results

The table gives each row of the specification and of the project's own checks with
its smallest, typical (tt) and largest figure over the corners and mismatch samples
that were run, its limit and its status. The last column says what was simulated:
*model* is the real-number model with parameters from block simulations at the same
corner, *design* the sampled loop of `make design`, *schematic* the transistor
schematics with estimated wire loads, and *extracted quantizer* the drawn and
extracted quantizer with the other blocks from their schematics. A pending row
quotes its reason from `signoff/pending`. `make datasheet RESULT_RUNS="FOLDER ..."`
writes the table from the `spec/values.csv` of signoff run folders, and a row takes
its figures from the last folder that holds it. After a whole sign-off run
(`build/signoff/livaro`) every row has figures, and a table written from runs of
single testbenches marks the rows that were not run. The line under the table names
the run folders.

<!-- results begin: written by doc/datasheet_tables.py -->

| Row | Min | Typ | Max | Unit | Limit | Status | From |
|---|---|---|---|---|---|---|---|
| offset_after_cal | 0.221 | 1.26 | 1.87 | mV | at most 3 | met | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 40 runs, livaro |
| cal_cycles | 98.6 | 98.6 | 98.6 | cycles | at most 200 | met | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 40 runs, livaro |
| offset_before_cal | 2.22 | 7.23 | 14 | mV | none | quoted | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 40 runs, livaro |
| gbw_int1 | 783 | 1009 | 1335 | MHz | at least 150 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| gbw_int2 | 325 | 393 | 485 | MHz | at least 150 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| pm_int1 | 82.1 | 83.4 | 84.8 | deg | at least 55 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| pm_int2 | 87.2 | 88.6 | 90.6 | deg | at least 55 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| pm_sh | 64.9 | 69.2 | 77 | deg | at least 55 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| cm_pm_int1 | 63.4 | 66.5 | 71.9 | deg | at least 50 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| cm_pm_int2 | 67.7 | 71 | 77.5 | deg | at least 50 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| cm_pm_sh | 61.3 | 63.3 | 66.1 | deg | at least 50 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| main_sndr_tt | 46.3 | 46.3 | 46.3 | dB | at least 40 | met | extracted quantizer, tt, 1 run, livaro |
| power | 5.24 | 5.24 | 5.24 | mW | at least 0.1 and at most 28 | met | extracted quantizer, tt, 1 run, livaro |
| main_dc | 0.0281 | 0.166 | 0.645 | % | at most 1 | met | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| startup | 1.05 | 1.11 | 1.28 | us | at most 2 | met | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| model_agreement | 0.42 | 4.16 | 13.8 | % | at most 15 | met | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| sndr | 44.1 | 45.8 | 45.8 | dB | at least 52 | pending: tool: signoff reads each out_of_reach entry of the locked row as the file of an attempt's record ("there is no file attempt 1, wider search of second-order NTFs ..."), while the lock gives the attempts as descriptions, so the row reports an error; it stays open and out of reach: the model reads 44.1 dB (ss_hot) to 45.8 dB peak SNDR at -3 dBFS against 52 dB with corner parameters, 3-sigma DAC units and .noise integrator noise; the ideal SQNR of the chosen NTF_new is 45.6 dB, and three recorded attempts reached 47.2 dB at best (design failures, SNDR ceiling): the 1.5 T delay with four levels sets the ceiling, and the third-order variant with a 4-bit quantizer is the route past it | model, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| sndr_stretch | 44.1 | 45.8 | 45.8 | dB | at least 56 | stretch, not met | model, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| stf_peaking | 1.74 | 2.14 | 3.34 | dB | at most 4 | met | model, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| logic_bench | 0 | 0 | 0 | count | at most 0 | met | logic simulation, tt, 1 run, livaro |
| logic_reset | 0 | 0 | 0 | count | at most 0 | met | logic simulation, tt, 1 run, livaro |
| flow_violations | 0 | 0 | 0 | count | at most 0 | met | flow, tt, 1 run, livaro |
| flow_slack | 0.0301 | 0.0301 | 0.0301 | ns | at least 0 | met | flow, tt, 1 run, livaro |
| model_mean_code | 0.0116 | 0.19 | 0.994 | % | at most 0.4 | pending: the model's weighted mean code lies up to 0.99 % of full scale above the transistors' against 0.40 %, over the limit at ss_hot sample 3, ss_cold samples 1 and 3 and ff_cold sample 3 (0.01 to 0.30 % at tt): a mismatch sample's DC error (0.65 % at ss_cold sample 3) follows its own device draw, which the model's block decks do not repeat; the model takes the sample's INT1 offset from the transistor run, not its DAC1, resistor and comparator mismatch | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| model_mean_y | 1.81 | 5.73 | 17.8 | mV | at most 14 | pending: 17.8 mV at ss_cold sample 3 against 14 mV (at most 12.3 mV in the other eleven runs), the sample whose DC error the model does not repeat | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| model_y_distribution | 0.0375 | 0.0579 | 0.108 | ratio | at most 0.12 | met | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| power_corners | 4.23 | 5.39 | 6.93 | mW | none | quoted | extracted quantizer, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| watch_valid_inputs | 0 | 0 | 0 | count | at most 0 | met | design, tt, 1 run, livaro |
| trim_low | -47.8 | -46.9 | -43.6 | mV | at most -40 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| trim_high | 44.3 | 47.8 | 48.9 | mV | at least 40 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| trim_monotonic | 2.84 | 3.08 | 3.11 | mV | at least 0.5 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| sh_gain | -0.7 | -0.386 | 1.29 | % | at least -1 and at most 1 | pending: held value 1.29 % high at ss_hot against 1 % (tt -0.39 %, ss_cold -0.70 %, ff_cold -0.43 %): C_a through the slave switch rings against the feed-forward op-amp's rising closed-loop output impedance at 105 C; attempts: sampling switch 4/8 um, slave gates and dummies rebalanced, C_h 400 fF (every corner within 1 % but the settling), INT2 at twice its impedance (both rows met, model_agreement missed at ss_hot, not kept) | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| sh_settling | 0.013 | 0.0354 | 0.773 | % | at most 0.5 | pending: slave 0.77 % of its step from the master at the end of its half period at ss_hot against 0.5 % (at most 0.28 % elsewhere), the master still moving at T/2 at 105 C with C_a on it; the same four attempts as sh_gain (0.59 % with C_h 400 fF) | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| dac_cm_current | 0.201 | 0.386 | 2.27 | % | at most 5 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| retime_function | 0 | 0 | 0 | count | at most 0 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| retime_delay | 222 | 274 | 361 | ps | at most 500 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| retime_skew | 6.09 | 6.09 | 7.71 | ps | at most 30 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| input_cm_offset | 0.00629 | 0.0394 | 0.0807 | mV | at most 0.5 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| input_cm_output | 0.125 | 0.183 | 0.431 | mV | at most 10 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| int1_offset | -1.22 | 0.343 | 1.91 | mV | none | quoted | schematic, tt, 3sigma of 10 samples, livaro |
| bias_settle | 1.52 | 1.64 | 1.72 | us | at most 2 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 12 runs, livaro |
| rc_residual | 0.0125 | 0.312 | 2.34 | % | at most 5 | met | schematic, tt, ss_hot, ss_cold, ff_cold, 40 runs, livaro |
| model_watch_on_tone | 0 | 0 | 0 | count | at most 0 | met | model, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| overload_recovery | 43 | 43 | 759 | cycles | at most 50 | pending: the model comes back in 43 to 44 cycles at tt, ss_cold and ff_cold but reads 759 at ss_hot: the filtered in-band error after recovery peaks at 0.8 to 1.0 % of full scale from the refitted loop's own noise, so one late peak over the 1 % threshold moves the count (42 or 43 cycles for six of eight noise seeds at ss_hot, 544 and 759 for the other two); recorded attempts: INT1 scale 0.27 (356 at ff_cold), INT1 scale 0.33 (759 at ss_hot), NTF choice held with the block time constants 5 % either way (the same) | model, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| overload_watch_resets | 6 | 7 | 7 | count | none | quoted | model, tt, ss_hot, ss_cold, ff_cold, 4 runs, livaro |
| quantizer_delay | 1.69 | 2.29 | 3.29 | ns | at most 6 | met | extracted, tt, ss_hot, ss_cold, ff_cold, 4 runs, quantizer |
| quantizer_delay_stretch | 1.69 | 2.29 | 3.29 | ns | at most 4 | stretch, met | extracted, tt, ss_hot, ss_cold, ff_cold, 4 runs, quantizer |
| overload_recovery_tran |  |  |  | cycles | at most 50 | not run in these runs | extracted quantizer |
| overload_watch_tran |  |  |  | count | none | not run in these runs | extracted quantizer |

Figures from the signoff run folders `livaro`, `quantizer`, tabulated at revision 751e71a.

<!-- results end -->

The run folders are those of the CI run of revision 751e71a (`bash .ci/run` on a clean
clone), whose figures equal those of the CI run of b6f3fd9 that the rest of this
datasheet quotes. `make overload` was not run again (see "Overload").

## Curves

Each curve names in its title the run it was drawn from and whether it comes from
the design, the model, the schematic or the extracted quantizer. `make plots` draws
them again from the runs named by CAL_RUN, OVERLOAD_RUN, MOD_SINE_RUN and MODEL_PARAMS
(the model parameters that a run of `overload` or `model` saved).

The noise and signal transfer functions of the loop as built are computed from the
sampled loop of `make design` with the coefficients in `design/coefficients.toml`. The
NTF includes the fast loop's factor (1 + a z^-1) and has its zero pair inside the
band, and the STF stays within its peaking row out of band.

![NTF and STF](ntf_stf.png)

The SNDR against input level comes from the real-number model with parameters
extracted at tt, a tone near 670 kHz and a 4096-point Hann record. The dotted line
has a slope of 1 dB/dB. The SNDR peaks a few dB below full scale and falls above it as
the quantizer overloads.

![SNDR against input level](sndr_level.png)

The output spectra show the model's record at -3 dBFS and the transistor record of
`mod_sine` (512 points from the calibration release, tone at 625 kHz). The shaped
noise rises above the 2 MHz band edge, which a decimation filter must remove.

![Output spectrum of the model](spectrum_model.png)

![Output spectrum of the transistors](spectrum_tt.png)

The comparator offsets before and after calibration are read at each preamp's own
input by the `cal` testbench over ten mismatch samples. The dashed lines mark the
3 mV row.

![Comparator offsets](offsets_cal.png)

The overload record shows the input, the output code and the in-band error (times 10)
of the transistor run described under "Overload". The shaded band is 1 % of full
scale and the dashed line the recovery point.

![Overload recovery](overload_tt.png)

The quantizer core is drawn by `layout/quantizer.py`, as the Quantizer layout note describes.
The picture is generated from the GDS by `doc/plot_layout.py`.

![Quantizer layout](quantizer_layout.png)

## Reproducing the measurements

Every figure above is printed by a testbench of `signoff/livaro.toml` as
`name = number`. `make sim BENCH=NAME CORNER=CORNER` runs one testbench at one corner
(`signoff sim signoff/livaro.toml NAME --corner CORNER`), after `make setup design
rtl layout extract` has built the design, the logic and the extracted quantizer. The
testbenches feed the IP as described under "Connecting the IP".

The bias points below are printed by `dac_check`, which runs the bias cell and the
three DACs from IREF as the testbenches sink it. Each op-amp and the quantizer take
the same bias current as INT1.

<!-- bias begin: written by doc/datasheet_tables.py -->

| Bias point | Min | Typ | Max | Unit |
|---|---|---|---|---|
| IREF | 17.1 | 20.3 | 24.3 | uA |
| Bias of each op-amp and of the quantizer (INT1 shown) | 8.4 | 10 | 12 | uA |
| VCM less VDD/2 | 0 | 0 | 0 | mV |
| DAC1 unit current | 3.54 | 4.22 | 5.1 | uA |
| DAC2 unit current | 2.73 | 3.26 | 3.94 | uA |
| DAC0 unit current | 21.9 | 25.8 | 30.8 | uA |

Printed by `dac_check` at tt, ss_hot, ss_cold, ff_cold in the run folder `livaro`.

<!-- bias end -->

| Testbench | What it simulates | Corners, samples | Prints |
|---|---|---|---|
| `int1_loop`, `int2_loop`, `sh_loop` | Each amplifier in its integrator or S/H, with a DC-only feedback path and Tian probes in the differential loop and both CM loops | every corner | gbw_mhz, pm_deg, cm_pm_deg |
| `int1_offset` | INT1 with C1 shorted | tt, 10 samples | sum_offset_mv |
| `sh_step` | The S/H driving C_a, six steps | every corner | sh_gain_error_pct, sh_slave_error_pct |
| `comp_trim` | One comparator and its trim DAC at codes 0, 31 and the major carries | every corner | trim_low_mv, trim_high_mv, step_min_mv |
| `dac_check` | The three DACs and the bias at every code | every corner | cm_current_pct |
| `retime_check` | The retime latches with q changing 0.15 ns and 7.0 ns after the edge | every corner | retime_errors, retime_delay_ps, skew_ps |
| `bias_settle` | The bias and DACs after the supply ramp | every corner, 3 samples | bias_settle_us |
| `qdelay` (in `signoff/quantizer.toml`) | The extracted quantizer, trip points and delay at 1 mV overdrive, each decision read 12 ns after its edge | every corner | delay_ns |
| `rctune` | The RC replica with the logic through d_cosim | every corner, 10 samples | rc_residual_pct |
| `cal` | The extracted quantizer with the logic, trip points searched before and after calibration | every corner, 10 samples | offset_before_mv, offset_after_mv, cal_cycles |
| `mod_sine` | The whole modulator with the logic, -3 dBFS at 625 kHz, 512 cycles from the release | tt | sndr_db, power_mw |
| `mod_dc` | The whole modulator with the logic after the supply ramp, DC at 1/8 of full scale, then the model with the parameters of the same corner and sample | every corner, 3 samples | dc_error_pct, startup_us, rms_agreement_pct, mean_code_diff_pct, mean_y_diff_mv, y_distribution_distance, power_mw |
| `input_cm` | INT1 with a 1 Mohm DC path across C1, the input common mode 100 mV either side of VDD/2 | every corner, 3 samples | cm_offset_shift_mv, cm_output_error_mv |
| `model` | The parameter extraction at the corner, then the model: -3 dBFS tone with 3-sigma DAC units and `.noise` integrator noise, and the STF | every corner | sndr_db, stf_peak_db |
| `logic` | The calibration logic around the quantizer model in Icarus, and its reset test | one run | failures, unknown_outputs |
| `flow` | The calibration logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners with a 5 % derate | one run | violations, worst_slack_ns |
| `overload` | The model, +6 dBFS DC bursts of both signs, then a -6 dBFS tone | every corner | recovery_cycles, watch_resets |
| `stf_tran_85`, `_91`, `_97` (`make stf-tran`, outside CI) | The whole modulator with the logic, two -14 dBFS tones (bin 7 and an out-of-band bin of 768 cycles) from the release | tt | stf_db |
| `overload_tran` (`make overload`, outside CI) | The whole modulator with the logic, the same burst of the positive sign after the supply ramp and calibration | tt | recovery_cycles, watch_resets |
| `watch` | The sampled loop with the watch, valid inputs up to -3 dBFS | one run | valid_input_resets |

## The real-number model

The real-number model `model/livaro.sv` runs in Icarus through `model/run.py`. It
contains both integrators with the finite gain and bandwidth of their loaded op-amps,
the INT2 pole, the direct paths of DAC0 and the S/H, the R*C of the capacitor bank
code that the logic picks at the corner, the S/H gain and timing, the comparators'
trip points after calibration and their delay, the retime delay, each DAC unit's
error and the overload watch. Every parameter comes from block simulations of the
transistor netlists at the corner of the run (`model/params.py`, through the
sign-off's header and netlist), so a corner of the model is the same corner of the
circuit. The Real-number model note gives its equations and the testbench behind
each parameter.

The integrator noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the model adds a seeded white sequence at INT1's
input whose density is INT1's input-referred density from `.noise`, averaged over
10 kHz to 2 MHz. The noise of INT2, the S/H and the comparators is not in the model,
because it enters after the first integrator and is shaped by the loop.

The model limits x1 and y to the op-amp swing, VDD less 0.1 V differential. This
limit is estimated from the transistor overload record rather than simulated, and it
acts only beyond full scale.

The parameters that follow the mismatch sample of a run are the comparators' trip
points and offsets and the DAC unit errors, and to a small degree the op-amp gains,
the INT2 pole and the S/H gain. The resistor and capacitor values, the bank code, the
delays and the noise do not follow it. The block testbenches draw their own devices
with the sample's seed, so a sample's model parameters share the statistics of the
modulator testbench's sample but not its exact offsets. For the `model_agreement` row
the model starts from the integrator outputs that the transistor run prints at the
release and pools eight runs with its integrator noise, because the RMS of 200 cycles
of the loop's limit cycle moves by about 5 % between runs that differ only in a seed.
