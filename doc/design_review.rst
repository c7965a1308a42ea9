Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases
through it. Each row below is one finding: the case that fails, its severity, the
fix now in the design, and the test or run that covers it with that run's result.
Figures marked *design* come from ``make design`` (the sampled loop model in
``design/loop.py``), *schematic* from the transistor testbenches with estimated wire loads, *extracted*
from the drawn quantizer, and *model* from the real-number model. Runs are named by the testbench
and corner they come from; a row that no run covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - (1 + a z^-1) costs 5 to 9 dB in band and an out-of-band gain above about 2.3
       overloads four levels, so the ideal SQNR at -3 dBFS is near 46 dB, short of 52.
     - high
     - Resonator g through R_g moves the NTF zeros to their optimum. The sndr row stays
       binding and pending with its best figure.
     - ``make design`` prints the ideal SQNR of NTF_new at -3 dBFS: 45.6 dB for the
       refitted loop of R48 (46.1 dB before, design). ``model`` (real-number model,
       every corner, CI run of b6f3fd9): sndr 44.1 dB (ss_hot) to
       45.8 dB against 52 dB, out of reach with the three attempts of R40 (best
       47.2 dB, design, on the loop of 8a0cad8); stf_peaking 1.74 to
       3.34 dB. History: 44.3 to 45.0 dB and 2.05 to 2.63 dB in the CI run
       of 8a0cad8.
   * - R2
     - RC spread of 0.74x to 1.33x moves k1, k2, g and b1 and puts an NTF pole at
       the unit circle.
     - high
     - One 3-bit capacitor bank code on C1, C2, C_a and C_0, tuned by the logic before
       the comparator search.
     - ``make design`` runs the three-step search over RC 0.70 to 1.36 and keeps every
       NTF pole under 0.62 (design); untuned at 0.70x or 1.36x the largest pole is
       1.04. The ideal residual peaks at 5.8 % in narrow bands near RC 0.70 and 1.27,
       because three bits leave no margin for a wrong decision at 5 %. ``rctune`` with
       the logic reads a tuned R_in*C1 within 2.45 % at every corner over 10 samples
       (ss_cold, schematic).
   * - R3
     - C_a and C_0 load INT2's virtual ground, so its closed-loop pole delays the
       direct paths and a fit with ideal steps moves a pole to 1.0.
     - high
     - The fit takes INT2's loop crossover and the S/H's from ``int2_loop`` and
       ``sh_loop`` at tt (``make blockfit``) and fits the DAC paths to L minus the real
       fast-loop response.
     - ``make design`` prints the loop poles with the measured poles: 0.50, 0.21 and
       below (design), from INT2 at 171 MHz and the S/H at 639 MHz (schematic,
       ``int2_loop`` and ``sh_loop`` at tt).
   * - R4
     - A gain-a S/H needs about 500 MHz and swings beyond the op-amp.
     - high
     - Unity-gain flip-around master with a passive slave into C_a, so a = C_a/C2.
     - ``sh_step`` at every corner (CI run of b6f3fd9, schematic): gain error
       -0.7 to 1.29 %, slave error at most 0.773 %
       (R53). History: -0.37 % at tt before the rows ran at every corner. y peaks at
       0.55 V differential at -3 dBFS (design, refitted loop).
   * - R5
     - The 3-unit DAC has no zero level, so the open loop rails the integrators during
       calibration.
     - high
     - While the logic holds, C1, C2 and the S/H capacitors are shorted and the DAC units
       dumped. The hold is released two cycles after the comparators leave their
       threshold taps, on a falling clock edge, so the first DAC code comes from a
       conversion.
     - ``mod_dc`` prints the integrator outputs at the release: x1 within 16 mV and
       y within 36 mV of zero differential at tt over three samples (schematic); at
       ss_cold they were -110 mV and up to +250 mV until the reset switches became lvt
       (R43), and are now within 13 and 14 mV at every corner.
       ``mod_dc`` and ``mod_sine`` start their records at the release.
   * - R6
     - A one-polarity DAC sinks 1.5 units a side through R_in and moves the summing
       nodes 0.5 V.
     - high
     - Push-pull DAC units with no common-mode output current. DAC1 is wired opposite to
       DAC2 and DAC0.
     - ``dac_check`` at tt: at most 107 nA of common-mode output current at any code
       (schematic). ``mod_dc`` prints the summing-node common mode over the 200 cycles
       after release: within 45 mV of VCM at tt (schematic).
   * - R7
     - A differential-difference preamp at +-2 units is steered fully at ss_cold.
     - high
     - Thresholds are IREF-mirrored level shifts in res_high_po ahead of each
       comparator, so each preamp works at 0 V differential at its threshold. In
       calibration the shift currents are steered away and y is held at 0.
     - ``cal`` measures each comparator's own input at its trip point (extracted
       quantizer, CI run of b6f3fd9): before calibration up to 14 mV,
       after it at most 1.87 mV over ten samples at each corner.
       History: 11.1 and 1.63 mV with the schematic quantizer, 14.0 and 1.87 mV in the
       CI run of 8a0cad8. The level-shift mismatch itself is not trimmed and moves an
       outer threshold in y by several mV (R17).
   * - R8
     - A sign-only search ends up to one LSB (2.58 mV) from zero.
     - medium
     - The search runs with a half-LSB offset that is removed afterwards, and the trim
       current is taken from the preamp's tail.
     - ``comp_trim`` at tt: LSB 2.63 mV, half step 1.30 mV, range -40.4 to +41.0 mV
       (schematic). ``cal`` (CI run of b6f3fd9): residual at most 1.87
       mV, inside half an LSB plus the 0.3 LSB DNL budget.
   * - R9
     - An integrator has no DC feedback, so ``.op`` rails and a balun misses the CM loops.
     - high
     - Each loop testbench adds a DC-only feedback path and prints no figure unless both
       outputs sit within 10 mV of VCM. Tian probes sit at the op-amp inputs and in each
       CM loop of the ota.
     - ``int1_loop``, ``int2_loop`` and ``sh_loop`` print op_ok = 1 at every corner, with
       the outputs within 5 mV of VCM at tt (schematic).
   * - R10
     - The DC error budget gave the whole limit to gain error.
     - medium
     - The window starts at the release, and the resonator's DC gain loss is removed by
       weighting the input with k1 + g.
     - ``main_dc`` in the CI run of b6f3fd9 (extracted quantizer, every corner, three
       samples): 0.0281 to 0.645 % of full scale (ss_cold sample 3).
       History: 0.17 to 0.5 % at tt and at most 0.83 % with the schematic quantizer.
   * - R11
     - Overload can lock the loop.
     - medium
     - The logic resets INT2 and the S/H after a run of end codes (see R13 for the count).
     - ``overload`` (model, every corner): +6 dBFS DC bursts of both signs for 50
       cycles, then -6 dBFS at 625 kHz; back within 1 % of full scale in band after
       43 to 759 cycles in the CI run of b6f3fd9
       (limit 50; the ss_hot figure is a late noise peak of the refitted loop over the
       1 % threshold, pending), 40 to 42 in the CI run of 8a0cad8. ``make overload``
       (transistors with the extracted quantizer, tt, outside CI, revision 8a0cad8):
       40 cycles, 7 watch resets; not run again on the refitted loop.
   * - R12
     - Whole-circuit runs take 1.2 s a cycle.
     - medium
     - 512-cycle record, retime with its own latches, only measured nodes saved, runs that
       end after their records, and trip points searched by successive approximation.
     - See R20: CI takes 300 CPU minutes, over its budget.
   * - R13
     - Four end codes in a row also occur for a valid -3 dBFS input: from rest at the
       crest of a slow tone the loop gives six in a row, so a watch at four resets a
       valid conversion.
     - medium
     - ``make design`` finds the longest end-code run over DC steps at -3 dBFS and
       slow and fast in-band tones at both phases, and sets the watch count three above
       it. The logic counts 000 and 111 alike.
     - ``make design`` prints the longest run (6) and the count (9). The ``watch`` row
       (watch_valid_inputs) runs the sampled loop with the watch on those inputs: 0
       resets (design). ``tests/test_watch.py`` shows a count of four resetting a valid
       input. The model carries the same watch (``overload``, R11). The ``logic``
       testbench reads one rst2 pulse for 9 end codes (000, 111 or mixed), none for 8
       or with a valid code inside the run, and two for 18: 0 failures.
   * - R14
     - The out-of-band gain that gives the best SQNR (2.1) is unstable for slow -3 dBFS
       tones and for DC inputs from 0.72 of full scale.
     - high
     - ``make design`` takes the best NTF of its grid that stays stable for DC steps to
       0.8 of full scale and for slow and fast tones at -3 dBFS.
     - ``make design`` rejects OBG 2.1 and 2.0 and keeps OBG 1.9 (design).
   * - R15
     - With the input weighted as DAC1, the resonator makes the DC gain k1/(k1 + g), a
       1.8 % gain error.
     - medium
     - The input resistor is sized for k1 + g.
     - The STF of ``make design`` starts at 0 dB.
   * - R16
     - In this feedback loop the STF has no out-of-band peak without b1, so b1 is not
       needed against peaking. b1 instead takes the signal off INT1 and adds peaking.
     - low
     - b1 is the largest feed-in that keeps the STF peaking under 2 dB, inside the
       4 dB row.
     - ``make design`` prints the STF peaking: 1.81 dB with b1 = 0.65 (design).
   * - R17
     - The threshold level shifts mismatch by several mV in y, and calibration, which
       holds y at 0 with the shift currents dumped, cannot see that.
     - low
     - None in this revision: a threshold error of a few mV is 2 % of the quantizer
       step and is shaped by the loop. The comparator offset row is measured at each
       preamp's own input.
     - ``cal`` prints threshold_error_after_mv beside the comparator offsets.
   * - R18
     - The S/H amplifier's loop testbench read no phase margin at ss_hot: the neutralising
       dummies of the op-amp's feed-forward pair over-cancel at 105 C, the op-amp input
       capacitance turns negative (-390 fF) and outweighs C_h, so a local loop inside the
       op-amp gives the measured loop gain a right-half-plane pole near 1 kHz.
     - medium
     - The dummies are 18 um instead of half of the 40 um pair, so the input capacitance
       stays positive at every corner.
     - ``sh_loop`` at every corner: pm_sh at least 65.2 deg (ss_cold), cm_pm_sh at least
       63.7 deg (ff_cold), 81 deg at ss_hot (schematic).
   * - R19
     - The retime's first latch closed on the next rising edge, while the comparators'
       set-reset outputs still held q[n]; their clock-to-output delay (0.32 ns at
       ff_cold) was the hold margin, less the retime's own clock buffer delay.
     - medium
     - The first retime latch is now open while the clock is high and closes at the
       falling edge nT + T/2; three more latches launch d and db at nT + 1.5T. Hold
       margin is half a period plus the comparator delay, setup margin half a period
       less it (1.8 ns at the 6 ns limit).
     - R22.
   * - R20
     - CI took 352 CPU minutes, about 176 minutes on a two-core machine, past the
       120-minute limit for a landing.
     - high
     - Trip points searched by successive approximation in ``cal`` (78 cycles instead of
       294), runs that end one cycle after their records, trapezoidal integration with
       a 3 ns step cap, fewer ``qdelay`` transients, coarser step caps in
       ``retime_check`` and ``dac_check``, a truncation factor of 2 with damped
       trapezoidal steps in the logic testbenches. Each change is checked against the
       old figure at one corner or more (the testbench time notes of the design
       failures).
     - The CI run of revision 5e4e1a8 (``bash .ci/run`` on a clean clone, called the CI
       run below): 314 CPU minutes (user plus system), 42 minutes on 8 cores, with the
       extracted quantizer in ``cal``, ``mod_dc``, ``mod_sine`` and ``qdelay``; 366 in
       the run of 98bd274 and 300 in that of 7a84349 with the schematic quantizer. Since
       98bd274 the logic testbenches run at a truncation factor of 2 with damped
       trapezoidal steps, and ``qdelay`` searches each falling trip point over the whole
       window. A stopped analog clock during the bias wait, device bypass, truncation
       factors of 3 to 7, a clock without breakpoints, gear and grounded coupling
       capacitors were tried and not kept (the testbench time notes of the design
       failures). ``mod_dc`` and ``cal`` alone take about 227 CPU minutes (12 runs of
       302 cycles and 40 runs of 128 with the extracted quantizer), so the 180-minute
       budget is not met (``signoff/pending``, ci_cpu_budget).
       The CI run of 8a0cad8, with the model, the logic and its flow added and the
       delay run once: 230 CPU minutes, 33 minutes on 8 cores. The CI run of b6f3fd9:
       229 CPU minutes, 43 minutes on 8 cores; still open (ci_cpu_budget, R59).
   * - R21
     - DAC2's unit current took 3.1 us from the start of the supply ramp to settle
       within 0.2 %, and calibration started at 1.2 us.
     - high
     - The DAC diodes and the bias outputs run at four unit currents in four unit
       devices. The logic waits 48 cycles after the reset release before RC tuning,
       so with RST_N released at 1.2 us calibration starts at 1.95 us.
     - Row ``bias_settle`` (own, at most 2 us) at every corner over 3 samples: at most
       1.72 us (ss_hot sample 2, schematic, CI run of b6f3fd9).
       ``cal_cycles`` 98.6 at every corner.
   * - R22
     - The retime hold race of R19.
     - medium
     - Capture at the falling edge (R19).
     - Rows ``retime_function``, ``retime_delay`` and ``retime_skew`` at every corner,
       with q changing 0.15 ns and 7.0 ns after the rising edge (CI run of b6f3fd9,
       schematic): 0 bits wrong, delay at most 361
       ps and skew at most 7.71 ps. The skew read
       42.2 ps at ss_hot until the output stage was rebuilt: transmission gates opened
       by both clock phases, each from its own driver, into static inverters. At the
       crossed corners (``make crossed``) the skew is at most 9.9 ps. ``mod_sine`` at
       tt: 46.3 dB (extracted quantizer, CI run of b6f3fd9); 44.69 dB in
       the CI run of 5e4e1a8 and 42.16 dB in that of 8a0cad8 (history).
   * - R23
     - RC spread ran untuned (R2): RC 0.75 to 1.27 at the corners put an NTF pole at
       0.955 and cost 4 dB of SQNR.
     - high
     - The ``rctune`` replica, 3-bit banks on C1, C2, C_a and C_0 and three tuning steps
       in the logic ahead of the comparator search (R2).
     - Row ``rc_residual`` (own, at most 5 %) at every corner over 10 samples:
       at most 2.34 % (ss_cold sample 8, schematic, CI run of
       b6f3fd9). Met on the samples run; one code off on a sample whose replica
       comparator offset exceeds the decision margin (Livaro, RC tuning).
       ``cal_cycles`` with the tuning: 98.6 at every corner (limit 200).
   * - R24
     - INT1's input offset was estimated at about 9 mV (3 sigma) and never simulated,
       against a DC error limit of 1 % of full scale.
     - medium
     - INT1's op-amp has a 40/1 um input pair, 20/8 um fixed loads and a 5 uA CMFB share
       at l = 4 (op-amp parameters, the other users keep their sizes). An offset at the
       summing node moves the DC input by the offset times (1 + R_in/R_g), 0.109 % of
       full scale a millivolt.
     - History: ``int1_offset`` at tt, 10 samples, 3.3 mV at 3 sigma with the lvt 40/1 um
       pair (CI run of 5e4e1a8), 4.5 mV in the CI run of 8a0cad8, against 9 mV before
       (3.03 mV sigma from the device shares: the pair 75 %, the fixed loads 16 %, the
       CMFB share 9 %); an 88/2 um pair met the budget but put about 1.3 pF on each
       summing node. Now met with the standard-Vt pair of R54.
   * - R25
     - The plain mean of 200 four-level codes steps in 0.33 % of full scale and carries
       the integrator states at both ends, near the 1 % limit.
     - medium
     - ``mod_dc`` takes a symmetric sinc-squared (triangular) weighted mean over the
       same 200 cycles at every corner.
     - ``tests/test_records.py`` runs the sampled loop at 1/8 of full scale from rest:
       the weighted mean is 0.018 % from the loop's long-run mean, the plain mean
       0.23 % (design, loop of 8a0cad8); on the refitted loop the weighted mean strays
       0.107 % rms over 41 windows, within 0.5 % at 3 sigma. ``main_dc`` with it: at most
       0.645 % (ss_cold sample 3, extracted quantizer, CI run of b6f3fd9).
   * - R26
     - ``sh_step``, ``comp_trim``, ``dac_check`` and ``retime_check`` ran at tt only.
     - medium
     - Own rows at every corner: trim range and monotonicity, S/H gain and slave
       settling, DAC common-mode current, retime function, delay and skew. Run at the
       corners for the first time they found R28 and R29.
     - CI run of b6f3fd9, schematic, worst corner: trim -43.6 to
       44.3 mV, smallest step 2.84 mV; S/H gain
       -0.7 to 1.29 %, slave error 0.773 %; DAC
       common-mode current 2.27 % of a unit; retime
       0 errors, 361 ps, skew 7.71
       ps. The S/H misses at ss_hot are in ``signoff/pending`` (R53).
   * - R27
     - The blocks were never run at the crossings the specification's ranges allow.
     - medium
     - ``make crossed`` runs each block's shortest testbench at ss with RC low at 1.7 V
       and -40 C, at ff with RC high at 1.7 V and 105 C, and the comparators, retime
       and DACs also at sf (1.7 V, 105 C) and fs (1.7 V, -40 C), outside CI. The op-amp
       output common mode that it found 11.6 mV high at ff with RC high is mended (R31).
     - The crossed runs of 8a0cad8 (schematic, ``signoff sim`` of
       ``sweeps/crossed.toml``): every loop, DAC, retime, trim and bias row held at the
       crossings, the op-amp outputs within 2.2 mV of VCM and the bias settled in
       1.81 us at ff with RC high. On b6f3fd9 the loop and S/H testbenches were run again
       at both RC crossings: every loop row holds (pm_sh at least 67.6 deg), and
       ``sh_gain`` reads -0.75 % at ss with RC low and -1.21 % at ff with RC high, the
       cause of sh_gain at ss_hot (R53), listed in ``signoff/pending``
       (crossed_corners).
   * - R28
     - At 1.7 V, ss, cold the standard-Vt S/H switches were nearly off at mid-rail, so
       the S/H held 10 % of its input (92 % at ss_hot).
     - high
     - Sampling, autozero and slave switches are lvt, the slave switches 8 um wide with
       half-size dummies (three attempts in the design failures).
     - ``sh_step`` at every corner (CI run of b6f3fd9, schematic): -0.7 to
       1.29 % against 1 %, slave error at most 0.773 % against
       0.5 %, both missed at ss_hot only after the attempts of R53; ``pm_sh`` at least
       64.9 deg. History (CI run of 5e4e1a8): -1.71 % at ss_cold, +1.31 % at
       ss_hot, slave 0.90 %.
   * - R29
     - The trim range was -37.1 to +37.6 mV at ss_cold and -39.5 to +40.0 mV at ss_hot,
       short of +-40 mV.
     - medium
     - Trim units 1.3 um wide instead of 1.15 um.
     - ``comp_trim`` (CI run of b6f3fd9, schematic): -43.6 to 44.3
       mV at the worst corner, -47.8 to 48.9 mV at most. ``cal``
       offset after calibration at most 1.87 mV
       (ss_hot sample 3, extracted quantizer, limit 3).
   * - R30
     - The drawn comparators kept a memory of their last decision: at code 16 they
       tripped up to 5 mV off with a settled input and up to 14 mV off just after a
       0.6 V step at ss_hot, where the schematic trips within 2 mV. The trim unit drains
       discharged while the preamp was driven hard, and the wiring on the two sides of
       each pair differed.
     - high
     - Each preamp's outputs are shorted by two pmos switches on the latch nodes once
       the latch has decided, so every decision starts from a preamp that was not
       driven hard. The trim unit drains, the bias gates and the clock and cal lines are
       shielded in the layout, the half switch of each trim DAC has a local copy of
       half, and calb has a stronger inverter beside the steering switches. The drawn
       latch nodes carry about 45 fF, so the cross-coupled devices are 2 um instead of
       1 um (see the last column).
     - CI run of b6f3fd9 (extracted quantizer in ``cal``, ``mod_dc`` and ``mod_sine``,
       ``qdelay`` in the quantizer's configuration): all 40 ``cal`` runs give a figure,
       offset after calibration at most 1.87 mV, ``main_dc`` at most
       0.645 %, ``main_sndr_tt`` 46.3 dB, quantizer delay at
       most 3.29 ns. In the CI run of 5e4e1a8: 1.87 mV, 0.36 %,
       44.69 dB and 3.28 ns (history). In the run of
       98bd274, with the 1 um latch devices, five ``cal`` runs at ss_cold and ss_hot gave
       no figure, because a decision near a trip point was still between the rails half
       a period after the edge.
   * - R31
     - At ff, RC high, 1.7 V and 105 C the INT1 and S/H op-amps held their outputs
       11.6 mV above VCM. The 20 um fixed output loads carried 220 to 236 uA and the
       tails ran about 8 % under ratio, so the output CMFB share carried 41 to 50 uA
       instead of 100 uA, and the unequal drains of its error amplifier's mirror gave
       3.4 to 4.8 mV of offset at the locked corners, up to 11.6 mV where the mirror
       output reached the edge of saturation.
     - medium
     - Fixed output loads 15 um, so the CMFB share carries 97 to 107 uA.
     - ``int1_loop``, ``int2_loop`` and ``sh_loop`` at the four corners and both RC
       crossings (schematic, ``signoff sim``): every output within 2.2 mV of VCM, every
       loop row met, pm_sh 64.5 deg and cm_pm_sh 63.7 deg at ff_cold the lowest.
   * - R32
     - ``design/measured_tt.toml``, from which the loop fit takes INT2's pole and the
       S/H settling, predates the lvt S/H switches: it gives an S/H time constant of
       0.916 ns where ``sh_loop`` at tt now gives 1.142 ns (INT2 0.928 against
       0.992 ns). With the fresh figures ``make design`` picks another NTF (OBG 2.0,
       zeros at 0.016 fs) and then stops, because the loop with the largest b1 that
       its STF budget allows fails the stress inputs.
     - medium
     - Not fixed in this revision. The transistor loop runs with the coefficients of
       the committed figures and meets its rows (``mod_sine``, ``mod_dc``). The block
       figures must come from the same extraction as the real-number model, and the NTF
       search must hold the stress test at the b1 it ends with.
     - ``make blockfit`` and ``make update-design`` on this revision, in a scratch
       copy (design): "the loop with its final b1 is unstable under the stress inputs".
       With the stress test inside the b1 search, the chosen NTF was stable at the
       trial b1 of 0.6 but not at 0 or 0.05, so no b1 was left.
   * - R33
     - The drawn comparators still keep part of their last decision: after a 0.6 V step
       from the other side, the trip point at code 16 lies 1 to 4 mV lower for a
       falling decision than for a rising one, at every corner. In the loop this acts
       as a hysteresis of about 1 % of the threshold spacing, which the loop shapes as
       it does an offset; calibration does not see it, because its searches step by
       millivolts.
     - low
     - Not changed in the circuit. ``qdelay`` searches the falling trip point over the
       whole 40 mV window, since a window around the rising one never held it.
     - ``qdelay`` prints trip_k_rise_mv and trip_k_fall_mv for each comparator at every
       corner (extracted); at tt -1.35 and -3.42 mV for comparator 0. ``main_dc`` and
       ``main_sndr_tt`` run with it in the loop.
   * - R34
     - ``qdelay`` read every bisection decision 5 ns after the deciding edge and timed
       the 1 mV record in the same 5 ns, so it found the overdrive at which a decision
       takes 5 ns rather than the trip point. A comparator with a 0.7 ns regeneration
       constant and 6.5 ns at 1 mV would read its trip 8.5 mV off and pass at 4.9 ns.
     - high
     - Every decision is read 12 ns after the deciding edge, before the next one, and
       the 1 mV record runs as long. ``tests/test_timing.py`` times a 7 ns edge as 7 ns
       for both edges.
     - ``qdelay`` in the drawn quantizer's configuration at the four corners
       (``signoff sim``, extracted), before and after: trip points equal at tt, ss_hot
       and ff_cold; at ss_cold three rising trip points 0.04 mV lower (comparator 0
       -2.09 to -2.13 mV, 1 -0.64 to -0.68 mV, 2 +1.62 to +1.58 mV). Delay at 1 mV
       2.29 ns (tt), 3.10 ns (ss_hot), 3.28 to 3.29 ns (ss_cold), 1.69 ns (ff_cold), the
       same before and after except ss_cold (3.275 to 3.288 ns).
   * - R35
     - ``sh_loop`` held the clock high, so pm_sh and cm_pm_sh judged only the hold loop.
       In track the autozero switches tied the op-amp output to its input around the
       probes, and the unity-gain loop without C_a was never measured.
     - high
     - The autozero switches now close on the far side of the probes, so both loops
       pass through them, and ``sh_loop`` runs in hold and in track; each figure is
       the worse of the two. The track loop read 42.0 deg at ss_cold, because the
       2/4 um autozero switch and C_h with the op-amp's input capacitance put a pole
       near its crossover. The switch is 8/16 um with a stronger nor and inverter for
       its gates (three attempts in the design failures).
     - ``sh_loop`` at the four corners (``signoff sim``, schematic): pm_sh 62.6 deg
       (ss_cold, track) and 63.8 deg (ff_cold, hold) the lowest; cm_pm_sh 62.5 deg
       (ff_cold). The held value moved by 0.2 to 0.3 % at every corner (``sh_step``:
       -0.68 % at tt, -1.98 % at ss_cold, +1.36 % at ss_hot), so sh_gain stays open.
   * - R36
     - Every gbw, pm and cm_pm figure was computed in the control sections of
       ``int1_loop``, ``int2_loop`` and ``sh_loop``, while ``tests/test_margins.py``
       tested ``measure/margins.py``, which no testbench called, so a flipped sign in the
       Tian formula would have passed.
     - medium
     - The decks write the probe records (opamp, dm, cm1 and cm2 for each clock phase),
       and ``measure/margins.py`` computes the figures as each loop testbench's post.
       The unused trip-point helpers of ``measure/timing.py`` and the gain margin were
       removed, and every measurement module raises the one MeasurementError.
     - ``tests/test_margins.py``: a two-pole loop through Tian's probe, broken at the
       amplifier input and at its output, gives the closed-form crossover and margin; a
       current injection of the wrong sign does not; the worst of two clock phases is
       picked in both orders; missing and short records fail.
   * - R37
     - ``int2_loop`` loaded y with 10.1 kohm legs drawing 60 uA a side, where the
       quantizer has 3.12 kohm legs whose sinks and sources cancel, and no comparator.
     - low
     - ``int2_loop`` loads y with the quantizer cell itself (the extracted netlist in the
       modulator's configuration), with its bias, trims at mid-scale and the 20 fF wire
       loads of the top level.
     - ``int2_loop`` at the four corners (``signoff sim``): gbw_int2 from 478 to
       377 MHz at tt and 308.8 MHz at ss_hot the lowest; cm_pm_int2 from 76.4 to
       69.7 deg at tt and 66.4 deg at ff_cold the lowest; pm_int2 at least 84.5 deg.
   * - R38
     - The extracted quantizer's delay ran twice, in the modulator's configuration and
       in the drawn quantizer's own, on the same netlist at the same corners.
     - low (budget)
     - The lock keeps the delay rows in the drawn quantizer's limits alone, and
       ``signoff/livaro.toml`` no longer runs ``qdelay``.
     - CI run of 8a0cad8: 230 CPU minutes in all, against 251 to 314 for 15caf88 with
       the delay run twice (README, CI time).
   * - R39
     - ``make design`` failed on fresh block figures (R32): the NTF search tested the
       stress inputs at a trial b1 of 0.6 and then chose a larger b1 for the STF budget,
       with which the chosen loop was unstable.
     - medium
     - Each candidate NTF gets its b1 from the STF budget first, and the stress inputs
       are run at that b1; the search takes the best candidate that passes.
     - ``make design`` with S/H and INT2 time constants of 1.142 and 0.992 ns (the
       ``sh_loop`` and ``int2_loop`` figures at tt of R32), in a scratch copy: OBG 1.9,
       zeros at 0.020 fs, b1 0.65, stable under stress, ideal SQNR 46.1 dB.
   * - R40
     - The sndr row (52 dB) sits above the ideal SQNR of the architecture: the present
       NTF gives 46.1 dB ideal and 44.9 dB in the sampled CT loop (four-tone mean).
       The attempts to close the gap had not been made.
     - high
     - Three recorded attempts (``make sndr-attempts``, design failures "SNDR
       ceiling"): a wider search of second-order NTFs with (1 + a z^-1) inside the
       stability test, 47.2 dB; k0, k1, k2 and g fitted freely to the SQNR under the
       stress test (a fourth-order denominator), 47.1 dB; the split between the fast
       loop and k0, 45.7 dB. Each stops at the in-band cost of a = l[1] against the
       overload of four levels. The row stays binding and pending with its best figure.
     - ``make sndr-attempts`` (design, sampled CT loop, 16384 periods, mean of four
       tones): best 47.2 dB. The model row ``sndr`` (see R1).
   * - R41
     - int1, int2 and sh carry zero-valued voltage and current sources for the loop
       probes, so a netlist of those cells has ideal elements that fail LVS once they
       are drawn.
     - low
     - Recorded, not changed: none of the three is drawn. Before any of them is drawn,
       the probe break becomes a port pair joined at the level above, or the loop
       testbenches take a probe copy of the cell.
     - No run; the quantizer, the only drawn block, has no probe sources (LVS match).
   * - R42
     - ``make design`` gave different component values on another processor: an INT1
       peak of 1.340 against 1.330 units moved r_in, c1 and r_12 by up to 1.6 %, so the
       committed files would not equal a fresh build. The peak comes from a chaotic run
       whose last digits follow the floating-point kernels.
     - medium
     - The INT1 scale was rounded to two digits and the chaotic run figures only logged;
       the Python packages are pinned. Rounding only moved the cliff (R47).
     - Superseded by R47.
   * - R43
     - The standard-Vt reset switches of INT1 and INT2 sit at mid-rail, where at 1.7 V
       and -40 C both devices are nearly off, so the loop was released with x1 at
       -110 mV and y at +170 to +250 mV differential at ss_cold (R5 had been checked
       at tt only).
     - medium
     - The reset switches are lvt, the pmos at its shortest l of 0.35 um.
     - ``mod_dc`` (``signoff sim``, two samples at each corner, before the CI run):
       x1 within 13 mV and y within 14 mV of zero at the release at every corner;
       main_dc at most 0.37 % (ff_cold).
   * - R44
     - The real-number model read its capacitors and resistors through the closed
       integrator loops, which counts the op-amp's finite gain twice (C_a/C2 6 % low
       at 10 MHz, resistors 15 % off under mismatch at ss_cold), and a single noiseless
       model run of 200 cycles scatters by about 5 % in RMS from the smallest change.
       ``model_agreement`` read up to 23 %.
     - high
     - Capacitors are read from their banks, resistors from the voltage across them,
       the S/H gain after the slave opens; the model starts from the transistors'
       release state and its figure pools eight runs with its integrator noise under
       fixed seeds.
     - ``mod_dc`` (two samples at each corner, the model re-run on the stored records):
       0.6 to 9.5 % against 1.3 to 15.2 % for a single noiseless run. CI run of
       8a0cad8, all twelve runs: 0.44 to 9.42 % (ss_cold sample 2); CI run of b6f3fd9,
       with the refitted loop and the quantizer on INT2's pole in the model:
       0.42 to 13.8 % (ss_hot sample 3).
       The first CI run
       of this work voided two runs at sample 3, because the delay deck drew devices of
       its own under mismatch and its comparator never decided at the sample's trip
       point plus 1 mV; the delay is now taken on the nominal comparator.
   * - R45
     - The model's integrators had no output limits, so a +6 dBFS burst drove x1 to
       5.5 V and y to 20 V and the model took 55 to 61 cycles to recover, where the
       transistors take 39.
     - medium
     - x1 and y are limited to the op-amp swing, VDD less 0.1 V differential (an
       estimate from the transistor record, said so in the model note).
     - ``overload`` (model, every corner, CI run of 8a0cad8): 40 to 42 cycles, 6 watch
       resets; ``make overload`` (transistors, tt, 8a0cad8): 40 cycles, 7 watch resets.
       CI run of b6f3fd9: 43 to 759 cycles (R11).
   * - R46
     - The comparator decisions reach the logic 6 ns after the rising edge and are
       taken on the falling edge; through an or4 at the first gate level they missed
       setup at the slow corner by 0.09 ns with the 5 % derate. At 1.60 V the kit's
       cells are slower at -40 C than at 100 C.
     - medium
     - The search loads the decision as the trial bit itself, so cmp enters at the last
       gate; the flow repairs at ss, -40 C, 1.60 V and ff, -40 C, 1.95 V and also times
       both at 100 C.
     - ``flow`` in the CI run of b6f3fd9, wires extracted with the kit's max rules at
       slow: 0 violations, worst slack 0.0301 ns (setup,
       ss -40 C, the overload watch's path from cmp to its end-code counter); the
       +0.097 ns quoted before was read without wires (R49). ``logic``: 0 failures of 387
       checks.
   * - R47
     - ``make design`` took the INT1 scale from the peak of one chaotic run and rounded
       it to two digits. On another machine the peak read 1.322 instead of 1.289 units,
       v_x1 became 0.38 instead of 0.39, and c1, r_12 and r_in moved by up to 3 %, so
       the ``rebuilt`` check failed and CI exited 1 there.
     - high
     - The INT1 scale is fixed at 0.33 and checked against the 99.9th percentile of
       |x1| at -1 dBFS over four tones and two phases (10 % under 0.5 V). The
       coefficients are rounded to six digits once, every written figure is rounded far
       above its spread, the build exits when an unrounded value lies near a rounding
       edge, the figures of chaotic runs are only printed, and every stability verdict
       holds with the input scaled by 1 +- 1e-9, at six digits, with R*C at both ends
       of the tuning residual and with the block time constants 5 % either way.
     - ``tests/test_design_rebuild.py`` builds the committed NTF twice, the second time
       with every input scaled by 1 + 1e-12, and gets identical files; a full
       ``make design`` with the same change gave identical files (design). ``make
       design`` prints a 99.9th percentile of 1.32 units, 0.435 V against 0.45 V.
       ``rebuilt`` in the CI run of b6f3fd9: 2 of 2.
   * - R48
     - The STF row read y at the sampling edge, while the comparators decide on y late
       by their input lag, and the loop fit never saw that lag. The row read 2.32 dB at
       tt; transistors at tt with two -14 dBFS tones read 4.6, 3.2 and 4.9 dB at 0.111,
       0.1185 and 0.126 fs, and the model with the preamp's ``.ac`` pole 5.5, 5.7 and
       6.3 dB.
     - high
     - The lag comes from clocked decisions on a ramp (``qlag.sp``): 1.13 ns at tt, where
       the preamp's 79.6 MHz pole gave 2.0 ns. The STF row feeds the DACs from the
       lagged y and reads it there, and the loop fit takes the lag with INT2's pole and
       the S/H settling. The old loop read 4.28, 5.32, 4.52 and 3.96 dB on the mended
       row (tt, ss_hot, ss_cold, ff_cold); the refit keeps OBG 1.8 with b1 0.40.
     - ``stf_peaking`` (model): 2.05 to 2.63 dB in the CI run of 8a0cad8 on y at the
       edge; 4.28, 5.32, 4.52 and 3.96 dB for that loop on the mended row (tt, ss_hot,
       ss_cold, ff_cold, ``signoff sim``); 2.14, 3.34, 2.26 and 1.74 dB for the refitted
       loop in the CI run of b6f3fd9. ``make stf-tran`` at b6f3fd9 (transistors with the
       extracted quantizer and logic, tt, 768 cycles, two -14 dBFS tones): 2.65, 3.87 and
       -1.55 dB at 0.111, 0.1185 and 0.126 fs, against 2.40, 1.19 and 2.85 dB for the
       model with the same stimulus (mean of four seeds); each figure carries about
       1.5 dB of quantization noise, and the means are 1.66 and 2.15 dB. On the refit
       before the quantizer load entered INT2's pole (lvt op-amp pair) the transistors
       read 1.31, 0.80 and 3.30 dB against the model's 1.88, 2.03 and 2.34 dB (16 seeds);
       the old loop read 4.6, 3.2 and 4.9 dB on transistors, the old model 5.5, 5.7 and
       6.3 dB.
   * - R49
     - ``flow/corners.tcl`` ran ``extract_parasitics`` after ``read_db``, but no corner
       took it (331 of 331 drivers unannotated), so the slack was read without wires and
       was the same with any rules. A ``create_clock`` on a missing port printed a
       1e39 slack at every corner, and the report reader accepted it.
     - high
     - Each corner reads the SPEF of the kit's max rules (slow) or min rules (fast). The
       reader fails on an unannotated driver that has a load and is not an input port,
       on anything but exactly one clock with a source pin, on an unconstrained
       endpoint and on a slack whose magnitude reaches the clock period.
     - ``flow`` in the CI run of b6f3fd9: 0 violations, worst slack
       0.0301 ns (slow, max rules). ``tests/test_flow_report.py`` reads real
       reports with a missing clock port (1e39), an unconstrained endpoint and
       unannotated drivers as failures.
   * - R50
     - With ``or negedge rst_n`` removed, ``logic_bench`` and ``logic_reset`` both read 0,
       because the reset test held rst_n low from time zero and released it once.
     - medium
     - The reset test asserts rst_n before the first clock edge and again in every state
       and in the watch's reset cycle, at odd offsets from the clock, checks every
       output at once for its reset value and for unknowns, and releases at odd
       offsets. The synchronous reset is the second planted logic fault.
     - ``logic`` in the CI run of b6f3fd9: 0 failures of 387 checks, 0 unknown or wrong
       outputs over 20 reset assertions; the fault ``reset_synchronous`` reads 89 and
       fails logic_reset (``signoff sim`` on a patched copy: 50 unknown and 39 wrong
       output bits), and ``trim_decision_crossed`` reads 18 failures.
   * - R51
     - The model agreement row could not tell most wrong parameters apart: INT1 gain 20,
       INT1 GBW 100 MHz, R_b1 equal to R_12, no resonator, trip points 30 mV off and
       DAC1 units 5 % off each moved the RMS of y by less than 10 %, and the mean of y
       read 56 mV on the transistors against 45 mV in the model over the twelve CI runs.
     - medium
     - The mean of y over the window is set by the DC balance at INT1's summing node
       through R_g, so it reads INT1's offset, the input current and the thresholds
       that the quantization error sits between. The model had neither INT1's offset
       nor the bench's 100 ohm source against R_in and R_b1; it now takes the offset
       that the transistor run reads in reset (a sample's block decks draw their own
       devices) and the source divider. Three own rows compare the mean code, the mean
       of y and the distribution of y (Kolmogorov-Smirnov) on the same ``mod_dc`` runs,
       each at 1.25 times the largest spread of 64 single model runs against the pool
       of eight at tt and ss_hot (0.40 %, 14 mV and 0.12).
     - ``tests/test_agreement_limits.py`` (model at tt): no resonator, trip points 30 mV
       high and DAC1 units 5 % apart each fail a row; INT1 gain 20 (mean code 0.24 %
       against 0.40 %), INT1 GBW 100 MHz and R_b1 equal to R_12 stay inside the rows
       and are listed there as misses. The model's INT2 pole is now read with the
       quantizer cell on y (193 to 138 MHz at tt), which took the RMS agreement at
       ss_hot sample 3 from 18.5 to 12.0 % on the refitted loop.
       ``mod_dc`` in the CI run of b6f3fd9: model_agreement 0.42 to
       13.8 %, mean code 0.0116 to 0.994 %,
       mean of y 1.81 to 17.8 mV, distribution distance
       0.0375 to 0.108; the mean-code and
       mean-of-y rows miss on mismatch samples and stand in ``signoff/pending``.
   * - R52
     - The NTF notch sat at 0.863 MHz = 1.28 MHz / sqrt(1 + a), because the fit set the
       S/H to zero while R_g takes y from inside the fast loop; the in-band NTF power
       with a unity quantizer gain was -24.4 dB against -25.4 dB chosen.
     - medium
     - The loop is fitted with the fast loop closed to NTF_new, with a fitted too.
     - Sampled loop of ``design/coefficients.toml`` (design): notch 0.867 to 1.270 MHz,
       in-band NTF power -24.38 to -24.65 dB against -24.64 dB chosen, sampled-loop
       SQNR 44.99 to 45.21 dB (four tones, 16384 periods), all on an earlier refit of
       the same NTF with INT2's pole read without the quantizer load (design).
   * - R53
     - sh_gain missed at ss_cold (-1.98 %) and ss_hot (+1.36 %), sh_settling at ss_hot
       (0.97 %), and the held value at both RC crossings. The 2/4 um sampling switch
       left plate a 1 mV behind the input at ss_cold, and at 105 C the 0.55 pF C_a on
       the master's output through the slave switch makes the master ring against its
       rising closed-loop output impedance (about 450 ohm near 200 MHz).
     - medium
     - Sampling switch 4/8 um and slave gates as strong as the autozero drivers: the
       cold corners and the cold crossing now hold. Three recorded attempts at the hot
       corners (the switch, the slave gates and dummies, C_h at 400 fF) and a fourth
       that doubled INT2's impedance, which met both rows everywhere but took the
       model's RMS of y at ss_hot 16 % under the transistors', past the locked
       model_agreement row, and was not kept. The rows stay open.
     - ``sh_step`` in the CI run of b6f3fd9 (schematic, every corner): held gain
       -0.7 to 1.29 %, slave at most 0.773 %. At the RC
       crossings (``signoff sim`` of ``sweeps/crossed.toml``, b6f3fd9): -0.75 % (ss with
       RC low) and -1.21 % (ff with RC high), slave at most 0.28 %.
   * - R54
     - INT1's offset was 4.5 mV at 3 sigma (10 samples) against its 2 mV budget: the
       kit's lvt nmos has 1.6 times the threshold mismatch of the standard-Vt nmos
       (5.46 against 3.36 mV um).
     - medium
     - Every ota has a standard-Vt input pair, INT1's 48/1.2 um (three recorded
       attempts). At 1.7 V and -40 C the first-stage tail then sits 20 mV (INT2, S/H)
       to 60 mV (INT1) above its saturation voltage.
     - ``int1_offset`` in the CI run of b6f3fd9 (schematic, tt, 10 samples):
       1.57 mV at 3 sigma (-1.22 to +1.91 mV about the mean);
       0.57 mV sigma over 40 samples (``signoff sim``). Every loop row holds at every
       corner and at both RC crossings.
   * - R55
     - ``make sim`` built the design and the logic only, so every testbench that reads the
       extracted quantizer stopped on a fresh clone, after a 55 s rerun of the loop
       design.
     - medium
     - The design, the layout and the extraction are file targets with their inputs, and
       ``sim`` builds the extraction too; the Python packages install once from
       ``requirements.txt``.
     - ``make -n sim BENCH=cal`` on a fresh clone lists setup, design, rtl, layout and
       extraction before the testbench; a second ``make design`` does nothing.
   * - R56
     - The datasheet gave the logic's pins as "logic", no loads or drives, no input
       common-mode range, no clock tolerance, power at tt only, and nothing of what is
       not met; ``cal_fsm`` exposed only two vectors.
     - medium
     - The pins carry directions, loads and drives (the clock's 202 to 211 fF read by
       ``mod_dc``), a "Not met" section follows the introduction, power is quoted at
       every corner, the input common mode is checked 100 mV either side of VDD/2, and
       ``cal_fsm`` has named ports behind a wrapper for d_cosim, which the flow does
       not take.
     - Rows ``power_corners``, ``input_cm_offset`` and ``input_cm_output`` in the CI run
       of b6f3fd9: power 4.23 to 6.93 mW, input common-mode
       shifts at most 0.0807 mV and 0.431 mV. ``cal`` at tt with the wrapper gave every sample's figures and
       records equal to those of the vectors (``signoff sim``, 10 samples).
   * - R57
     - This table quoted figures of older runs as the CI run's (R20 named 5e4e1a8, R22
       and R30 gave main_sndr_tt 44.69 dB, R4 said ``sh_step`` did not run in CI, R7
       gave offsets of 11.1 and 1.63 mV).
     - medium
     - Every result names its run and revision; an older figure stands only as history
       beside the current one.
     - This table, against the CI run of b6f3fd9.
   * - R58
     - Smaller faults: the model's trip points leave out the latch's offset without
       saying so, the coefficients paired the base NTF with the SQNR of NTF_new, the
       logic testbench's quantizer decided at once after a trim step, the datasheet's
       search cycle counts did not add up, the autozero switch comment gave 1 kohm, and
       plots had a cut title, overlapping ticks, no scale or an uncommitted revision.
     - low
     - The model note states the latch offset's omission and its cost, NTF_new is
       written beside the base NTF, the testbench's comparators settle for one cycle
       (a read half a cycle after the trial bit fails 18 checks), the cycle counts are
       those of the logic, the switch reads 220 ohm at tt and 430 ohm at ss_cold, and a
       plot or table is drawn only from a committed revision.
     - ``logic`` (CI run of b6f3fd9); ``tests/test_datasheet_tables.py``; the plots of
       the datasheet at b6f3fd9.
   * - R59
     - CI took 375 CPU minutes on another machine with other work on it (58 minutes on 8
       cores), about 190 minutes on two cores against 120; ``cal`` spends 68 % in device
       evaluation and lumping 60 % of the coupling capacitors saves 8 %.
     - high (budget)
     - Recorded as the fifth attempt at the CPU budget; nothing was dropped, and this
       work adds the agreement figures, the input common-mode testbench, the clock
       charge, the lag search and the wires of the flow.
     - CI run of b6f3fd9: 229 CPU minutes, 43 minutes on 8 cores. CI run of 751e71a
       (documents only changed, nothing else running): 182 CPU minutes, 27 minutes on 8
       cores. ``ci_cpu_budget`` stays in ``signoff/pending``.
   * - R60
     - On a mismatch draw the replica comparator, with no preamp, decided against ramp
       minus tap, and the tuning ended one code off.
     - low
     - None; the documents state the limit.
     - No testbench compares a decision with ramp and tap.
