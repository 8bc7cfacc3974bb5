kohstrip channel drift bench: csa step and shaped peak of a 10 fC test charge at a held code
* the run folder holds corner.spice: the kit's models of one corner with its passives, as signoff's
* header; the channel is its schematic, on a 10 pF strip at 10 nA, trim code 8, tpk 4, electrons
.include corner.spice
.include ../../spice/kohstrip_bias.spice
.include ../../spice/kohstrip_csa.spice
.include ../../spice/kohstrip_krum.spice
.include ../../spice/kohstrip_core.spice
.include ../../spice/kohstrip_shaper.spice
.include ../../spice/kohstrip_comp.spice
.include ../../spice/kohstrip.spice
.include ../sensor.spice
.include ../fixture.spice

vdd vdd 0 {vdd}
xsensor in 0 kohstrip_sensor cdet=10p ileak=10n
xdut vdd in out vth cal_hi cal_lo inj 0 hit_clr cmp hit kohstrip_bench trim=8 tpk=4 pol=0

* 10 fC on the edge at 1 us; the threshold parked above the pulse
vcal_hi cal_hi 0 1.0
vcal_lo cal_lo 0 0.8
vinj inj 0 pwl(0 0 1u 0 1.001u {vdd})
vhit_clr hit_clr 0 {vdd}
vvth vth 0 1.5

.control
set ngbehavior=hsa
set num_threads=1
save out xdut.xchannel.csa_out

* each against its value at 27 C and 1.8 V, which the first pass takes
set reference = 1
foreach celsius 27 -20 85
  foreach volts 1.8 1.62 1.98
    alterparam vdd=$volts
    reset
    option temp=$celsius
    tran 1n 1.3u 0 2n
    meas tran csa_base avg v(xdut.xchannel.csa_out) from=0.8u to=1u
    meas tran csa_at find v(xdut.xchannel.csa_out) at=1.1u
    meas tran base avg v(out) from=0.8u to=1u
    meas tran top max v(out) from=1u to=1.3u
    let csa_mv = abs(csa_at - csa_base) * 1000
    let peak_mv = (top - base) * 1000
    if $reference = 1
      set csa_ref = "$&csa_mv"
      set peak_ref = "$&peak_mv"
      set reference = 0
    end
    let csa_drift = 100 * (csa_mv / $csa_ref - 1)
    let peak_drift = 100 * (peak_mv / $peak_ref - 1)
    echo "$celsius C $volts V: csa step $&csa_mv mV drift $&csa_drift %, peak $&peak_mv mV drift $&peak_drift %"
    destroy all
  end
end
.endc
.end
