kohstrip datasheet
==================

kohstrip is one charge-readout channel for a silicon micro-strip sensor, in SKY130 at 1.8 V
(1.62 to 1.98 V, -20 to 85 C). It takes 0.5 to 15 fC of either polarity from a strip of 1 to
30 pF with up to 40 nA of leakage of either sign, and gives a positive semi-Gaussian pulse of
30 mV/fC after trim, peaking about 90 ns after the charge, with a comparator decision on it.

Figures are at 10 pF and 10 nA unless stated. Each section names the run that made its
figures and whether they come from the schematic or the extracted core. The core (CSA and
Krummenacher) is drawn, and every row of the channel that lists it runs its extracted netlist.

Design
------

The CSA is an NMOS direct cascode. Its input device (nfet_01v8, W = 400 um, L = 1 um, 20
fingers) carries 1.0 mA, of which 0.9 mA comes from a source-degenerated pfet_01v8_lvt source at
the cascode node, so the cascoded PMOS load and the output branch carry 100 uA. The cascode node
sits near 0.42 V and the load has its own reference with a 0.15 V drop, so every device keeps 50
mV from triode at 1.62 V. The CSA has no output compensation; its 10 to 90% rise is about 15 ns
at 10 pF. The feedback capacitor is a fixed MIM part plus four groups of 1, 2, 4 and 8 units of
a 1 um by 1 um MIM capacitor, 250 fF at code 8 on the schematic, switched by pfet_01v8_lvt and
nfet_01v8_lvt devices that conduct at csa_out's level at every corner (the fixed part's switch
368 Ohm at ss_cold), each group's switch scaled for equal R times C. On the drawn core the
wiring between in and each group's plate adds to the group whenever it is selected and weighs
most on the small groups, so the bits are not binary and code 7 has more feedback capacitance
than code 8. An unselected group parks its output-side plate on vref_k. A code change while the
channel runs puts a pulse at out larger than the smallest input charge gives, so the code is
changed only during csa_rst or between measurements. During csa_rst the amplifier's input is
shorted to its output while the output-side plates sit on vref_k, so the output starts at vref_k
when the reset is released. The injection switches are low-threshold devices too, because
standard devices are off at cal levels near 0.9 V at ss and 1.62 V. The bias mirror, source and
cascode gates of the CSA are filtered (1 MOhm with 20 pF and 5 pF), because the source copies
its reference 90 times into the cascode node.

The Krummenacher network compares csa_out with vref_k in a pair whose tail is 2.5, 5, 10 or
20 nA (ifb), and returns the CSA output with a time constant near 7 us at 5 nA. The leakage
compensation is a held integrator that steers a fixed 80 nA into the branch that lk_in_en or
lk_out_en enables, independent of ifb. During csa_rst the integrator is held on its 2 pF
capacitor while its input ic waits on a unity follower of the held voltage, so that the wiring
of ic shares no charge with the capacitor at release. The nA mirrors are built from repeated
unit devices, because the kit bins its models on total width.

The polarity stage is a source-degenerated pair of nfet_01v8_lvt devices at 90 uA a side, and
both drains feed the first shaper stage through matched CR networks. pol exchanges csa_out and
vref_k at the pair's gates through single switches (pfet_01v8_lvt on csa_out, nfet_01v8_lvt on
vref_k), which carry no current, so no switch sits in a resistor ratio that sets gain and every
pulse at out is positive. The stage loads csa_out with
0.38 pF (0.36 pF at ss_cold). Each tail has 0.8 kOhm of degeneration, which halves its
noise. The two shaper stages are PMOS folded cascodes with pfet_01v8_lvt inputs and
resistor-ratio gain, a CR differentiator and two RC integrators with equal time constants, and a
3-bit tpk trim of every time-constant capacitor from 0.60 to 1.40 times its unit. out rests on
vref_out. The shaper's PMOS mirrors and amplifier tails are cascoded, so their currents do not
follow the supply.

The comparator has one pfet_01v8_lvt input pair (80 um by 0.5 um each) over the whole range,
nfet_01v8_lvt diode loads with about 4 mV of hysteresis from a current that its output steers,
and a hit latch that hit_clr clears. The low-threshold loads keep the input device saturated
with out at its baseline at ff, 85 C and 1.62 V. The bias block mirrors the 10 uA iref into
cascoded NMOS sinks for the CSA, the Krummenacher network and the comparator, and takes vref_k,
vref_sh and vref_out from a 62 kOhm poly ladder across the supply (0.528, 0.292 and 0.222 of
vdd). Each reference is filtered by poly and a 27 pF MIM capacitor to vss, because every stage
that takes a reference is referred to vss above the filter corner. vref_sh and vref_out have
50 kOhm each, a corner near 90 kHz, because stage 1 draws nA from vref_sh whenever csa_out
moves and stage 2 carries its DC level to out four times over. Their equal time constants keep
the cancellation of their ladder ratios at out below the corner. vref_k has 200 kOhm (27 kHz),
because the off Cf switches leak into it. Every filter settles within the 20 us of csa_rst
after power-up.

The polarity stage and both shaper amplifiers are biased from a constant-gm reference on
res_high_po, so that gm times the kit's poly resistance holds over temperature, supply and
process, and with it the pair's gain and every loop gain. Its core is a pair of cascoded
nfet_01v8_lvt units of 1 and 4 (64 um, L = 2 um, 5 uA, at about the polarity pair's current
density) under a cascoded pfet_01v8_lvt mirror, with 9.4 kOhm of poly under the larger unit. It
gives 10 uA to the shaper's bias (ib_shp) and 10 uA straight to the polarity tails' diode. Its
current rises about 12% from 27 to 85 C at tt, with the poly's tc1 of 0.51e-3 per K and the
thermal voltage. The loop is positive feedback with a DC return ratio near -0.43 at every corner. A
start-up element (a sense device and an injector, with a weak pull-up) conducts whenever the core
carries no current, so an operating point can never settle at zero.

Port from the 180 nm channel
----------------------------

kohstrip keeps the single-ended channel of "Prototype single-ended and pseudo-differential
charge processing circuits for micro-strip silicon and gaseous sensors read-out" (section
Single-ended channel architecture): an NMOS direct-cascode CSA with switched double-polarity
Krummenacher feedback, a polarity selection circuit and a CR-RC2 shaper on PMOS folded
cascodes, in a 60 um channel pitch. Three changes were needed.

The supply gives less headroom. At 1.62 V, ss and -20 C a standard pfet_01v8 needs about
1.07 V of gate drive, so a PMOS input pair at mid-supply cannot be biased. Every input pair is
therefore a low-threshold device at a reference of 0.6 V or below. The polarity stage is always
in the signal path and exchanges csa_out and vref_k at its gates, so every pulse at out is
positive from a baseline near 0.4 V and one comparator pair covers 0.35 to 0.8 V. The CSA stack
was rebalanced (cascode node at 0.42 V, the load on its own reference) to keep 50 mV from
triode at 1.62 V, and the polarity stage and the shaper take their bias from a constant-gm
reference, because their gain would otherwise follow 1/gm over temperature.

The kit has no enclosed-layout transistors, so every device is a straight-gate device whose
model the kit bins by width and length. The input device is interdigitated with dummies at both
ends and a guard ring, and the nA mirrors of the Krummenacher network are repeated units of one
size. The channel makes no claim of tolerance to total ionising dose.

The pseudo-differential replica is not built. The published pseudo-differential channel copies
the CSA at full bias to give the shaper a reference that follows the CSA. Here the CSA's own
reference vref_k, filtered to about 27 kHz, sets the polarity stage's second input, and the
Krummenacher network returns csa_out to it. This saves the replica's 1 mA and its input noise,
and leaves the rejection of supply and substrate noise to the CSA, the layout and the filtered
references. The supply bench measures it (rows supply_rejection and the reported supply rows).

The feedback capacitor carries a 4-bit trim code searched by the trim logic, which the
published channel does not have, because a gain of 30 mV/fC within 4% at every corner needs it.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Current
   * - CSA
     - spice/kohstrip_csa.spice
     - 1.06 mA
   * - Krummenacher network
     - spice/kohstrip_krum.spice
     - 1.2 uA
   * - Core (CSA and Krummenacher, the cell to be drawn)
     - spice/kohstrip_core.spice
     -
   * - Shaper
     - spice/kohstrip_shaper.spice
     - 0.78 mA
   * - Comparator
     - spice/kohstrip_comp.spice
     - 0.05 mA
   * - Bias
     - spice/kohstrip_bias.spice
     - 0.07 mA, with the constant-gm reference
   * - Channel
     - spice/kohstrip.spice
     - 3.38 mW (power bench, CI run of a5ee303)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - analog input
     - CSA input, to the strip
   * - out
     - analog output
     - shaper output, baseline near 0.41 V, drives the comparator and needs at least 0.5 pF
       besides it, because that load compensates the second shaper stage
   * - iref
     - analog input
     - 10 uA into the channel, pin near 0.81 V
   * - vth
     - analog input
     - comparator threshold
   * - cal_hi, cal_lo
     - analog input
     - test step levels, Q = 50 fF x (cal_hi - cal_lo) with the nominal Cinj
   * - inj
     - digital input
     - rising edge injects electron-like charge, falling edge hole-like charge
   * - csa_rst
     - digital input
     - high resets the CSA to vref_k
   * - trim[3:0]
     - digital input
     - feedback-capacitor code; each set bit adds feedback capacitance and lowers the gain, but
       on the drawn core code 7 has more than code 8 (see Design)
   * - tpk[2:0]
     - digital input
     - shaper time-constant code
   * - pol
     - digital input
     - 0 for electrons, 1 for holes
   * - ifb[1:0]
     - digital input
     - Krummenacher tail, 2.5, 5, 10 or 20 nA
   * - lk_in_en, lk_out_en
     - digital input
     - compensation of leakage flowing into or out of the input
   * - cmp
     - digital output
     - high while out is above vth
   * - hit, hit_clr
     - digital output, input
     - cmp latched while hit_clr is low

The trim logic (rtl/kohstrip_trim.sv) runs on a 10 MHz clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - clock and asynchronous reset
   * - start, mode
     - input
     - start a trim (mode 0) or a count (mode 1)
   * - votes[1:0]
     - input
     - 1, 4, 16 or 64 injections a decision
   * - pol, hit
     - input
     - polarity and the comparator latch
   * - load, code_in[3:0]
     - input
     - write a stored code
   * - trim[3:0]
     - output
     - the code register, 1000 after reset and at each start of a trim
   * - inj, hit_clr, csa_rst
     - output
     - the channel's control pins
   * - count[6:0]
     - output
     - windows that fired in the last decision or count
   * - busy, done
     - output
     - state

Trim procedure
--------------

The logic holds csa_rst for 20 us after reset. inj rests at the level of pol, so only the edge
that pol selects is judged, and every injection is a pair: the judged edge, the return 1 us
later, then a wait of 35 us. hit_clr is low only in a 250 ns window, from 50 ns before the
judged edge to 200 ns after it, where hit is sampled.

1. At 27 C and 1.8 V, select the tpk code whose 10 fC peaking time lies nearest 90 ns.
2. At code 8, find the half-fire thresholds V5 and V10 of 5 fC and 10 fC pulses (the vth at
   which half of the windows fire, in count mode) and take V0 = 2 V5 - V10. The baseline and
   the comparator's overdrive on a pulse cancel, so device noise does not bias V0 as it would
   on the idle baseline.
3. Set vth to V0 + 298.4 mV (300 mV less half a gain step) and cal_hi - cal_lo to 200 mV.
4. Assert start in trim mode with 16 votes. The logic loads 1000, resets the CSA for 1 us,
   waits 10 us, then for each bit from the MSB sets it, injects votes pairs and keeps the bit
   where at least half of the windows fired.
5. Hold the code over supply, temperature and both polarities. A change of ifb needs a new
   trim.

A transient simulation has no device noise, so the trim bench takes each decision from one
strobed charge, each from the settled operating point, and finds the half-fire thresholds by
bisection to 0.25 mV, which puts V0 within 0.4 mV. The channel bench runs the logic itself in
d_cosim with one vote a bit, since further votes would repeat the same noiseless decision, and
takes the end of the trim from the logic's parameters.

Gain budget
-----------

The trimmed gain must stay within 4% of 30 mV/fC at every corner, on every strip from 1 to 30 pF.
The error is summed at the worst corner (ff) from shares measured separately, and each share is
taken at its worst over supply, temperature and samples, so on the schematic the sum is a bound
rather than a typical figure.

.. list-table:: Gain error after trim, ff, shares from the runs named
   :header-rows: 1

   * - Share
     - 10 pF
     - 30 pF
     - Source
   * - half a trim step on the schematic
     - 0.53%
     - 0.53%
     - 2.645 fF units against 250 fF at code 8
   * - drift at a held code (CSA, polarity stage, shaper)
     - 2.11%
     - 2.11%
     - ``make record-drift``, whole channel at code 8, schematic (CSA -0.34 to +0.11%,
       polarity stage -0.38 to +0.56%, shaper -1.20 to +0.58%)
   * - polarity difference
     - 0.26%
     - 0.26%
     - trim bench, ff_cold, both polarities at the code held (CI run of 4fe69e3, extracted core)
   * - mismatch
     - 0.70%
     - 0.70%
     - trim bench, worst of 10 samples at tt (1.23% from 30 mV/fC) less half a step (same run)
   * - noisy trim, V0 and the SAR together, 99th percentile
     - 1.16%
     - 2.32%
     - ``make record-trim-noise``, 1000 seeded trials at 16 votes, 674.8 and 1612 e- of noise
   * - sum
     - 4.76%
     - 5.92%
     -
   * - margin to 4%
     - -0.76%
     - -1.92%
     -

On the drawn core the trim groups are not binary (Design), so the search can end two steps from
the nearest code, the share of the trim step is larger there than half a step, and the sum is no
bound. Neither strip closes. The drift follows the supply for the most part (1.62 V gives the
low end at every process, mostly at 85 C), through the polarity pair's output resistance and the
shaper amplifiers' loop gain, so it must come down to about 1% before the trim's noise can be
afforded. The noisy trim's share comes from V0's scatter as much as from the votes (1000 trials at 10 pF:
346 misses, 257 expected with an exact V0). Widening V5, V10 and each bit to 256 windows belongs
to the trim logic and would bring that share to about 0.8% and 1.2%, which together with a
drift of 1% keeps the 30 pF strip inside the limit. The noiseless rows gain_trimmed and
gain_strips are met at every corner.

Trim logic
----------

rtl/kohstrip_trim.sv is synthesisable SystemVerilog. Its intervals, in 100 ns cycles, are
parameters.

.. list-table::
   :header-rows: 1

   * - Interval
     - Time
   * - csa_rst after reset
     - 20 us
   * - csa_rst at the start of a trim
     - 1 us
   * - csa_rst release to the first judged edge, and start to the first edge of a count
     - 10 us and 35 us
   * - judged edge to the return
     - 1 us
   * - return to the next judged edge
     - 35 us
   * - hit_clr low
     - 50 ns before to 200 ns after each judged edge

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - After reset
     - Written by
   * - trim[3:0]
     - 1000
     - load with code_in while idle, 1000 at each start of a trim, then the search
   * - count[6:0]
     - 0
     - the windows that fired in the last decision of a trim, or in a count
   * - busy, done
     - 1 and 0, busy falls after the 20 us of csa_rst
     - busy from start to the last return, done from the last return to the next start

bench/logic/trim_tb.sv is a self-checking Icarus testbench around a behavioural channel. The
channel's gain at each code follows the Cf bank (228.8 fF and 2.65 fF a code, 29.3 mV/fC at
code 8), its noise is 3.21 mV rms at out (667 e- rms, the noise bench at tt) from a seeded
generator, and hit is latched 90 ns after an edge only while hit_clr is low. Monitors check
every interval above on every edge, that busy and done change only at a start or at the last
return, and that each decision gets its number of windows. A reference search, fed with the
hits that were latched, checks the code at every judged edge and the code and count at done.
The 83 noiseless cases cover every code from 0 to 15 with both polarities from a non-reset
code, a restart from 0111, each votes setting, exactly half the windows firing (kept) and one
fewer (cleared), count mode on a loaded code, start and load during the reset and during a
trim (ignored), a reset in the middle of a trim, and the whole procedure, which must end on
the nearest code.

The bench then runs 100 noisy trims at 16 votes with fixed seeds and alternating pol. Each trial
draws a gain at code 8 from 27.6 to 32.0 mV/fC and a baseline of 400 mV plus or minus 10 mV,
finds V5 and V10 by bisection in count mode at 64 votes, and trims at V0 + 298.37 mV. A trial
whose code is not the nearest one is listed as a miss with the odds of its code. The bench fails
when an outcome had odds below 1e-6, when the misses exceed their expected number by more than
4 sigma, or when the mean bias of V0 reaches 1 mV.

.. list-table:: Noisy trims (CI runs of 7bf8885 and a5ee303, the same figures)
   :header-rows: 1

   * - Figure
     - Value
   * - code error -1, 0, +1
     - 13, 69 and 18 trials, none off by 2 or more
   * - misses
     - 31, against 30.4 (sigma 4.1) expected from the noise and 25.7 with an exact V0
   * - V0 against the true baseline
     - mean +0.097 mV, rms 0.785 mV, worst +3.08 mV
   * - gain after trim against 30 mV/fC
     - rms 0.51%, worst +1.51%
   * - failures, reset_unknowns
     - 0 and 0, over 403 checks

The worst trimmed gain error in noise is 1.51%, more than the half step (0.67%) that the gain
budget gives the trim, and about a sixth of the misses come from the scatter of V0. With the
worst drift of the polarity stage and the shaper at a held code (1.58%) the sum is 3.1%, inside
the gain limit of 4%.

The logic is placed and routed by the kit's stock OpenROAD flow (``make flow``, flow/run.sh on
sky130hd) at 10 MHz, with the sky130_fd_sc_hd ss 100 C 1.60 V and ff -40 C 1.95 V libraries as
its slow and fast corners, just outside the channel's range, a 5% derate and a hold margin of
0.1 ns. Its inputs and outputs are constrained to 20 ns of the 100 ns period, because the
channel's latch and level pins settle well inside a fifth of it.

.. list-table:: Trim logic after routing (CI runs of 7bf8885 and a5ee303, the same figures)
   :header-rows: 1

   * - Figure
     - Value
   * - cells besides taps and fill
     - 379
   * - die
     - 7791 um2, about 88 um by 88 um
   * - routing, slew, capacitance and fanout violations
     - 0
   * - worst slack, slow corner (hold)
     - 0.523 ns
   * - worst slack, fast corner (hold)
     - 0.120 ns
   * - worst setup slack
     - 27.6 ns (slow), 29.0 ns (fast)

Results
-------

The table below comes from the ``signoff run`` of both configurations that ``.ci/run`` makes on
a clean clone (doc/results.py writes it from the values that the run leaves). Every row that
lists the core runs its extracted netlist (capacitance only) with the shaper, the comparator and
the bias as schematics, and the op table uses the core's schematic with its extracted wiring.
A range in a cell spans the cases of that corner (both polarities, strips, leakages, ifb
settings or mismatch samples). Every missed row is on the pending list.

.. include:: results.rst

shaper_phase_margin holds with 0.5 pF at out, the monitor load that the benches carry.
With the comparator alone at out the second shaper stage keeps far less than 55 degrees, because
that load compensates it (Ports). startup is the time until out stays within 2 mV of its final
level with csa_out anywhere inside 0.5 to 1.25 V, at -40 and +40 nA only; it does not hold
csa_out to its operating point (Known limits).

The trim bench also prints, at 27 C and 1.8 V, the gain at code 8 and the code found on 1, 10
and 30 pF strips, and the CSA's step at the code found (CI run of 4fe69e3, extracted core). Each
strip's code is then held at the corner for both polarities (row gain_strips).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 pF
     - 10 pF
     - 30 pF
     - peaking at 30 pF
     - CSA rise, 10 to 90%
     - Krummenacher decay
   * - tt
     - 30.42 mV/fC, code 9
     - 30.09 mV/fC, code 8
     - 28.74 mV/fC, code 3
     - 104.2 ns
     - 13.45 ns
     - 9.08 us
   * - ss (ss_cold, ss_hot)
     - 30.64 mV/fC, code 9
     - 30.38 mV/fC, code 8
     - 29.18 mV/fC, code 4
     - 97.8 and 105.5 ns
     - 11.30 and 13.82 ns
     - 11.19 and 11.70 us
   * - ff_cold
     - 30.24 mV/fC, code 8
     - 29.77 mV/fC, code 6
     - 27.97 mV/fC, code 0
     - 96.5 ns
     - 13.66 ns
     - 7.20 us

A 30 pF strip at ff still ends at code 0, so the trim has no code to spare there, although its
gain after trim (30.55 to 31.02 mV/fC) meets the limit. The codes span eight steps from ff at
30 pF to ss at 1 pF, and the 30 pF strip loses 7% of gain at ff against 1 pF through the CSA's
finite gain, so a further shift of Cf would move the 10 pF strip at tt past code 8.

Drawn core
----------

The core (kohstrip_core, the CSA with its Krummenacher network) is drawn by
``layout/kohstrip_core.py`` (``make layout``), which reads the device sizes from the block
netlists and places the devices by name along a 60 um channel pitch. Every net has a met2 trunk
in a routing channel on the shaper side of the cell. Control lines (csa_rst, inj, the trim,
ifb and leakage enables and their buffered copies) take the tracks next to the devices, a vss
shield track follows, and the quiet nets (in, csa_out and the Krummenacher's nodes) lie beyond
it. In each row's band of horizontal lines a vss line separates control lines from quiet ones.
The Krummenacher's buffers and switches sit beside the CSA's, so every control line ends within
about 240 um and the shield runs that far. The input device has 20
interdigitated fingers with a shorted dummy at each end and a guard ring, the Krummenacher pair
sits in ABBA rows, and the Cf bank is an array of 1 um units, a row and a plate a trim group,
inside a ring of shorted dummies. The MIM capacitors are stacked over the devices.

.. image:: core_layout.png

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 60.0 um by 1084.9 um, 63846 um2 (signoff's figure)
   * - DRC (Magic full rules, KLayout)
     - 0 errors
   * - LVS (netgen)
     - match, 485 devices
   * - wiring capacitance (extracted, capacitance only)
     - 8387 fF in all, 317.9 fF on in and 357.4 fF on csa_out with every coupling, 7.5 fF
       between them with a vss line in between, 6.8 fF from in to vdd, 65.0 fF on kt (18.0 fF
       to vdd)
   * - core_phase_margin (extracted core with the shaper as load)
     - see the results of kohstrip_core.toml below

On the extracted core of the drawing before the follower of vc was added, no control line
coupled more than 0.55 fF into a Krummenacher node and the inj lines coupled 0.005 fF into in;
these couplings were not measured again. The channel's rows run the extracted core. Its
release error is larger than the schematic's at ff_cold, because the Krummenacher pair's tail
node kt follows csa_out down during csa_rst and must be recharged through its wiring by the
2.5 nA tail after the release, see the pending list.

Behavioural model
-----------------

model/kohstrip.va (Verilog-A, compiled by OpenVAF with ``make model``) has the channel's pins
in, out, trim3 to trim0, pol, vdd and vss, so a testbench drives it as it drives the
transistors. It is continuous-time throughout. The CSA integrates the input current on

.. math::

   C_{f,eff} = C_f(code) \left(1 + \frac{C_{det} + C_{in}}{A_0 C_f(code)}\right),
   \qquad C_f(code) = C_{f0} + code \cdot C_{unit},

and returns with the Krummenacher time constant tau_k. A first-order closed-loop rise
tau_rise follows, and the leakage moves csa_out by leak_slope times ileak. pol sets the sign of
the step as the polarity stage does, and the shaper is one CR and two RC sections of time
constant tau with gain g, resting on vbase.

The model bench (bench/model.py) takes every parameter from transistor runs at its corner, on
the extracted core: Cf_eff from the CSA step of a 10 fC sensor charge at codes 0 and 15 and on
10 and 30 pF, which gives C_f0, C_unit and A0; tau_k from a log fit of the return and tau_rise
from the 10 to 90% rise; leak_slope, vin and vbase from operating points at 10 and 30 nA; tau
and g from a fit of the shaper's response to the recorded CSA output. Steps cannot separate
C_in from C_f, so C_in is zero and its share is part of C_f0. The model then takes 10 fC of
each polarity at code 8 beside the transistors, and peak_error_pct is the larger of the two
peak errors (row model_agreement, at most 3% at tt).

.. list-table:: Model parameters (tt from the CI run of a5ee303, ss_hot and ff_cold from
   ``signoff sim`` of the model bench on the revision that added it, before the Krummenacher's
   follower and the shaper's standard-threshold loads, extracted core)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ff_cold
   * - cf0 (fF)
     - 253.57
     - 284.77
     - 225.24
   * - cf_unit (fF)
     - 3.292
     - 4.100
     - 2.630
   * - Cf_eff at code 8 (fF)
     - 281.92
     - 319.68
     - 248.50
   * - a0
     - 4956
     - 4747
     - 4483
   * - tau_k (us)
     - 12.29
     - 19.54
     - 10.71
   * - tau_rise (ns)
     - 6.75
     - 6.98
     - 6.68
   * - leak_slope (mV/nA)
     - -0.0551
     - -0.0615
     - -0.0539
   * - tau (ns)
     - 46.62
     - 60.11
     - 35.13
   * - g
     - 29.33
     - 28.72
     - 29.78
   * - vbase (V)
     - 0.4057
     - 0.3679
     - 0.4474
   * - peak, model, electrons and holes (mV)
     - 278.71
     - 241.39
     - 319.84
   * - peak, transistors, electrons / holes (mV)
     - 281.07 / 280.38
     - 243.26 / 243.45
     - 322.33 / 321.32
   * - peak_error_pct
     - 0.840
     - 0.843
     - 0.772

The model has no clipping and no headroom limit, so it holds only inside the linear range that
the linearity row covers.

Long records
------------

These runs are too long for CI and are make targets. Each names its source.

``make record-enc`` runs the noise bench (.noise on the transistors, extracted core, tt, 10 nA)
on strips of 1 to 30 pF, with tpk selected at each. The limit of 1000 e- holds up to about
17 pF.

.. list-table:: ENC against strip capacitance (``make record-enc`` on the circuits of a5ee303)
   :header-rows: 1

   * - Strip (pF)
     - 1
     - 2
     - 5
     - 10
     - 20
     - 30
   * - ENC (e- rms)
     - 369.3
     - 394.5
     - 487.9
     - 674.8
     - 1122.6
     - 1612.0

.. image:: enc.png

``make model-records`` runs the model bench at tt for a parameter card, then the model alone.
Linearity in 0.1 fC steps from 0.5 to 15 fC gives 27.871 mV/fC and 0.0000% FS for both
polarities, which only says that the model is linear by construction. The transistors'
linearity is the row's figure (linearity.png, from the linearity bench at tt).

.. image:: linearity.png

For the hit rate, trains of 10 fC charges at a fixed rate run until the Krummenacher return
has settled (150 us and at least five charges), and the peak of the last charge above the quiet
baseline is compared with the peak of the first. The CR differentiator passes no DC, so the
pulses' area returns as an undershoot, and the baseline sinks in proportion to the rate.

.. list-table:: Gain shift against hit rate, model at tt, both polarities alike
   (``make model-records`` on the card of the model bench's tt run, circuits of a5ee303)
   :header-rows: 1

   * - Rate (kHz)
     - 1
     - 10
     - 50
     - 100
     - 200
     - 300
     - 400
     - 500
   * - Gain shift (%)
     - 0
     - 0
     - -0.35
     - -1.13
     - -2.83
     - -4.56
     - -6.30
     - -8.04
   * - Baseline before the last charge (mV)
     - 0
     - 0
     - -0.98
     - -3.18
     - -7.96
     - -12.82
     - -17.71
     - -22.60

At 500 kHz the model's CSA output builds up by about 0.25 V, which the transistor CSA may not
take, so the highest rates are an estimate.

``make record-drift`` runs the shaper block bench (schematic, the channel's own bias block) at
each process corner with its passives, over 1.62 to 1.98 V and -20 to 85 C, with the trim code
held and a 40 mV step on csa_out. The polarity stage's drift is its gain from two operating
points, and the shaper's is the rest of the peak's drift.

.. list-table:: Drift at a held code against 27 C and 1.8 V (``make record-drift`` on the
   circuits of a5ee303, schematic)
   :header-rows: 1

   * - Block
     - Share of the budget
     - tt
     - ss
     - ff
   * - polarity stage
     - 0.4%
     - -0.32 to +0.56%
     - -0.21 to +0.55%
     - -0.38 to +0.56%
   * - shaper stages
     - 0.5%
     - -0.80 to +0.43%
     - -0.63 to +0.31%
     - -1.20 to +0.58%
   * - polarity stage and shaper
     - 0.9%
     - -1.12 to +1.00%
     - -0.82 to +0.86%
     - -1.58 to +1.14%

The low ends fall at 1.62 V, mostly at 85 C, and the high ends at -20 C and 1.98 V, so most of
the drift follows the supply. The CSA's share (0.6% in the budget) is not separated. The channel's
gain at the held code, which contains every block and half a trim step, is the gain_trimmed
row.

Operating points
----------------

``make op`` prints, for each of the four corners, the margin vds - vdsat of every MOSFET of the
channel at rest and at full scale of both polarities (16 fC at trim code 0, 70 mV on csa_out,
read where out peaks), and the on-resistance of every switch. The core is its schematic there,
because the table needs device names, with the extracted wiring of in and csa_out (326.7 fF,
439.1 fF and 9.7 fF between them) added as three capacitors. The worst margin is the project's row headroom (op
bench, at least 50 mV).

Crossings
---------

``make crossings`` runs each block's shortest bench outside CI at the crossings of the
specification's ranges (bench/crossings.toml, schematic). Every figure below comes from
``signoff sim`` runs of this revision's circuits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - CSA loop, 1 and 30 pF
     - shaper loops
     - peaking time
     - startup
     - baseline at ifb 00
     - headroom
   * - ff, 85 C, 1.62 V
     - 78.18 deg or more
     - 67.35 deg or more
     - 96.8 ns
     - 213 us
     - 0 mV
     - 60.96 mV
   * - ss, 1.62 V, -20 C, low passives
     - 76.87 deg or more
     - 56.81 deg or more
     - 86.1 ns
     - 246 us
     - 0 mV
     - 49.63 mV (missed, the polarity tail xmntb at full scale of holes)
   * - ff, 1.98 V, -20 C, high passives
     - 75.53 deg or more
     - 62.51 deg or more
     - 89.1 ns
     - 188 us
     - 0 mV
     - 84.38 mV
   * - tt
     - 77.06 deg or more
     - 61.81 deg or more
     - 90.2 ns
     - 234 us
     - 0 mV
     - 68.35 mV

At ff, 85 C and 1.62 V every operating point is found on the benches' first stepping (spice3
gmin stepping failing into source stepping, as at the corners), and its least margin is the bias
block's xmref and the shaper's xs2.xmncb at 61.0 mV. At ss with low passives the polarity tail
xmntb keeps 49.63 mV at full scale of holes and the bias block's xmocsa 50.8 mV at rest, so that
crossing stays on the pending list.

Known limits of this revision
-----------------------------

- At small leakage csa_out reaches its operating point later than the startup figure: at +10 nA
  with lk_in_en it is still off its operating point 500 us after power-up, while the gain is
  already within the gain_trimmed row.
- At a held code the whole channel moves the 10 fC peak by -2.11% to +1.47% at ff over supply
  and temperature (``make record-drift``, schematic), the CSA's step by -0.34% to +0.11% of it.
  Most of it follows the supply, through the polarity pair's output resistance and the shaper
  amplifiers' loop gain, and it keeps the gain budget over 4% (Gain budget).
- Out follows vdd by -6.5 to -2.7 dB on a 10 pF strip (supply bench, CI run of 4fe69e3,
  extracted core) against the project's own -20 dB. About 13 fF from in to vdd remains, the
  drawing's 6.8 fF and the Krummenacher pair's drain junctions in their vdd well.
- The shaper stages have 21 to 24 dB of loop gain at 3.5 MHz, short of the 26 dB the plan
  asks for, and the shaper draws 0.78 mA.
- tpk selection gives code 1 at ss, 3 at tt and 5 at ff_cold (pulse bench, CI run of a5ee303).
- The CSA's input device has about 1.1 pF of Miller capacitance, above the 1 pF planned.
- After a single 15 fC charge the output undershoots by 0.79 to 1.28% of its peak and is back
  within 1% after up to 9.2 us (pulse bench, CI run of a5ee303, extracted core).
- The CSA adds about 20 ns to the shaper's own peaking time, so a code below 4 is selected at tt.
