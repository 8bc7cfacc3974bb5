* kohstrip start-up: 10 us supply ramp with iref present and csa_rst held 20 us after it
.include ../spice/kohstrip.spice
.include sensor.spice
.include fixture.spice

.param ileak=40n
vvdd vdd 0 pwl(0 0 10u {vdd})
vcal_hi cal_hi 0 dc 1.0
vcal_lo cal_lo 0 dc 0.8
vvth vth 0 dc 0.7
vinj inj_drv 0 dc 0
vcsa_rst csa_rst_drv 0 pwl(0 0 10u {vdd} 30u {vdd} 30.001u 0)
vhit_clr hit_clr_drv 0 pwl(0 0 10u {vdd})
xsensor in 0 kohstrip_sensor cdet=10p ileak={ileak}
xbench vdd in out vth cal_hi cal_lo inj_drv csa_rst_drv hit_clr_drv cmp hit kohstrip_bench
+ lkin={ileak > 0 ? 1 : 0} lkout={ileak < 0 ? 1 : 0}

* a copy of the constant-gm loop, opened for its return ratio
vloop_supply loop_vdd 0 dc {vdd}
xloop loop_vdd 0 loop_out loop_pol loop_drive loop_sense kohstrip_bias_cgm
xdlpol loop_pol loop_pol 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdloop loop_out loop_out loop_vdd loop_vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1.0 nf=2 ad=3.422 as=3.422 pd=24.76 ps=24.76
vloop loop_sense loop_drive dc 0 ac 0
iloop 0 loop_sense dc 0 ac 0

.control
set num_threads=1

* return ratio at dc, negative for this positive-feedback loop
alter vloop acmag=1
ac lin 1 1 1
let vfirst = v(loop_sense)
let ifirst = i(vloop)
set first = $curplot
alter vloop acmag=0
alter iloop acmag=1
ac lin 1 1 1
let vsecond = v(loop_sense)
let isecond = i(vloop)
let vfirst = {$first}.vfirst
let ifirst = {$first}.ifirst
let ratio = -1/(1 - 1/(2*(ifirst*vsecond - vfirst*isecond) + vfirst + isecond))
let return_ratio = real(ratio)
echo cgm_return_ratio = $&return_ratio
alter iloop acmag=0
destroy all

save v(out) v(xbench.xchannel.csa_out) @m.xbench.xchannel.xbias.xcgm.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
tran 50n 800u 0 200n uic
meas tran out_final avg v(out) from=780u to=800u
let out_error = abs(v(out) - out_final)
let csa_inside = (v(xbench.xchannel.csa_out) gt 0.5) and (v(xbench.xchannel.csa_out) lt 1.25)
meas tran t_out when out_error=2m cross=last
meas tran t_csa when csa_inside=0.5 cross=last
meas tran csa_final find v(xbench.xchannel.csa_out) at=800u
let settle_us = 1e6 * (t_out gt t_csa ? t_out : t_csa)
echo out_final_v = $&out_final
echo csa_final_v = $&csa_final
echo settle_us = $&settle_us

* the shaper's current from the constant-gm reference leaves zero during the ramp
let cgm_current = @m.xbench.xchannel.xbias.xcgm.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran cgm_final avg cgm_current from=780u to=800u
let cgm_half = cgm_final / 2
meas tran cgm_start when cgm_current=$&cgm_half rise=1
let cgm_start_us = cgm_start * 1e6
let cgm_final_ua = cgm_final * 1e6
echo cgm_final_ua = $&cgm_final_ua
echo cgm_start_us = $&cgm_start_us
.endc
.end
