* kohstrip supply rejection: ripple on vdd to out at rest, and a 10 mV supply step
.include ../spice/kohstrip.spice
.include sensor.spice
.include fixture.spice

.param cdet=10p
vvdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 3u {vdd} 3.01u {vdd + 10m})
vcal_hi cal_hi 0 dc 1.0
vcal_lo cal_lo 0 dc 0.8
vvth vth 0 dc 0.7
vinj inj_drv 0 dc 0
vcsa_rst csa_rst_drv 0 dc 0
vhit_clr hit_clr_drv 0 dc {vdd}
xsensor in 0 kohstrip_sensor cdet={cdet} ileak=10n
xbench vdd in out vth cal_hi cal_lo inj_drv csa_rst_drv hit_clr_drv cmp hit kohstrip_bench
.nodeset v(in)=0.71 v(xbench.xchannel.csa_out)=0.9 v(xbench.xchannel.xcore.xcsa.x)=0.55 v(xbench.xchannel.xcore.xkrum.vc)=0.56
+ v(xbench.xchannel.xcore.xcsa_x)=0.55 v(xbench.xchannel.xcore.xkrum_vc)=0.56

.control
set num_threads=1

* logic highs ride on vdd
* the fixture drives its static pins from sources of their own, so the pins that sit at vdd
* (trim3, tpk2, lk_in_en, hit_clr at the default codes) get the ripple too
alter v.xbench.vtrim3 acmag=1
alter v.xbench.vtpk2 acmag=1
alter v.xbench.vlk_in acmag=1
alter vhit_clr acmag=1

* ripple from 10 khz to 10 mhz
save v(out) v(xbench.xchannel.csa_out)
ac dec 20 10k 10Meg
let out_db = vdb(out)
let csa_db = vdb(xbench.xchannel.csa_out)
let points = length(out_db)
let out_vdd_db = out_db[0]
let out_vdd_hz = real(frequency[0])
let csa_out_vdd_db = csa_db[0]
let index = 1
while index < points
  if out_db[index] > out_vdd_db
    let out_vdd_db = out_db[index]
    let out_vdd_hz = real(frequency[index])
  end
  if csa_db[index] > csa_out_vdd_db
    let csa_out_vdd_db = csa_db[index]
  end
  let index = index + 1
end

* input-referred at the trimmed gain of 30 mV/fC, taken on the peak of the ripple at out
let out_e_per_mv = 10^(out_vdd_db / 20) * 1e-3 / 30e-3 / 1.602176634e-4
echo out_vdd_db = $&out_vdd_db
echo out_vdd_hz = $&out_vdd_hz
echo out_e_per_mv = $&out_e_per_mv
echo csa_out_vdd_db = $&csa_out_vdd_db
destroy all

* 10 mv supply step
* the static pins keep their level here, which a 10 mV step cannot switch
* a 10 ns largest step moved the excursion by 0.03 mV of 4.9 mV at tt and 10 pF
save v(out)
tran 2n 13u 0 10n
meas tran out_before avg v(out) from=2u to=3u
let out_swing = abs(v(out) - out_before)
meas tran step_peak max out_swing from=3u to=13u
let step_excursion_mv = 1e3 * step_peak
echo step_excursion_mv = $&step_excursion_mv
.endc
.end
