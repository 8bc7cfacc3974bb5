kohstrip shaper block bench: pulses, and the drift of the polarity stage and the shaper at a held code
* the run folder holds corner.spice: the kit's models of one corner with its passives, as signoff's
* header; pulses are taken at 27 C and 1.8 V, the drift at 1.62 to 1.98 V and -20 to 85 C
.include corner.spice
.include ../../spice/kohstrip_bias.spice
.include ../../spice/kohstrip_shaper.spice

.param pol=0 step=0.04 tpk=2
.param bit2={floor(tpk/4)} bit1={floor(tpk/2)-2*floor(tpk/4)} bit0={tpk-2*floor(tpk/2)}

* supply and the channel's own bias block
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref ib_csa ib_krum ib_shp ib_pol ib_cmp vref_k vref_sh vref_out kohstrip_bias
vcsa_load ib_csa vdd_load 0
vkrum_load ib_krum vdd_load 0
vcmp_load ib_cmp vdd_load 0
vload vdd_load 0 {0.5*vdd}

* csa output on vref_k, step at 200 ns
ecsa csa_src 0 vref_k 0 1
voff csa_held csa_src dc 0
vstep csa_out_src csa_held pwl(0 0 200n 0 201n {step})
rcsa csa_out_src csa_out 100

* static control bits through 1 kohm
vpol pol_src 0 {pol*vdd}
rpol pol_src pol 1k
vt2 t2_src 0 {bit2*vdd}
rt2 t2_src tpk2 1k
vt1 t1_src 0 {bit1*vdd}
rt1 t1_src tpk1 1k
vt0 t0_src 0 {bit0*vdd}
rt0 t0_src tpk0 1k

xdut vdd 0 csa_out vref_k out pol tpk2 tpk1 tpk0 vref_sh vref_out ib_shp ib_pol kohstrip_shaper
* monitor load and comparator gate
cmon out 0 0.5p
ccmp out 0 0.1p

.control
set ngbehavior=hsa
set num_threads=1
save out xdut.pol_out xdut.pol_ref xdut.sh1 xdut.xs1.xamp.fold_b

* pulses at 27 C and 1.8 V
alterparam vdd=1.8
reset
option temp=27
foreach case 0 1 2 3
  if $case = 0
    alterparam pol=0
    alterparam step=0.04
  end
  if $case = 1
    alterparam pol=1
    alterparam step=-0.04
  end
  if $case = 2
    alterparam pol=0
    alterparam step=0.06
  end
  if $case = 3
    alterparam pol=1
    alterparam step=-0.06
  end
  reset
  tran 0.2n 700n
  meas tran baseline_v avg v(out) from=150n to=200n
  meas tran top max v(out) from=200n to=700n
  let slope = deriv(v(out))
  meas tran tmax when slope=0 fall=1 from=220n
  let peak_mv = (top - baseline_v) * 1000
  let peaking_ns = (tmax - 200.5e-9) * 1e9
  echo "case $case: peak_mv = $&peak_mv peaking_ns = $&peaking_ns baseline_v = $&baseline_v top_v = $&top"

  * stage 1's output and its n cascode's vds at their lowest
  let cascode_vds = v(xdut.sh1) - v(xdut.xs1.xamp.fold_b)
  meas tran stage1_rest avg v(xdut.sh1) from=150n to=200n
  meas tran stage1_low min v(xdut.sh1) from=200n to=700n
  meas tran cascode_low min cascode_vds from=200n to=700n
  echo "case $case: stage1_rest_v = $&stage1_rest stage1_low_v = $&stage1_low cascode_vds_low = $&cascode_low"
  destroy all
end

* drift at the held code: polarity stage gain from two operating points, peak of a 10 fC step,
* each against its value at 27 C and 1.8 V, which the first pass takes
alterparam step=0.04
alterparam pol=0
set reference = 1
foreach celsius 27 -20 85
  foreach volts 1.8 1.62 1.98
    alterparam vdd=$volts
    reset
    option temp=$celsius
    alter voff dc=0.01
    op
    let high = v(xdut.pol_out) - v(xdut.pol_ref)
    set high = "$&high"
    destroy all
    alter voff dc=-0.01
    op
    let low = v(xdut.pol_out) - v(xdut.pol_ref)
    set low = "$&low"
    destroy all
    alter voff dc=0
    tran 0.2n 700n
    meas tran base avg v(out) from=150n to=200n
    meas tran top max v(out) from=200n to=700n
    let gain = ($low - $high) / 0.02
    let peak_mv = (top - base) * 1000
    if $reference = 1
      set gain_ref = "$&gain"
      set peak_ref = "$&peak_mv"
      set reference = 0
    end
    let pol_drift = 100 * (gain / $gain_ref - 1)
    let peak_drift = 100 * (peak_mv / $peak_ref - 1)
    let shaper_drift = peak_drift - pol_drift
    echo "$celsius C $volts V: polarity gain $&gain drift $&pol_drift %, peak $&peak_mv mV drift $&peak_drift %, shaper $&shaper_drift %"
    destroy all
  end
end
.endc
.end
