Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone, by hand and with short Python arithmetic against the kit's model
files. A second reading of the plan and the specification added cases S1 to S4. Each finding is
kept here with its failing case, its severity, the fix taken and the test or run that covers it.
"Not covered yet" means that no bench or test of the project exercises the case today.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 32 9 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise of 2.5 to 3.6 mV rms at out biases a threshold found on the idle baseline by 3 to 4
       sigma, and one pulse per SAR bit decides the last bits wrongly, so the trimmed gain misses
       4%.
     - serious
     - Strobed hit windows (hit_clr low for 250 ns around each expected peak), V0 taken as the
       50% firing point, every SAR bit decided by a vote over several injections.
     - The channel bench runs the logic with strobed windows on transistors (function_typical,
       function). The logic bench (logic_bench) runs 100 seeded noisy trims at 16 votes: 69
       nearest codes, none off by more than one, trimmed gain within 1.51%.
   * - R2
     - pfet_01v8 needs about 1.07 V of gate drive at ss and -20 C, so PMOS input pairs at
       mid-supply cannot bias at 1.62 V.
     - serious
     - pfet_01v8_lvt input pairs at references of 0.6 V or below, a polarity stage so that out
       always rises from a 0.4 V baseline, one comparator pair over 0.35 to 0.8 V.
     - shaper_phase_margin, linearity and function rows at ss_cold.
   * - R3
     - Leakage drawn out of the input pulls it to 0 V at power-up, and tens of nA take 400 to
       960 us to lift 12 pF.
     - serious
     - csa_rst across Cf, held 20 us after the bias is up.
     - startup row at -40 and +40 nA.
   * - R4
     - The comparator offset calibrated at one common mode and decided at another leaves 2.4 to
       6.8 mV of uncancelled offset.
     - serious
     - One pfet_01v8_lvt input pair over the whole range, input devices of at least 30 um2, V0 at
       the 50% point.
     - gain_trimmed_mismatch (10 samples).
   * - R5
     - The shaper is AC-coupled, so a DC sweep of out against leakage reads 0 mV even with the
       CSA at a rail.
     - serious
     - A settled transient at five leakage values that also prints the 10 fC peak, and the
       startup row that holds the CSA output inside 0.5 to 1.25 V.
     - baseline and startup rows.
   * - R6
     - 70 dB of CSA gain and a CR network on csa_out lose 1.5% to 8.5% of the charge.
     - serious
     - At least 80 dB, a polarity stage whose gates isolate the CSA, trim with the sensor
       attached.
     - trim bench at 10 pF, gain_sensor row, DC gain printed by the loop bench.
   * - R7
     - A shaper stage with 16 dB of loop gain at 3.5 MHz moves its peak with gm and adds 10 ns of
       peaking time at ss, outside the tpk range.
     - serious
     - At least 26 dB of loop gain at 3.5 MHz, tpk from 0.60 to 1.40.
     - shaper_loop bench (loop gain printed), trim bench drift at ss_hot and ff_cold,
       peaking_time row.
   * - R8
     - The noise budget ignored the kit's noise parameters and the PMOS source at the cascode
       node.
     - serious
     - An input device of at least 400 um2 at 1.0 mA, a degenerated PMOS source, a budget of
       680 e-.
     - enc row, with each contribution printed by the noise bench.
   * - R9
     - A compensation mirror of 10 times a 2.5 nA tail takes only 25 nA, so 40 nA drives the CSA
       out of its window at ifb = 00.
     - serious
     - Compensation of at least 50 nA from a bias that does not depend on ifb, and a new trim
       after any change of ifb.
     - make crossings: the baseline bench at ifb = 00 takes -40 to +40 nA at every crossing
       (baseline_shift_ifb0 in bench/crossings.toml, 0 to 0.23 mV). The reset_release row runs
       at ifb = 00 with 10 nA.
   * - R10
     - The hit latch is never cleared after trim, so every later charge reads as a hit.
     - serious
     - hit_clr is a strobe from the logic, and the function rows count decisions on cmp.
     - channel bench (function_typical, function).
   * - R11
     - A trim with pol = 1 ends at code 15.
     - minor
     - The polarity stage makes every pulse positive, and the logic injects on the edge that pol
       selects.
     - trim bench (a search with each polarity) and the hole cases of the channel bench.
   * - R12
     - Cinj moves about 15% with the MIM corner, so the gain to real charge is 25.9 or
       35.0 mV/fC.
     - minor
     - The test charge is defined with the nominal Cinj, and the gain to sensor charge is
       reported beside it.
     - gain_trimmed and gain_sensor rows at ss and ff.
   * - R13
     - A second start from a non-reset code returns a wrong code.
     - minor
     - start loads 1000.
     - logic_bench: a restart from 0111 with each polarity, and every code reached from a
       non-reset code.
   * - R14
     - The Krummenacher return and undershoot were underestimated.
     - minor
     - Benches start each charge from a settled point or use cancelling charge pairs.
     - linearity bench (each charge from the operating point), channel bench (charge pairs).
   * - R15
     - The input device's Miller capacitance was left out.
     - minor
     - A 50 uA cascode branch.
     - Not covered yet: the noise bench prints each device's share of the ENC but not the
       input capacitance.
   * - S1
     - Count mode with noise sets V0 about one sigma high, because noise crosses vth anywhere in
       the idle window while a 300 mV pulse acts as one sample, so the trimmed gain is 1.0 to 1.3%
       high. The transistor benches find V0 without noise and cannot show it.
     - serious
     - V0 = 2 V5 - V10 from the half-fire thresholds of 5 fC and 10 fC pulses at code 8, in the
       production procedure and in the trim and channel benches alike.
     - trim bench (gain_trimmed, gain_trimmed_mismatch) and channel bench. The bias that noise
       would put on an idle-baseline V0 is bounded by the logic bench with seeded noise, where V0
       from pulses lies +0.097 mV from the baseline on average (logic_bench fails at 1 mV).
   * - S2
     - The polarity stage's 1/gm is at least 16% of its degeneration, and 1/gm rises 19% from 27
       to 85 C with a constant bias, so the gain at a held code drifts about 3%.
     - serious
     - Bias the polarity pair from a current that tracks the poly resistors, so that gm times RS
       holds over temperature: a constant-gm reference on res_high_po feeds the polarity tails
       and the shaper.
     - gain_trimmed at ss_hot and ff_cold, where the trim bench holds the code found at 27 C. The
       first channel moved to 28.74 mV/fC at ss_hot and 31.26 to 31.66 mV/fC at ff_cold; with
       the reference the gain is 29.31 to 29.74 and 30.72 to 30.79 mV/fC.
   * - S3
     - With inj resting low, a hole pair starts with an electron edge whose positive tail lifts
       the hole pulse about 5 mV, so hole codes and peaks are 2% wrong.
     - serious
     - inj rests at the level of pol, only the first edge of each pair is judged, the return
       comes 1 us later and the next pair 35 us after it, and the trim bench searches with both
       polarities.
     - trim bench (a search with each polarity) and channel bench.
   * - S4
     - A reset switch across Cf releases csa_out at the input level, 0.35 V from vref_k, and the
       slow Krummenacher return makes the early SAR decisions wrong, worst at ifb = 00.
     - serious
     - During csa_rst the amplifier's input is shorted to its output while the output-side plates
       of Cf sit at vref_k, so the output starts at vref_k on release.
     - reset_release, a row of the project's own: the shaper baseline 10 us after release, when
       the logic injects its first charge, at ifb = 00 and 01.

Review of the first channel and of the second revision
------------------------------------------------------

The first whole channel was run on a clean clone and read block by block, and the second
revision of the plan was read against its netlists and corner table. Figures below are from the
schematic unless stated, and "extracted" means the drawn core after capacitance extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 32 9 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At the code held from 27 C the gain moved to 28.74 mV/fC at ss_hot and 31.66 mV/fC at
       ff_cold, because the polarity pair's 1/gm and the shaper loops followed gm.
     - serious
     - Polarity stage and both shaper amplifiers biased from a constant-gm reference on
       res_high_po.
     - gain_trimmed at every corner (29.63 to 30.05 mV/fC at ss_hot, 30.58 to 30.66 at
       ff_cold). The block drift is still above its 0.9% share (shaper bench), see the
       datasheet.
   * - T2
     - The CSA's load source and a cascode-bias copy ran in triode at 1.62 V.
     - serious
     - Stack rebalanced: cascode node at 0.42 V, 100 uA cascode branch, the load on its own
       reference.
     - headroom row (op bench, `make op`), csa_phase_margin and linearity at ss_cold.
   * - T3
     - Start-up took 552 to 668 us at ss.
     - serious
     - Two booster units into the leakage integrator, vref_sh filtered through 50 kOhm.
     - startup row: at most 300 us at every corner.
   * - T4
     - The core's schematic held plain wire-load capacitors, which LVS refuses.
     - minor
     - They left kohstrip_core.spice. The extracted wiring of in and csa_out is carried in
       kohstrip.spice while the channel runs the core's schematic.
     - lvs of kohstrip_core.toml.
   * - T5
     - A single charge leaves an undershoot, so the gain depends on the rate.
     - minor
     - The pulse bench prints the undershoot after 15 fC and the time until it is under 1%.
     - pulse bench (0.23% at tt in the first channel), and the model's rate record (make
       model-records): the peak above the quiet baseline falls 1.1% at 100 kHz and 8.0% at
       500 kHz, because the baseline sinks with the rate.
   * - T6
     - The Cf switches, standard-threshold gates at csa_out's level, measured 9.8 kOhm at
       ss_cold and put a pole near the loop's crossover.
     - serious
     - Low-threshold switches scaled for equal R times C, fixed part 368 Ohm at ss_cold, pole
       about 11 times the crossover.
     - csa_phase_margin (74.5 deg at ss_cold and 1 pF) and core_phase_margin on the extracted
       core; switch resistances in the op table.
   * - T7
     - The polarity select gates sat inside stage 1's gain ratio.
     - serious
     - Selection at the pair's gates, a pfet_01v8_lvt switch on csa_out and an nfet_01v8_lvt
       switch on vref_k.
     - gain_trimmed at ss_hot and ff_cold; the switches are listed in the op table.
   * - T8
     - The polarity stage could not reach 200 e- by quieter tails alone.
     - serious
     - 90 uA a side with degenerated tails.
     - noise bench (polarity stage 127 e- at tt), headroom row.
   * - T9
     - The CSA's rise time moves the shaped peak with temperature.
     - serious
     - The CSA stays on iref; its rise at 10 pF is now 14.5 to 14.9 ns.
     - trim bench prints the CSA step per fC, its rise time and the Krummenacher decay.
   * - T10
     - Half a trim step is up to 0.67%.
     - minor
     - Taken into the gain budget.
     - gain_trimmed at ss.
   * - T11
     - Full scale on csa_out is about 70 mV.
     - minor
     - The op bench reads full scale as 16 fC at trim code 0.
     - headroom row.
   * - T12
     - A constant-gm reference has no phase margin to show.
     - minor
     - A start-up element that acts at DC; DC return ratio printed.
     - startup bench and the bias block bench (return ratio -0.43 at every corner).
   * - T13
     - A 30 pF strip could not be trimmed to 30 mV/fC.
     - serious
     - No output compensation, faster CSA.
     - trim bench prints the gain at code 8 and the code found on 1, 10 and 30 pF: at ff_cold
       29.38, 28.92 and 27.05 mV/fC, codes 5, 3 and 0; at ss_hot codes 7, 7 and 2.
   * - T14
     - The trim logic's intervals ran longer than the trim procedure: 10.1 us from csa_rst to
       the first judged edge, 1.2 us to the return and 35.1 us to the next edge, because the
       timer loads left in the cycle that arms the window and the two of the strobe.
     - minor
     - Timer loads shortened by those cycles, and the channel bench takes the trim's end from
       the logic's parameters instead of its own cycle counts.
     - logic_bench (interval monitors on every edge), channel bench (function rows).
   * - T15
     - In noise the trimmed gain is off by up to 1.51%, more than the half step that the gain
       budget gives the trim, because a sixth of the misses come from the scatter of V0.
     - minor
     - None. With the worst drift of the polarity stage and the shaper at a held code (1.58%,
       make record-drift) the sum is 3.1%, inside the 4% limit.
     - logic_bench (noisy trims, listed misses).
   * - T16
     - Supply ripple in the shaping band reached out about five times amplified (3.3 V/V at 1 MHz
       and 5.1 V/V at 2.5 MHz at tt and 10 pF), because vref_k's filter followed 0.53 of vdd
       while csa_out followed 0.08, and the bias filters' vdd plates lay over the rows of in
       (38 fF from in to vdd).
     - serious
     - Every reference filter capacitor to vss, a PMOS cascode between the CSA's source and the
       cascode node, the load's output resistance raised, and the bias filters drawn past the
       input device (in to vdd 6.8 fF). Out against vdd is -4.24 dB at tt and 10 pF, still short
       of -20 dB: the Krummenacher pair's drains sit in a vdd well on in, and the drawing keeps
       6.8 fF, together about 13 fF against 250 fF of Cf.
     - supply bench: supply_rejection (own row, pending), out at 1 and 30 pF, e- per mV,
       csa_out, and out's excursion after a 10 mV supply step.
   * - T17
     - The drawn core cost about 6% of gain, so the trim centre moved to the end of its range
       (30 pF at code 0 at tt and ff).
     - serious
     - in and csa_out apart with a vss line between them, and Cf's fixed part sized 1.25 steps
       low from the drawn core's gain at code 8 (225.5 fF).
     - trim bench: gain_trimmed_strips (own row, 1 and 30 pF, both polarities, every corner), the
       codes found, and the peaking time at 30 pF.
   * - T18
     - The trimmed gain at ff_cold left almost no room for the trim's noise.
     - serious
     - The gain budget in the datasheet sums the measured shares at the worst corner for 10 and
       30 pF strips, with the noisy trim's 99th percentile from 1000 seeded trials.
     - make record-trim-noise, make record-drift, gain_trimmed.
   * - T19
     - At ff, 85 C and 1.62 V the CSA's load cascode left saturation at full scale, the
       comparator's xm1 at rest, and the operating point was found only by true gmin stepping.
     - serious
     - 50 mV off the CSA's PMOS side (load degeneration and its reference at 0.1 V, cascode gate
       drop 0.34 V), and low-threshold diode loads in the comparator. 60.96 mV there, and the
       operating point on the first stepping.
     - op bench at the crossing (make crossings), headroom row at the corners.
   * - T27
     - CI took 70 minutes and 29259 s of CPU on another machine of this kind, and the trim bench
       was more than half of it.
     - serious
     - Operating points solved once for each polarity and corner and reused as nodesets, pulses
       reused, half-fire brackets placed from the offsets already found, strip trims from the
       corner's tpk and vth. On one machine in one session the CI run of 34f4ea6 took 2268 s and
       10660 s of CPU and that of 4fe69e3 935 s and 6767 s (64%, with the supply bench added), so
       the wall time is under 30 minutes and the CPU is not yet half.
     - the CI runs' /usr/bin/time figures.
   * - D1
     - Four statements outran the built channel: binary trim groups, a charge-free code change,
       the shaper's margin without out's 0.5 pF, startup as CSA settling.
     - minor
     - Statements narrowed in the datasheet, README and pending list.
     - Not covered yet.
