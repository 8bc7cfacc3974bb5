* kohstrip csa_rst release: output and baseline 10 us later, when the trim logic injects its first charge
.include ../spice/kohstrip.spice
.include sensor.spice
.include fixture.spice

.param ifb=0
vvdd vdd 0 dc {vdd}
vcal_hi cal_hi 0 dc 1.0
vcal_lo cal_lo 0 dc 0.8
vvth vth 0 dc 0.7
vinj inj_drv 0 dc 0
vcsa_rst csa_rst_drv 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
vhit_clr hit_clr_drv 0 dc {vdd}
xsensor in 0 kohstrip_sensor cdet=10p ileak=10n
xbench vdd in out vth cal_hi cal_lo inj_drv csa_rst_drv hit_clr_drv cmp hit kohstrip_bench ifb={ifb}
.nodeset v(in)=0.71 v(xbench.xchannel.csa_out)=0.9 v(xbench.xchannel.xcore.xcsa.x)=0.55 v(xbench.xchannel.xcore.xkrum.vc)=0.56
+ v(xbench.xchannel.xcore.xcsa_x)=0.55 v(xbench.xchannel.xcore.xkrum_vc)=0.56

.control
set num_threads=1
save v(out) v(xbench.xchannel.csa_out)
tran 2n 12.2u 0 2n
meas tran out_before avg v(out) from=0.5u to=0.9u
meas tran csa_before avg v(xbench.xchannel.csa_out) from=0.5u to=0.9u
meas tran out_after find v(out) at=12u
meas tran csa_after find v(xbench.xchannel.csa_out) at=12u
let out_shift_mv = 1e3 * abs(out_after - out_before)
let csa_error_mv = 1e3 * abs(csa_after - csa_before)
echo out_shift_mv = $&out_shift_mv
echo csa_error_mv = $&csa_error_mv
.endc
.end
