# kohstrip

kohstrip is a charge-readout channel for silicon micro-strip sensors in SKY130 at 1.8 V. A charge-sensitive amplifier (CSA) with a trimmed MIM feedback capacitor integrates the sensor charge, a switched double-polarity Krummenacher network discharges it and absorbs the sensor leakage, and a polarity stage and a CR-RC2 shaper turn every charge into a positive semi-Gaussian pulse that peaks about 90 ns after it arrives. A continuous-time comparator marks pulses above a threshold, and a SystemVerilog successive-approximation logic trims the 4-bit feedback-capacitor code against the comparator with a 10 fC test charge, for a gain of 30 mV/fC. The channel ports the single-ended 180 nm channel of "Prototype single-ended and pseudo-differential charge processing circuits for micro-strip silicon and gaseous sensors read-out" to 1.8 V, without enclosed-layout transistors and without the pseudo-differential replica.

```
           cal_hi cal_lo inj                      trim[3:0]
               |    |    |                            |
             [injection switch]-- Cinj 50 fF --+--[ Cf bank ]--+
                                               |               |
  sensor --- in -------------------------------+--[ CSA     ]--+-- csa_out --[ polarity ]--[ CR-RC2 ]--+-- out
  (Cdet, leakage)            csa_rst (reset) --+--[ switch  ]--+             [ stage    ]  [ 2 stages ]|
                                               +--[ Krummenacher ]--+          pol           tpk[2:0]  +--[ comparator ]-- cmp, hit
                                                 ifb[1:0] lk_in_en lk_out_en                              vth, hit_clr
  iref --[ bias distribution ]-- currents and reference voltages to every block
  clk rst_n start mode votes pol hit --[ trim logic ]-- trim[3:0] inj hit_clr csa_rst count busy done
```

## Results

Every figure below comes from the `signoff run` of both configurations that `.ci/run` made on a clean clone of 4fe69e3 (935 s wall and 6767 s of CPU on 8 cores, against 2268 s and 10660 s for the revision before on the same machine; later commits change only documents). The channel's rows run the extracted core (capacitance only) with the other blocks as schematics. Each row gives the worst figure over the four corners and where it occurs. doc/datasheet.rst has the ranges, and signoff/pending lists every row still open with its figures. The plot below is the main job's run (`make run`, tt, schematic core, which trims to code 13 because the schematic lacks the drawing's feedback capacitance), with 0 wrong decisions.

![pulses of the main job](doc/pulses.png)

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| enc | at most 1000 e- rms | 774 e- rms | ss_hot |
| enc_stretch | at most 700 e- rms | 774 e- rms, missed (612.3 at ff_cold) | ss_hot |
| gain_trimmed | 28.8 to 31.2 mV/fC | 30.02 to 30.52 mV/fC | ss_hot, ff_cold |
| gain_trimmed_mismatch | 28.8 to 31.2 mV/fC | 29.86 to 30.37 mV/fC, 10 samples | tt |
| gain_raw | reported | 30.02 to 30.23 mV/fC at code 8 | |
| gain_raw_spread | reported | 1.01% (sigma/mean, 10 samples) | tt |
| gain_sensor | reported | 24.92 to 33.80 mV/fC | ss_hot, ff_cold |
| linearity | at most 1% FS | 0.088% FS | ss_hot |
| baseline_shift | at most 30 mV | 0.033 mV | ss_hot |
| peaking_time | 72 to 108 ns | 85.2 to 93.6 ns | ff_cold, ss_hot |
| csa_phase_margin | at least 55 deg | 76.1 deg | ss_cold, 1 pF |
| core_phase_margin (extracted core alone) | at least 55 deg | 76.1 deg | ss_cold, 1 pF |
| shaper_phase_margin | at least 55 deg | 58.73 deg, with 0.5 pF at out; the comparator alone leaves the second stage far under 55 deg | ss_cold |
| startup | at most 500 us | 355.4 us: out within 2 mV of its final level, csa_out inside 0.5 to 1.25 V, at -40 and +40 nA; csa_out reaches its operating point later at small leakage | ss_cold, +40 nA |
| power | at most 4 mW | 3.389 mW | tt |
| function_typical, function | 0 wrong decisions | 0 | every corner |
| model_agreement | at most 3% | 1.21% | tt |
| logic_bench | 0 failures | 0 | Icarus |
| logic_reset | 0 unknown outputs | 0 | Icarus |
| flow_violations | 0 | 0 | routed trim logic |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.523 ns, 0.120 ns (hold) | ss 100 C 1.60 V, ff -40 C 1.95 V |
| gain_strips (the project's own) | 28.8 to 31.2 mV/fC | 29.83 to 31.02 mV/fC, 1 and 30 pF, both polarities | ss_hot, ff_cold |
| supply_rejection (the project's own) | at most -20 dB | -2.68 dB, missed (-4.22 dB at tt) | ff_cold, 10 pF |
| supply_rejection_strips, supply_referred | reported | +3.12 dB, 298 e- per mV | ff_cold, 1 pF |
| supply_step | reported | 9.62 mV after a 10 mV supply step | ff_cold, 1 pF |
| reset_release (the project's own) | at most 1 mV | 2.20 mV, missed | ff_cold, ifb 01 |
| headroom (the project's own) | at least 50 mV | 52.01 mV | ss_cold |

The gain budget of the datasheet sums the measured shares at ff to 4.76% on a 10 pF strip and 5.92% on a 30 pF strip, over the 4% limit, because the drift at a held code (2.11%) and the noisy trim's 99th percentile (1.16% and 2.32%) are too large. The noiseless gain rows are met. `make record-trim-noise` runs the logic bench's noisy trims at the noise of 10 and 30 pF strips.

The drawn core measures 60 um by 1084.9 um (63846 um2) with no DRC error in Magic or KLayout and an LVS match. Its bias filter capacitors lie past the input device, so that no vdd plate covers a row of in or of the Krummenacher tail node, and in's guard tracks are vss lines. The routed trim logic has 379 cells on 7791 um2. The four planted faults (tests/faults) are caught.

## Getting started

On a fresh machine of this kind (ngspice 45, OpenVAF, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with its flow scripts in $FLOW_HOME and signoff on the PATH, the SKY130 kit in $PDK_ROOT), these two commands do all the set-up. The first runs the main job, the whole channel powering up, trimming itself with the logic in d_cosim and deciding charges of both polarities at tt, and leaves a plot of the pulses in build/main/pulses.png. The second passes the tests.

```
make run
make check
```

`make check` draws the core, runs the unit tests of the measurement code (pytest) and then `signoff run` on every configuration in signoff/ (the channel, kohstrip.toml, and the drawn core, kohstrip_core.toml), and `.ci/run` prints signoff/pending after it. signoff is a required tool, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The Python packages come from PyPI (numpy, pytest, matplotlib and gdstk, in requirements.txt), and `make` installs them on first use.

Other targets: `make layout` writes build/layout/kohstrip_core.gds, `make op` prints the operating-point table of every MOSFET at the four corners into build/op/, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (outside CI, results in doc/datasheet.rst). `make flow` places and routes the trim logic with the stock OpenROAD flow in build/flow/ and prints its routing and electrical violations and its worst slack at the slow and fast corners. `make model` compiles the behavioural model (model/kohstrip.va) with OpenVAF. The long records run outside CI and are recorded in the datasheet: `make model-records` (linearity in 0.1 fC steps and the gain against hit rate, on the model with the parameters of a model bench run at tt), `make record-enc` (ENC against strip capacitance from .noise on the transistors) and `make record-drift` (drift of the polarity stage, the shaper, the CSA step and the whole channel at a held code) and `make record-trim-noise` (1000 seeded noisy trims of the logic bench at the ENC of 10 and 30 pF strips, with the 99th percentile of the code error). `make plots` redraws the datasheet's plots from the last signoff run and the records, and doc/results.py writes its results table from a run's values.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: kohstrip_csa, kohstrip_krum, kohstrip_core, kohstrip_shaper, kohstrip_comp, kohstrip_bias, and the channel kohstrip.spice |
| rtl/kohstrip_trim.sv | the trim logic |
| model/kohstrip.va | the behavioural model (Verilog-A) |
| flow/ | the trim logic's stock OpenROAD flow: script, configuration and SDC |
| sizing/ | gm/ID tables generated in ngspice (`make tables`) and the sizing scripts of each block |
| layout/kohstrip_core.py | the drawing of the core (gdstk) |
| bench/ | the benches of signoff/kohstrip.toml, the bench sensor model, the crossing configuration, the logic's testbenches in bench/logic and each block's own first bench in bench/blocks |
| tests/ | unit tests of the measurement code, and the planted faults in tests/faults |
| kohstrip_meas/ | measurements and ngspice runs of the command benches |
| signoff/ | the configurations of the channel and of the drawn core, their locked limits and the pending list |
| doc/ | datasheet, its results table and plots with their generators, design review and design failures |
