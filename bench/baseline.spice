* kohstrip baseline shift over -40 to +40 nA of leakage, each from a settled point
.include ../spice/kohstrip.spice
.include sensor.spice
.include fixture.spice

.param ileak_set=0 lkin_set=0 lkout_set=0 ifb=1
vvdd vdd 0 dc {vdd}
vcal_hi cal_hi 0 dc 1.0
vcal_lo cal_lo 0 dc 0.8
vvth vth 0 dc 0.7
vinj inj_drv 0 pwl(0 0 50u 0 50.001u {vdd})
vcsa_rst csa_rst_drv 0 dc 0
vhit_clr hit_clr_drv 0 dc {vdd}
xsensor in 0 kohstrip_sensor cdet=10p ileak={ileak_set}
xbench vdd in out vth cal_hi cal_lo inj_drv csa_rst_drv hit_clr_drv cmp hit kohstrip_bench
+ lkin={lkin_set} lkout={lkout_set} ifb={ifb}
.nodeset v(in)=0.71 v(xbench.xchannel.csa_out)=0.9 v(xbench.xchannel.xcore.xcsa.x)=0.55 v(xbench.xchannel.xcore.xkrum.vc)=0.56
+ v(xbench.xchannel.xcore.xcsa_x)=0.55 v(xbench.xchannel.xcore.xkrum_vc)=0.56

.control
set num_threads=1
save v(out) v(xbench.xchannel.csa_out)
let leak = vector(5)
let leak[0] = -40e-9
let leak[1] = -10e-9
let leak[2] = 0
let leak[3] = 10e-9
let leak[4] = 40e-9
let base = vector(5)
let index = 0
while index < 5
  let value = leak[index]
  alterparam ileak_set = $&value
  if value > 0
    alterparam lkin_set = 1
    alterparam lkout_set = 0
  else
    alterparam lkin_set = 0
    if value < 0
      alterparam lkout_set = 1
    else
      alterparam lkout_set = 0
    end
  end
  reset
  tran 1n 50.6u 0 100n
  meas tran vbase avg v(out) from=45u to=49.9u
  meas tran vtop max v(out) from=50u to=50.6u
  meas tran vcsa find v(xbench.xchannel.csa_out) at=49.9u
  let base[index] = vbase
  let peak_mv = 1e3 * (vtop - vbase)
  let leak_na = value * 1e9
  echo leakage $&leak_na nA: baseline $&vbase V, csa_out $&vcsa V, 10 fC peak $&peak_mv mV
  let index = index + 1
end
let shift_mv = 1e3 * (vecmax(base) - vecmin(base))
echo shift_mv = $&shift_mv
.endc
.end
