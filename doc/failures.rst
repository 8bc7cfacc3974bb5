Design failures
===============

Each failure met while the channel was brought up, with its cause and the fix taken. Figures are
from the schematic at tt unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The whole channel trimmed itself to code 0, with the 10 fC pulse barely reaching the
       threshold (277.6 mV at code 8).
     - The shaper was sized on its own bench with an ideal 40 mV step. In the channel the CSA
       rises in about 20 ns, which costs peak, and tpk selection picks code 2 rather than 4.
     - Stage 2 input and return resistors cut to 37 kOhm units (7.5% more gain). The pulse bench
       then gave 298.8 mV at code 8.
   * - ENC of 2590 e- rms at 10 pF.
     - The CSA's PMOS source copies its 10 uA reference 95 times into the cascode node, so the
       bias block's mirror noise reached out as 11 mV rms.
     - 1 MOhm and 20 pF on the source and load gates, and 1 MOhm and 5 pF on each cascode gate.
       ENC 737 e- rms.
   * - A single polarity-stage drain made the two polarities differ by 6%.
     - The tails' output conductance loads one drain differently for each sign.
     - Stage 1 takes both drains through matched CR networks, so vref_sh must be low impedance at
       3.5 MHz.
   * - A cross-coupled comparator load needed 20 ns and missed a pulse 3 mV over threshold.
     - Regeneration from a small imbalance is slow at 10 uA.
     - Diode loads with a 0.4 uA hysteresis current steered by the output.
   * - nA mirrors of the Krummenacher network did not copy their ratio.
     - The kit bins its models on total width, so a wide device and a narrow one are different
       models.
     - Mirrors built from repeated unit devices.
   * - The first transient of the whole channel with the trim logic took over 12 minutes for 600 us.
     - A 10 MHz analog clock with 1 ns edges forces four breakpoints a cycle.
     - The bench clocks the logic from a digital oscillator. The Icarus shim then reports steps
       back of up to 6 ns, which are tolerated below 10 ns.
   * - The CSA loop's return ratio has no gain at low frequency.
     - The Krummenacher network and its leakage integrator hold csa_out at DC, so the Cf loop's
       return ratio is band-pass.
     - The phase margin is taken where the loop gain falls through one.
   * - The operating point of the channel took 6 s.
     - Newton from zero fails and the default gmin stepping fails twice before source stepping.
     - spice3 gmin stepping (gminsteps=20) reaches the same operating point in under 2 s.
   * - The hole pulse at ss_hot stayed flat at 0.35 V in the trim bench.
     - The operating point failed (gmin and source stepping both failed) and ngspice went on from
       a transient guess with csa_out at vdd, where the Krummenacher integrator held it. The
       warning was tolerated at first.
     - Initial guesses (.nodeset) for the input, csa_out, the cascode node and the integrator in
       every bench, and a failed source stepping is now an error. The gain there is 28.74 mV/fC.
   * - The shaper loop gain read -4.9 dB at 3.5 MHz.
     - cal_hi had been given an AC value for .noise, so it excited the channel during the loop
       bench's AC runs.
     - The noise bench sets the AC value on cal_hi in its own ngspice run only.
   * - The channel took 705 us to settle after power-up at tt.
     - The reference filters were 21 MOhm and 27 pF, a time constant of 0.57 ms.
     - 2 MOhm filters, 476 us at tt. The ss corners still miss the limit, see the pending list.
   * - The half-fire search failed in 8 of 10 mismatch samples.
     - The comparator's offset in a sample moved the threshold outside a bracket of -6 to +2 mV
       around the peak.
     - The bracket starts at -3 to +1 mV and widens until it holds the threshold.
   * - A half-fire decision saw cmp rise while hit stayed low.
     - Near the threshold the comparator gives a runt that the latch does not take.
     - The decision is the latch's, as it is for the logic.
   * - The constant-gm reference of the shaper settled at zero current in an operating point.
     - Zero current is a second DC solution of its positive-feedback loop.
     - A start-up element that acts at DC: a sense device on the core's gate holds an injector
       off, and with no core current a weak pull-up turns the injector on, which drives the PMOS
       mirror's gate into the core's gate. The return ratio is -0.43 at every corner.
   * - The reference's current moved by 3% either way from 1.62 to 1.98 V at tt, with devices
       of L = 4 um.
     - The drains of the 4-unit device and of the PMOS mirror follow vdd.
     - Both core units and the PMOS mirror cascoded, with cascode gates from two one-unit
       branches. The current then moves by 0.2%.
   * - The reference's PMOS cascode on the diode side sat at a vds of 20 mV.
     - Its gate came from a standard-threshold diode, 1.38 V below vdd.
     - A pfet_01v8_lvt diode, W = 2 um, L = 2 um; every device of the reference keeps 57 mV.
   * - The polarity stage at 90 uA a side still gave 220 e- of the 669 e- at tt, each tail 145 e-.
     - The thermal noise of two separate tails reaches the shaper as a differential signal.
     - 0.8 kOhm of degeneration under each tail (0.07 V). The stage now gives 130 e-.
   * - The polarity tails at L = 2 um with an unchanged width kept 23 mV from triode at ss_hot.
     - Their saturation voltage rose to 0.17 V at the lower current density.
     - Twice the width (126 um), 63 mV at ss_hot.
   * - At a held code the polarity stage's gain moved by 0.7% and the shaper's by 1% between
       1.62 and 1.98 V at tt, with the constant-gm reference in place.
     - The tails' diode and every amplifier tail were copies of the PMOS diode vbp, whose drains
       follow vdd, so each current moved by about 4%.
     - The tails' diode takes a second output of the constant-gm reference (ib_pol), and the
       shaper's PMOS mirrors and tails are cascoded from vbp3, which keeps 0.3 V on them.
   * - The shaper's output stayed at 0 V after a supply ramp at ss_cold.
     - vbn's mirror was cascoded from vbp3, whose current was copied from vbn, so the bias had
       a zero-current state.
     - vbp3's current is copied from vbt, which the constant-gm reference feeds.
   * - The operating point failed at ff and 27 C, 1.8 V in the pulse bench (gmin and source
       stepping both), so no bench that selects tpk ran at ff_cold.
     - The polarity selection's transmission gates hung on csa_out and vref_k, whose DC levels
       are set by nA (the Krummenacher network, a 2 MOhm filter). With the switches replaced by
       wires gmin stepping converged at once, and with the PMOS devices removed from either
       node it converged too.
     - A single switch on each node where its level gives it the most drive: pfet_01v8_lvt on
       csa_out, nfet_01v8_lvt on vref_k. Trials that did not hold: 2 MOhm from each pair gate to
       vref_k (the pulse bench converged, the shaper loop bench at tt failed, and the current
       through vref_k's filter slowed the start-up to 501 us at tt), a start-up sink from the
       iref mirror in place of the injector (NaN in the reference at ss), and the PMOS switches
       in their own wells.
   * - The shaper baseline took 660 us to settle at ss_cold and +40 nA.
     - While csa_out creeps its last 150 mV to vref_k, stage 1's reference network draws a few
       nA from vref_sh through its 2 MOhm filter, and stage 2 carries vref_sh to out four times
       over.
     - vref_sh filtered through 50 kOhm only. 514 us, see the pending list.
   * - The shaper's PMOS loads kept 37 mV from triode at ss_cold.
     - The cascode gate sat 0.22 V (44 kOhm times a current that falls at -20 C) below the diode.
     - 52 kOhm, 0.26 V.

Attempts on limits
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Row
     - Attempt
     - Figure (tt, schematic)
   * - enc
     - 1. First channel, bias mirror noise unfiltered.
     - 2590 e- rms
   * - enc
     - 2. RC filter on the CSA source and load gates.
     - 797 e- rms
   * - enc_stretch
     - 3. RC filters on both cascode gates too.
     - 737 e- rms, stretch still missed
   * - gain_trimmed
     - 1. Shaper as sized on its own bench: the logic ended at code 0.
     - 27.76 mV/fC at code 8
   * - gain_trimmed
     - 2. Stage 2 gain 7.5% higher.
     - 30.14 to 30.23 mV/fC after trim, code 8
   * - startup
     - 1. 21 MOhm reference filters.
     - 705 us
   * - startup
     - 2. 2 MOhm reference filters.
     - 476 us (668 us at ss_cold)
   * - csa_phase_margin
     - 1. Trial only: output compensation 3.2 pF instead of 2.5 pF, at ss_cold with 1 pF. Not
       applied, because it slows the CSA for every other row.
     - 56.4 deg at ss_cold (51.5 deg as built)
   * - gain_trimmed
     - 3. Polarity stage and shaper amplifiers from a constant-gm reference on res_high_po, the
       polarity tails copied from the shaper's PMOS diode. Peak drift at a held code in the
       shaper block bench, 1.62 to 1.98 V and -20 to 85 C.
     - polarity stage -0.5% to +0.7%, shaper -1.3% to +0.8% (tt)
   * - gain_trimmed
     - 4. Trial only: the shaper's PMOS mirrors and amplifier tails at L = 2 um. Not applied.
     - shaper -1.9% at 85 C and 1.62 V (tt)
   * - gain_trimmed
     - 5. Polarity tails from their own output of the reference, L = 2 um tails, the shaper's
       mirrors and amplifier tails cascoded from vbp3.
     - polarity stage -0.3% to +0.6%, shaper -1.0% to +0.5% (tt); after trim 29.31 to 29.74
       mV/fC at ss_hot, 30.72 to 30.79 mV/fC at ff_cold
   * - startup
     - 3. vref_sh filtered through 50 kOhm instead of 2 MOhm.
     - 514 us at ss_cold and +40 nA (660 us before), 347 us at tt
   * - enc_stretch
     - 4. Polarity stage at 90 uA a side, loads and degeneration at a third, 0.8 kOhm under each
       tail.
     - 668.2 e- rms, the polarity stage 127 e-
