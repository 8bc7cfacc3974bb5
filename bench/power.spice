* kohstrip supply power, idle transient
.include ../spice/kohstrip.spice
.include sensor.spice
.include fixture.spice

vvdd vdd 0 dc {vdd}
vcal_hi cal_hi 0 dc 1.0
vcal_lo cal_lo 0 dc 0.8
vvth vth 0 dc 0.7
vinj inj_drv 0 dc 0
vcsa_rst csa_rst_drv 0 dc 0
vhit_clr hit_clr_drv 0 dc {vdd}
xsensor in 0 kohstrip_sensor cdet=10p ileak=10n
xbench vdd in out vth cal_hi cal_lo inj_drv csa_rst_drv hit_clr_drv cmp hit kohstrip_bench
.nodeset v(in)=0.71 v(xbench.xchannel.csa_out)=0.9 v(xbench.xchannel.xcore.xcsa.x)=0.55 v(xbench.xchannel.xcore.xkrum.vc)=0.56
+ v(xbench.xchannel.xcore.xcsa_x)=0.55 v(xbench.xchannel.xcore.xkrum_vc)=0.56

.control
set num_threads=1
save i(vvdd) v(vdd)
tran 10n 20u
meas tran idd avg i(vvdd) from=10u to=20u
meas tran vsupply avg v(vdd) from=10u to=20u
let supply_mw = -idd * vsupply * 1e3
echo supply_mw = $&supply_mw
.endc
.end
