kohstrip supply bench: csa_out and out against vdd at 1, 10 and 30 pF
* the run folder holds corner.spice (corner.py) and core.spice, which includes the core's
* schematic or its extracted netlist
.include corner.spice
.include ../../spice/kohstrip_bias.spice
.include core.spice
.include ../../spice/kohstrip_shaper.spice
.include ../../spice/kohstrip_comp.spice
.include ../../spice/kohstrip.spice
.include ../sensor.spice
.include ../fixture.spice

* the ripple source is the supply itself, every static pin keeps its own quiet level
vvdd vdd 0 dc {vdd} ac 1
vcal_hi cal_hi 0 dc 1.0
vcal_lo cal_lo 0 dc 0.8
vvth vth 0 dc 0.7
vinj inj_drv 0 dc 0
vcsa_rst csa_rst_drv 0 dc 0
vhit_clr hit_clr_drv 0 dc {vdd}
xsensor in 0 kohstrip_sensor cdet=10p ileak=10n
xbench vdd in out vth cal_hi cal_lo inj_drv csa_rst_drv hit_clr_drv cmp hit kohstrip_bench
.nodeset v(in)=0.71 v(xbench.xchannel.csa_out)=0.9 v(xbench.xchannel.xcore.xcsa.x)=0.42 v(xbench.xchannel.xcore.xkrum.vc)=0.56
+ v(xbench.xchannel.xcore.xcsa_x)=0.42 v(xbench.xchannel.xcore.xkrum_vc)=0.56
.options method=gear reltol=1e-4 gminsteps=20

.control
set num_threads=1
save xbench.xchannel.csa_out out

foreach strip 1p 10p 30p
  alter @c.xsensor.cdet[capacitance]=$strip
  ac dec 20 10k 12meg
  let csa_db = vdb(xbench.xchannel.csa_out)
  let out_db = vdb(out)
  meas ac csa_worst max csa_db from=10k to=10meg
  meas ac out_worst max out_db from=10k to=10meg
  meas ac csa_10k find csa_db at=10k
  meas ac csa_100k find csa_db at=100k
  meas ac csa_1m find csa_db at=1meg
  meas ac csa_2m5 find csa_db at=2.5meg
  meas ac csa_10m find csa_db at=10meg
  meas ac out_100k find out_db at=100k
  meas ac out_1m find out_db at=1meg
  meas ac out_2m5 find out_db at=2.5meg
  echo strip $strip
  echo csa_worst_db = $&csa_worst
  echo out_worst_db = $&out_worst
  echo csa_db at 10k 100k 1M 2.5M 10M: $&csa_10k $&csa_100k $&csa_1m $&csa_2m5 $&csa_10m
  echo out_db at 100k 1M 2.5M: $&out_100k $&out_1m $&out_2m5
  destroy all
end
.endc
.end
