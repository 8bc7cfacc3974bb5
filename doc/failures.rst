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
   * - The CSA's load source and its cascode-bias copies ran in triode at 1.62 V (xmload at
       -112 mV, xpcn at -130 mV and xncp at -131 mV from saturation at ss_cold).
     - One 10 uA reference set the degeneration drop, the cascode gates and the cascode node, so
       the PMOS side had no room left at the low supply.
     - Cascode node moved from 0.52 to 0.42 V, cascode branch doubled to 100 uA, the load given
       its own reference with a 0.15 V drop at L = 2, xncp copied from an undegenerated diode.
       At least 78 mV at every corner at rest and 70 mV either side (make op).
   * - The CSA's phase margin at ss_cold and 1 pF was 51.5 deg.
     - The Cf switches were standard-threshold transmission gates at csa_out's level, 9.8 kOhm
       for the fixed part at ss_cold, a pole near the loop's crossover.
     - pfet_01v8_lvt and nfet_01v8_lvt switches scaled for equal R times C (fixed part 368 Ohm at
       ss_cold), the 2.5 pF output compensation removed. 74.5 deg at ss_cold and 1 pF.
   * - A 30 pF strip gave 11 to 19% less peak than 10 pF.
     - The CSA's closed-loop rise time at 30 pF against its output capacitance.
     - No output compensation and a narrower PMOS cascode: 14.5 to 14.9 ns rise at 10 pF, and
       -4.2% (ss_hot) to -6.5% (ff_cold) at 30 pF against 10 pF at code 8, inside the trim range.
   * - Four booster units into the Krummenacher integrator met the start-up but broke
       reset_release (1.01 mV at tt, 1.28 mV at ff_cold).
     - Their idle current into the integrator set an 8 mV offset of csa_out at 2.5 nA.
     - Two units. Start-up at most 300 us at every corner.
   * - Linearity 4.8% FS at ss_cold (electrons), the peak per fC rising from 10 to 26 mV/fC
       between 0.5 and 15 fC.
     - The injection switches were standard-threshold devices, which are off at cal levels near
       0.9 V at ss and 1.62 V, so the test charge leaked in slowly and larger steps conducted
       better.
     - pfet_01v8_lvt and nfet_01v8_lvt injection switches. 0.025% FS at ss_cold. The case is kept
       as a planted fault.
   * - On the extracted core, reset_release read 4 to 50 mV, and at ff_cold a 0.5 fC hole charge
       gave a negative pulse.
     - In the drawing's routing channel the csa_rst trunk ran beside the leakage-mirror gate
       sy_g for 230 um (26 fF), and every line to a trunk crossed the in trunk, which sat next to
       the devices, so the inj lines put about 0.5 fC on in at each edge.
     - in and csa_out take the tracks farthest from the devices, and the Krummenacher's capacitors
       sit beside their devices (worst coupling 5 fF, inj to in under 0.02 fF). Not enough for
       the release, so the channel still runs the core's schematic, see the pending list.
   * - The first drawing needed 38 to 46 routing tracks against 34, and 1836 um of length.
     - Every pin met its trunk from one edge, and the MIMs had a stack of their own.
     - Digital and bias pins on the sensor edge, a 0.42 um track pitch, MIMs over the devices.
       948.7 um by 60 um.
   * - LVS found in shorted to vss, and Magic and KLayout flagged the via3 enclosure of the
       1 um MIM units and latch-up distance in 30 um fingers.
     - Overlapping gates from a finger placement slip, via3 too near the capm edge, diffusion
       over 15 um from a body tie.
     - Finger position mended, via3 0.3 um inside the capm, fingers at most 26 um with ties on
       both sides of tall rows.
   * - At ff, 85 C and 1.62 V (make crossings, schematic) the 10 fC pulse is 1.2 mV high and a
       device sits 544 mV from saturation.
     - A second operating point. The unselected Cf plates park on vref_k, and there the off
       plate switches leak about 0.2 uA from csa_out. Through the 2 MOhm reference filter that
       lifted vref_k to 1.34 V, out of the Krummenacher's input range, so csa_out stayed near
       vdd.
     - vref_k filtered through 200 kOhm (the leakage then moves it 40 mV at most, loop gain 0.12).
       From a supply ramp the channel settles with csa_out 125 mV above vref_k and gives 280 mV
       at 90.3 ns for 10 fC at code 8 (a transient from the ramp, run by hand and not kept as a
       bench). The operating point at code 0 is the next entry.
   * - At ff, 85 C and 1.62 V the constant-gm reference's cascode xmp1c and the diode-side PMOS
       cascode xmpca of both shaper stages sat 58 to 71 mV in triode at rest, and the op table's
       operating point at trim code 0 and full scale converged with no stepping that ngspice
       offers.
     - In a cascoded diode the mirror device and its cascode share the diode's own vgs. The
       shaper's low-threshold loads have so little vgs at ff and 85 C that it covered both
       saturation voltages with 8 mV to spare. xmp1c had about 0.12 V to share with xmp1, but
       its gate came from a separate diode (xmpd), which put 0.39 V on xmp1. That diode was fed
       by a copy of the loop current, which made a second loop that spice3 gmin stepping could
       not solve in the bias block alone. The rest of the convergence trouble is in the core.
       With the core replaced by its bias loads the channel solves there, while with the core
       in place the Krummenacher's xpc1 and xpt1 units sit in triode at 0.14 nA.
     - xmp1c's gate is taken 25 kOhm (0.14 V) below pgate in the diode branch itself, and xmpd
       with the branch that fed it is gone. The bias block then solves by gmin stepping, with
       68.6 mV on xmp1c and 67.4 mV on xmp1. The shaper's load mirrors are pfet_01v8 of the
       same size (0.52 V on xmpca), and the NMOS cascode gate sits 0.2 V instead of 0.22 V
       above its diode, which gives stage 2's output cascode 61.0 mV there. The op table then
       solves at rest and at full scale of both polarities, and the pulse bench at code 8, both
       through the last stepping that the benches try. A few percent on one resistor of either
       block can still flip that, so the core's operating point there stays on the pending list.
   * - reset_release misses 1 mV by up to 0.8 mV at every corner but ss_cold.
     - During csa_rst every Cf plate parks on vref_k, so csa_out lands at vref_k after the
       release, while its rest sits 7 to 11 mV higher at tt (the boosters' idle current into the
       integrator, less with sensor leakage). The Krummenacher takes the difference back over
       about 13 us, and the shaper sees the slope.
     - Four attempts recorded below. Parking the plates on a held copy of csa_out's rest was
       weighed and not built: the unselected groups share the park switches, so the held node
       needs a time constant well beyond a pulse (tens of us, MOhm of poly in the core).
   * - Stage 1's n cascode (xs1.xamp.xmncb) kept 37.9 mV from triode at ss_hot at full scale,
       and about 18 mV at stage 1's own peak, 45 ns before out peaks where the op table reads.
     - Stage 1's output rested on vref_sh, 0.47 V at 1.62 V, at the bottom of its window, and it
       only falls on a pulse, by 0.16 V at 16 fC and trim code 0 at ss_hot.
     - 1.76 MOhm from each input of stage 1, to vss on the inverting side and to ref on the other,
       lifts the rest to 1.09 times vref_sh with the two sides still matched. Stage 2's return
       resistor falls from 355 to 260 kOhm to carry the larger current. 78.7 mV at ss_hot.
   * - With stage 1 lifted to 7/6 of vref_sh, out rested 10 mV high at tt (0.420 V) and the
       comparator's tail lost 2.5 mV at ss_cold.
     - Stage 2's return resistor was taken from the ladder taps alone. Stage 1's pair needs an
       offset to source the larger output current, the lift carries it, and stage 2 gains it
       4.3 times.
     - The sizing counts that offset. out rests at 0.408 V at tt.
   * - Once stage 1 was lifted, its PMOS load xs1.xamp.xmpla lost 3 mV at every corner, down to
       48.3 mV at the crossing at ss with low passives.
     - Stage 1 sources 1.8 uA into stage 2 and its own lift at tt instead of 1.1 uA, and half of
       it adds to the load's current through the pair's imbalance.
     - The shaper's PMOS cascode gate 0.28 V under its diode (56 kOhm), which moves 20 mV from
       the cascodes to the loads. 75.2 mV at ss_cold, 50.4 mV at that crossing, where the bias's
       own sink is again the worst.
   * - After the lift the 10 fC peak at code 8 fell from 293.3 to 291.8 mV (pulse bench).
     - Stage 1's lift resistors and stage 2's smaller return resistor take 0.3 and 0.6 dB of loop
       gain at 3.5 MHz from the two stages.
     - Stage 2's input resistor 0.5% lower (three 36.8 kOhm units). 293.3 mV.
   * - With the in and csa_out trunks moved away, the extracted core still coupled 5 to 26 fF from
       control lines into the Krummenacher's nodes (csa_rst to nbl 26 fF, sel0_n to sy_g 8 fF,
       bd to na1 7 fF, rst_n to sx_g 5 fF).
     - The routing channel assigned tracks without regard to the nets' kind, so control trunks ran
       beside the integrator's and mirrors' trunks over hundreds of um, and the Krummenacher's
       buffer outputs shared a band with the switched integrator nodes.
     - Control lines on the tracks next to the devices, a vss shield track, the quiet nets beyond
       it, and a vss line between control and quiet lines in every band that holds both. The
       Krummenacher's buffers and switches sit beside the CSA's, so every control line ends within
       about 240 um. Worst pair into a Krummenacher node 0.54 fF (bd to na), inj lines to in
       0.005 fF.
   * - The two-zone track assignment needed 53 tracks where the channel has 48.
     - Control lines were dense near the Cf bank and the quiet nets near the Krummenacher, but a
       full-height shield kept each zone's tracks apart over the whole length.
     - The shield runs only as far as the control lines, and a quiet net wholly beyond it takes
       any track. 47 tracks at the 39 um channel edge.
   * - reset_release read 7.9 mV at tt and ifb 00 on the extracted core once the control couplings
       were under 1 fF.
     - The integrator input ic is parked on the dump diodes during reset and joins the 2 pF hold
       capacitor vc at release, so ic's wiring (157 fF) shares its charge with vc, which stepped by
       3.3 mV. Removing the control couplings from the extracted netlist left the figure at 8.6 mV,
       removing ic's capacitance alone brought it to 0.70 mV, and ic's capacitance moved to ground
       gave the same 4 mV as in place.
     - The Krummenacher drawn in one piece with the CSA's own devices after it, ic on a guarded
       track next to the shield and on the inner side of its bands: ic 59 fF, 3.49 mV. The limit
       needs about 6 fF, see the pending list.
   * - After the Krummenacher's switch group moved ahead of the sinks, the compensation sinks lost
       their interleaved rows with their diode.
     - The group's pattern xkrum.xs* took every device whose name starts with xs, the sinks xsr
       and the leakage mirrors xsy and xsx included, before their own groups came.
     - The switches are named one by one.
   * - Once the channel ran the extracted core, headroom read 42.96 mV at ss_cold (the
       comparator's tail xmt at full scale, 59.4 mV before).
     - The op bench runs the core's schematic for the device names, and the wiring loads had
       left kohstrip.spice with the drawing, so csa_out carried no wiring and out swung higher.
     - The op bench takes the extracted core from signoff and puts its wiring on in and
       csa_out onto the schematic (324.6, 437.3 and 10.3 fF). 57.65 mV at ss_cold.
   * - The planted standard_injection_switches fault was no longer caught once the channel ran
       the extracted core.
     - The patch changes the schematic, and the fault's copy kept the drawing made before it.
     - The fault rebuilds the drawing (make layout), which takes its device types from the
       netlist. 3.35% FS at ss_cold on the patched copy.
   * - The CI run took 38 minutes with the extracted core (2126 s for the channel's rows).
     - Every trim and channel run grew by about half, and the ten mismatch samples repeated the
       strip trims and the CSA step, which only the corners print.
     - Mismatch samples skip the strips and the CSA step, the channel bench trims with one vote
       (a transient has no device noise), the charge edge comes 100 ns after the operating point
       instead of 300 ns, half-fire thresholds are found to 0.25 mV, and both configurations run
       at once. Peaks, peaking times, trimmed gains and the op table read the same to 0.1%.
   * - The model's peak was 3.45% off the transistors at tt.
     - The CSA step was taken from an exponential fitted from 300 ns to 3 us and carried back to
       the charge edge, but the extracted CSA's return starts slowly and then speeds up, so the
       step read about 4% high.
     - The step is the CSA's largest excursion and tau_k a log fit from there. 0.79% at tt.
   * - The model bench's shaper fit found no pulse.
     - The filter's time grid began exactly at the step edge.
     - The grid starts at rest before the edge.
   * - A first planted shaper fault (one feedback unit at 391.7 um) was not caught, 0.025% FS at
       tt.
     - tpk selection moved to code 1 and absorbed the change, as it absorbs any capacitor slip
       in the shaper.
     - The planted slip is a dropped decimal point (3917 um), 2.26% FS at tt on the linearity
       row.
   * - The trim logic's bench counted 287830 failures on the logic as it stood.
     - Its timer loads left in the cycle that arms the window and the two of the strobe, so the
       intervals ran 10.1, 1.2 and 35.1 us instead of 10, 1 and 35 us.
     - Five timer loads shortened. The channel bench takes the trim's end from the logic's
       parameters.
   * - Consecutive seeds of the noisy trims gave nearly equal gains (27.670 to 27.677 mV/fC).
     - Each trial started its generator from the next seed, and the first draws of consecutive
       seeds lie close together.
     - Every trial draws from one seeded stream.
   * - The flow's slacks read 0 ns for setup and hold.
     - The report read them with sta::worst_slack_cmd max, which gave 0.0000 for both.
     - worst_slack -max and -min.
   * - OpenROAD crashed on the fanout violation count.
     - The count needs the checks to have been reported in the same session.
     - The report runs report_check_types first.
   * - Synthesis ran without a clock period.
     - The stock flow takes the period from the SDC by a pattern, which did not match a Tcl
       variable.
     - The SDC gives the period as a number.
   * - The drift record stopped at ss with a negative Pclm in a long pfet_01v8.
     - The kit's model check was on in that run, while every signoff run turns it off.
     - The record runs with the same ngspice settings as the benches.
   * - The op bench stopped on every schematic crossing.
     - It read the core's wiring loads from the netlist that signoff hands over, and a schematic
       core has no wiring capacitors.
     - A schematic core runs without wiring (netlist.is_extracted), and the bench says so.
   * - With the new PMOS cascode xmsc (W = 100 um, L = 0.5 um) between the source and x, xmsrc kept
       45 mV at ff, 85 C and 1.62 V (op bench), and at ss, -20 C and 1.62 V the sink xncs under
       the cascode's bias diode sat 32 mV in triode with xmsrc at -3 mV (block deck).
     - The cascode's gate sits its vsg below the source's drain. With body effect that vsg is
       0.91 V at ss and -20 C, which left the gate 0.09 V above vss, under the sink's saturation.
     - W = 300 um at L = 0.35 um, the source's degeneration and its reference at 0.25 V instead
       of 0.3 V, and 62 kOhm over the bias diode. xmsrc 122.8 mV and xncs 377 mV at the crossing
       (op bench), xncs 123 mV at ss, -20 C and 1.62 V with high passives (block deck).
   * - With only the CSA on a rippled supply (schematic, tt, 10 pF), csa_out followed vdd at
       -23.5 dB at 100 kHz after the source was cascoded.
     - The source cascode's gate filter had a 0.28 MHz corner, and the source's drain follows
       that gate, so any error of the gate against vdd lies across the source.
     - The same 0.96 MOhm and 5 pF filter as the load's gates. -29.4 dB.
   * - On the extracted core csa_out followed vdd at -8.1 dB at 1 MHz and 10 pF at tt (full
       channel), against -26.6 dB on the schematic, and nearly as much at 1 pF.
     - The track assignment let bias lines use in's empty guard tracks. ib_krum ran beside in
       (56 fF) and vref_k 43 fF away, both vdd-referred, and such a charge on in reaches csa_out as
       C / Cf at every strip. Moving these two couplings to vss in the netlist gave -31.8 dB.
     - in's guard tracks are drawn as vss lines that no other net may take, and the routing
       channel starts 0.42 um nearer the devices for the 49th track. in to ib_krum is gone, in to
       vref_k is 4.7 fF and in to vss 207 fF (90 fF before). -13.6 dB at 1 MHz. The rest of in's
       supply coupling is 38 fF to vdd from the drawing below the routing channel.
   * - out followed vdd by +19.9 dB at tt on a 10 pF strip (9.9 V/V near 2.5 MHz, 2065 e- per mV
       of ripple, extracted core), the first run of the supply bench.
     - vref_k's filter capacitors were split between vdd and vss in the ladder ratio, so vref_k
       followed 0.52 of vdd at every frequency while csa_out followed about 0.39 in the opposite
       phase, and the polarity stage amplified the difference. vref_sh and vref_out did the same
       by 0.29 to 0.35 and 0.22.
     - Every filter capacitor to vss. +9.7 dB, within 0.1 dB of the same channel with ideal
       references, so the rest is the CSA's own supply paths (csa_out -2.4 dB against vdd).
   * - With 2 MOhm on vref_sh and vref_out (for a 3 kHz corner) the start-up took 506 us at
       ss_cold and +40 nA, and out stood 23 to 40 mV off 10 us after a reset (release bench,
       ss_hot and ff_cold, ifb 01), although both filters were shorted while csa_rst was high.
     - Stage 1's reference network draws nA from vref_sh whenever csa_out moves, after the
       release and while csa_out creeps to vref_k after start-up, and stage 2 carries vref_sh to
       out 4.6 times over.
     - 50 kOhm on both, equal time constants near 90 kHz, no switch. Start-up 356 us at ss_cold.
   * - The ladder taps were still 1.5% low 20 us after the supply ramp once the filter
       capacitors charged from them.
     - 6.9 kOhm ladder units against 81 pF of filter capacitance.
     - 1.72 kOhm units (29 uA, 40 uW more).
   * - The comparator's xm1 was 14.8 mV into triode at rest at ff, 85 C and 1.62 V.
     - With out at vref_out (0.36 V) the standard-threshold diode load held da too high.
     - nfet_01v8_lvt loads and second-stage copies. xm1 keeps 94.9 mV there, the hysteresis and
       decisions of the comparator's own bench are unchanged and its delay grows from 5.9 to 6.8 ns
       at tt.
   * - Half the time of every pulse and decision went into its operating point, and a transient
       from that point was not at rest: at tt with no charge csa_out moved 1.26 mV in 40 us and
       out 0.2 mV in the first microsecond (extracted core).
     - Each analysis reached its operating point by about 1500 iterations of gmin stepping from
       the deck's guesses. Its node voltages agree within 4 uV with those that Newton reaches
       from the point's own solution, so the difference lies in the devices' internal nodes,
       which print all does not list (643 of 3999 circuit equations). The cause was not
       isolated further.
     - The pulse bench solves one operating point for each polarity, supply and temperature and
       reloads the deck with its node voltages as nodesets. Newton then converges in 7 to 65
       iterations, and csa_out stays within 4 uV over 40 us. At tt the raw gain moved from
       29.197 to 29.186 mV/fC and the Krummenacher decay from 9.57 to 8.90 us.
   * - V0 from the two peaks less one comparator offset, bisected on the 5 fC pulse, moved
       mismatch sample 1 from code 6 to code 8 (30.28 to 29.89 mV/fC).
     - The comparator fires further below the peak of the larger pulse, by 0.6 to 0.8 mV more
       at 10 fC than at 5 fC in every corner and sample of the CI run of 34f4ea6, so V0 read
       about 0.8 mV low.
     - Both thresholds are bisected as before. The 10 fC bracket (2 mV) is placed from the 5 fC
       offset, the hole search's brackets from the electron search's offsets, and every bracket
       lies on the 0.25 mV grid of the full one. The thresholds then read within 0.3 mV of
       the earlier ones (tt, ss_hot and ff_cold, both searches) with 7 and 6 decisions instead
       of 12.
   * - The pulse bench stopped at ss_hot with no voltage for out in the second operating point,
       and at tt the hole search's nodesets held only out and hit.
     - A save command stays with the circuit, so print all after the first pulse listed only
       the vectors that the pulses and decisions had saved.
     - The operating point of each new polarity or corner runs after save all, and its print
       must hold in, out and csa_out.
   * - A largest step of 10 ns instead of 2 ns in the release bench (104 to 38 s of CPU at tt)
       moved out_shift_mv from 0.1123 to 0.0823 mV at ifb 00 and from 0.8346 to 0.7976 mV at
       ifb 01.
     - The slow recovery after the release is not resolved by the step control alone.
     - Not kept. The bench keeps its 2 ns step.
   * - On the drawn core the trim bits are not binary, and code 7 has more feedback capacitance
       than code 8.
     - The wiring between in and each group's plate joins its group whenever the group is
       selected, and weighs most on the small groups. The schematic's groups are binary.
     - Not mended. The datasheet's Design and gain budget say so.
   * - A code change while the channel runs puts a pulse at out larger than the smallest input
       charge gives.
     - Not analysed.
     - Not mended. The datasheet says that the code is changed only during csa_rst or between
       measurements.
   * - The second shaper stage holds its phase margin only with 0.5 pF at out.
     - Its amplifier has no compensation capacitor of its own, so the load at out compensates
       it, and the benches carry the 0.5 pF monitor capacitor there.
     - Not mended. The datasheet's Ports ask for at least 0.5 pF at out besides the comparator.
   * - At small leakage csa_out reaches its operating point long after the startup figure.
     - The compensation integrator charges its 2 pF from a current of a few nA. The startup row
       holds csa_out only inside 0.5 to 1.25 V.
     - Not mended. The datasheet says what the startup figure measures and lists the limit.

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
   * - linearity
     - 2. CSA stack rebalanced, low-threshold Cf switches (injection switches still standard).
     - 1.98% FS at ss_cold
   * - linearity
     - 3. Low-threshold injection switches.
     - 0.025% FS at ss_cold
   * - reset_release
     - 1. Smaller reset switch.
     - CSA error 2.24 to 2.15 mV (tt)
   * - reset_release
     - 2. Standard-threshold reset switch again.
     - 1.02 mV (tt)
   * - reset_release
     - 3. Cascodes on the Krummenacher input sinks. Reverted.
     - offset of csa_out unchanged at 8.4 mV
   * - reset_release
     - 4. Two booster units into the integrator instead of four.
     - 0.83 mV at ff_cold (1.27 mV before); with the polarity stage of the constant-gm revision
       and the drawn core's wiring loads 0.92 to 1.84 mV
   * - headroom
     - 1. Stage 1's rest lifted to 7/6 of vref_sh (960 kOhm from each input), stage 2's return
       resistor from the ladder taps alone.
     - 59.7 mV at ss_hot, but 57.4 mV at ss_cold (59.9 mV before) with out 10 mV high
   * - headroom
     - 2. A lift of 1.09 (1.76 MOhm), from the cascode's overdrive plus 2 kT/q at ss and 85 C,
       stage 2's return resistor sized with stage 1's offset.
     - 62.1 mV at ss_hot, 48.3 mV at the crossing at ss with low passives (50.4 mV before)
   * - headroom
     - 3. Trial only: stage 1 not lifted, the n cascodes and their bias diode twice as wide. Not
       applied, because the shaper's phase margin fell to 57.1 deg at tt (60.4 deg before).
     - 53.7 mV at ss_hot
   * - headroom
     - 4. The lift of attempt 2 with the PMOS cascode gate 0.28 V under its diode, and stage 2's
       input resistor 0.5% lower for the 10 fC peak.
     - 71.6 mV at ss_hot, 61.5 mV at ss_cold, 68.4 mV at tt, 57.2 mV at ff_cold
   * - headroom
     - 5. Trial only: the constant-gm reference's cascode bias diode xmpd at W = 3 and 4 um
       instead of 2 um, bias block alone.
     - xmp1c 13 and 53 mV at ff, 85 C and 1.62 V, while xmp1 fell to 100 and 71 mV at ss and
       -20 C (152 mV before)
   * - headroom
     - 6. xmp1c's gate 26 kOhm below pgate in the diode branch, xmpd and the branch that fed it
       removed.
     - xmp1c 64.8 mV and xmp1 70.8 mV at ff, 85 C and 1.62 V, stage 2's xmpca still -73.4 mV
   * - headroom
     - 7. Trial only: the shaper's load mirrors at L = 1 um, which raises the low-threshold
       device's vgs by about 0.14 V. Alone, with the PMOS cascode gate 0.3 V under its diode,
       stage 2's xmpca kept 37 mV. With the cascodes and their bias diode twice as wide, the
       shaper's phase margin fell to 54.65 deg at ss_cold (60.3 deg before). Not applied.
     - xmpca 62.3 and 71.8 mV (stages 2 and 1) at ff, 85 C and 1.62 V
   * - headroom
     - 8. The load mirrors as pfet_01v8 of the same size, the NMOS cascode gate 0.2 V above its
       diode, xmp1c's gate resistor 25 kOhm.
     - At ff, 85 C and 1.62 V xmpca 0.52 V, xmp1c 68.6 mV, the shaper and bias at least
       49.7 mV (the polarity pair xpol.xmna at full scale). 69.61 mV at ss_hot, 57.93 mV at
       ss_cold, 68.35 mV at tt, 57.18 mV at ff_cold, shaper phase margin 58.73 deg at ss_cold
       (60.3 deg before). 84.4 mV at ff with high passives (101.6 mV before), where xmp1 is now
       the worst device
   * - reset_release
     - 5. Extracted core with the control lines behind a vss shield (every pair into a
       Krummenacher node under 0.6 fF), ic's wiring 157 fF.
     - 7.9 mV (tt, ifb 00, extracted core)
   * - reset_release
     - 6. The Krummenacher in one piece, ic guarded next to the shield, 59 fF.
     - 3.49 mV (tt, ifb 00), 3.28 mV (ss_hot), extracted core
   * - reset_release
     - 7. Trials not kept: ic's switches at the channel end of their rows and vc beside ic (ic
       53 fF, 4.85 mV); the same with in and csa_out guarded, sharing a guard track (in to
       csa_out 40 fF, 6.36 mV); only filtered bias gates beside in (in to csa_out 34 fF,
       4.49 mV); csa_out guarded beside a full-length shield (csa_out to sy_g 18 fF, 3.43 mV).
     - tt, ifb 00, extracted core
   * - reset_release
     - 8. ic parked on a unity follower of vc (a 40 nA pair of pair units on a sink mirror)
       instead of the dump diodes.
     - 0.40 to 1.35 mV, worst ss_hot ifb 00 (schematic)
   * - reset_release
     - 9. The low booster's fold standard-threshold: the low-threshold copy leaked 5.6 pA into ic
       (12 pA at ss_hot), 3.6 of the 6.9 mV of csa_out's offset at tt. Stacked or narrow fold
       devices changed it by less than 0.6 mV.
     - 0.36 to 0.98 mV, worst ss_hot ifb 00 (schematic); 0.16 to 4.62 mV, worst ff_cold ifb 01,
       tt 1.31 and 1.75 mV (extracted core)
   * - reset_release
     - 10. The tail and replica-tail rows beside the pair, kt's wiring from 131 to 77 fF. During
       csa_rst kt follows csa_out down by 0.17 V, and after the release the pair starves while its
       2.5 nA tail recharges the node (csa_out 16 mV above its rest 10 us after the release in a
       core bench, before the move).
     - 0.08 to 2.35 mV, worst ff_cold ifb 01, tt 0.10 and 0.82 mV (extracted core); 0.36 to
       0.97 mV, worst ss_hot ifb 00 (schematic)
   * - reset_release
     - 11. Trial not kept: the csa_out gates of the pair and the boosters (kb) on vref_k during
       csa_rst and back on csa_out about 0.2 us after the release, so that kt holds its level, and
       the booster tails with them (they had put 6 mV on gc during csa_rst). Withdrawn because the op table judges the
       switches on kb, which pass kb's charging current where it reads (xsgop -35 mV at ss_cold,
       where kb lags csa_out by 17 mV, and -191 mV at tt), and low-threshold switches, which
       would conduct at ss_cold, need 52 routing tracks where the channel has 48.
     - 0.16 to 1.28 mV, worst tt ifb 01 (extracted core); 0.50 to 1.17 mV, worst ss_hot ifb 00
       (schematic)
   * - reset_release
     - 12. Trials not kept: eight off nfet units on ic to sink 5 pA, which balance the
       simulator's 1 pS junction conductance rather than a leakage of the silicon (0.22 to
       0.86 mV on the schematic); 6 pA sunk from ic at ss_hot, which brought csa_out within
       1.1 mV of its rest at the reading but out only to 0.91 mV, so about 0.8 mV there is the
       shaper's own recovery from the 1 us reset excursion of csa_out.
     - ss_hot ifb 00, schematic
   * - headroom
     - 9. PMOS cascode between the source and x, the load's degeneration and its reference at
       0.1 V instead of 0.15 V, the load cascode's gate drop 0.34 V instead of 0.39 V.
     - At ff, 85 C and 1.62 V (op bench, schematic) xmpc 145.2 mV at full scale of electrons
       (86.4 mV on the tree before the change), xmload 86.4 mV, xmsrc 122.8 mV, xmsc 309.8 mV,
       xmin 291.8 mV. The worst device there is still the comparator's xm1 at -14.8 mV at rest.
   * - headroom
     - 10. The comparator's diode loads and their second-stage copies as nfet_01v8_lvt of the same
       size.
     - xm1 94.9 mV at ff, 85 C and 1.62 V (-14.8 mV before), every device there at least
       60.96 mV (the bias block's xmref). 68.35 mV at tt, 60.39 mV at ss_cold, 67.3 mV at
       ss_hot, 57.18 mV at ff_cold
   * - supply_rejection
     - 1. The supply bench on the channel as it stood, filter capacitors split between vdd and
       vss in the ladder ratio.
     - +19.94 dB near 2.5 MHz (2065 e- per mV), extracted core; +21.06 dB at 1 pF, +16.76 dB
       at 30 pF; +19.75 dB at ss_cold, +19.41 dB at ss_hot, +20.36 dB at ff_cold
   * - supply_rejection
     - 2. Every filter capacitor to vss, vref_sh and vref_out at 2 MOhm for a 3 kHz corner,
       both shorted while csa_rst was high. Not kept, because the start-up took 506 us at
       ss_cold and +40 nA.
     - +9.71 dB (637 e- per mV), extracted core
   * - supply_rejection
     - 3. As 2, with vref_k shorted while csa_rst was high too. Not kept, because out stood 23
       and 40 mV off 10 us after a reset at ss_hot and ff_cold (ifb 01).
     - +9.73 dB, extracted core
   * - supply_rejection
     - 4. Every filter capacitor to vss, vref_sh and vref_out at 50 kOhm (90 kHz), vref_k at
       200 kOhm (27 kHz), no switch, 1.72 kOhm ladder units. The same channel with ideal
       references (a scratch copy) gives +9.34 dB at worst, -28.1 dB at 10 kHz and -14.7 dB at
       100 kHz, against -10.7 and -8.1 dB with these filters, so above about 1 MHz the rest is the
       CSA's and below 100 kHz the references' (out's baseline follows 0.22 of vdd through
       vref_out and vref_sh).
     - +9.71 dB near 2.2 MHz (636 e- per mV), extracted core; +12.70 dB at 1 pF, +4.41 dB at
       30 pF; +9.35 dB at ss_cold, +8.45 dB at ss_hot, +10.69 dB at ff_cold; worst of every
       corner +13.89, +10.69 and +6.40 dB at 1, 10 and 30 pF (ff_cold)
   * - reset_release
     - 13. Side effect of supply_rejection 4. vref_sh now recovers within 0.04 mV of its rest by
       the reading (0.26 mV low before), and that droop, 4.6 times over at out, had offset part of
       the CSA's own recovery.
     - 1.50 mV at tt ifb 01 (0.83 mV before), 2.46 mV at ff_cold ifb 01 (2.37 mV before),
       0.001 mV at ss_hot ifb 00, extracted core
   * - supply_rejection
     - 5. Trial not kept: vref_k's capacitor doubled to 54 pF (14 kHz). Gains 0.2 dB, costs 27 pF
       of MIM, and out stood 2.73 mV off after a reset at ff_cold ifb 01 (2.46 mV with 27 pF).
     - +9.52 dB, extracted core; start-up 354 us at ss_cold and +40 nA
   * - supply_rejection
     - 6. PMOS cascode xmsc (W = 100 um, L = 0.5 um) between the source and x, with vref_k held by
       a 1 uF capacitor in a trial deck. csa_out against vdd at 10 pF at 100 kHz, 2.5 MHz and
       10 MHz.
     - -22.5, -28.5 and -18.1 dB (-19.6, -19.7 and -14.8 dB before), tt, schematic
   * - supply_rejection
     - 7. Trial deck as in 6: the load cascode xmpc at 150 um and L = 1 um instead of 300 um and
       L = 2 um, then the source cascode at L = 0.5 um and 250 um instead of L = 0.35 um.
     - about 1 dB better at 10 MHz, then no change within 1 dB, tt, schematic
   * - supply_rejection
     - 8. Trials with only the CSA on the rippled supply, each bias gate held in turn by a large
       capacitor to its rail.
     - the source cascode's gate 8 dB better at 100 kHz, the source's and the load's gates 1 to
       2 dB, the NMOS and the load cascode's gates none, tt, schematic
   * - supply_rejection
     - 9. The source cascode's gate filter at 0.96 MOhm and 5 pF. Only the CSA on the rippled
       supply, 10 pF at 100 kHz, 1 MHz, 2.5 MHz and 10 MHz.
     - -29.4, -29.8, -28.8 and -22.2 dB (-18.6, -18.4, -18.2 and -16.1 dB before), tt, schematic
   * - supply_rejection
     - 10. The same circuit in the whole channel on the extracted core, in's guard tracks as vss
       lines. csa_out at 10 pF at 100 kHz, 1 MHz and 2.5 MHz, and out at its worst from 10 kHz
       to 10 MHz.
     - csa_out -17.6, -13.6 and -13.6 dB (-10.6, -8.1 and -8.3 dB before), out +18.1 dB
       (+19.9 dB before), tt, extracted core
   * - supply_rejection
     - 11. The CSA's bias filter capacitors drawn past the input device instead of over the
       Krummenacher rows, with the references of attempt 4 and the source cascode of attempt 9.
       in to vdd 6.8 fF instead of 38.4 fF, kt to vdd 18.0 fF instead of 29 fF. What remains at
       2.2 MHz follows csa_out: the drawing's 6.8 fF and about 6 fF of the Krummenacher pair's
       drain junctions in their vdd well put about 13 fF from in to vdd against 250 fF of Cf.
     - -4.24 dB near 2.2 MHz (128 e- per mV), tt, 10 pF, extracted core
   * - gain_trimmed_strips
     - 1. Cf's fixed part 225.5 fF instead of 228.8 fF (1.25 steps), sized from the extracted
       core's gain at code 8 at 27 C and 1.8 V. Codes from the gain at code 8 on 1, 10 and 30 pF
       at that drawing: 9.2, 8.2 and 3.9 at tt, 9.9, 9.1 and 5.0 at ss, 8.6, 7.1 and 1.5 at ff,
       with 1.1 steps; 1.25 steps add 0.15 to each.
     - 30.06 mV/fC at code 8 on 10 pF at tt (29.72 before), extracted core
   * - headroom
     - 11. Crossing at ff, 85 C and 1.62 V with the CSA of headroom 9, the comparator of
       headroom 10 and the references of supply_rejection 4.
     - 60.96 mV, the operating point on the first stepping (spice3 gmin stepping failing into
       source stepping, as at the corners), schematic
   * - reset_release
     - 14. kt's wiring away from the vdd filter plates (supply_rejection 11), with the CSA of
       headroom 9 and the references of supply_rejection 4.
     - 2.05 mV at ff_cold ifb 00 and 2.20 mV at ff_cold ifb 01, extracted core
   * - headroom
     - 12. Every crossing run again with the CSA of headroom 9, the comparator of headroom 10 and
       the references of supply_rejection 4.
     - 60.96 mV at ff, 85 C and 1.62 V; 49.63 mV at ss, 1.62 V, -20 C with low passives (the
       polarity tail xmntb at full scale of holes, 50.4 mV before), schematic
   * - gain_trimmed_strips
     - 2. The CI run of the Cf of attempt 1 (225.5 fF). At ff_cold the 10 pF strip trimmed to
       code 6 and the 30 pF strip to code 0, two codes lower than the estimate from the gain at
       code 8, while tt's 10 pF strip trimmed to code 8.
     - gain_strips met at every corner (29.83 to 31.02 mV/fC), but no code to spare at ff on
       30 pF, extracted core
