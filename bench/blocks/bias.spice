kohstrip_bias block testbench: sunk currents, references, start-up and the constant-gm loop's return ratio
* the run folder holds corner.spice: the kit's models of one corner with its .temp and vdd, as signoff's header

.control
set ngbehavior=hsa
set num_threads=1
.endc

.include corner.spice
.include ../../spice/kohstrip_bias.spice


* outputs held at one voltage, each through its own ammeter
vdd vdd 0 {vdd}
iref vdd iref 10u
vhold hold 0 0.5
vacsa ib_csa hold 0
vashp ib_shp shp_hold 0
xdhold shp_hold shp_hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1.0 nf=2 ad=3.422 as=3.422 pd=24.76 ps=24.76
vacmp ib_cmp hold 0
vakrum ib_krum hold 0
vavss vss 0 0
vapol ib_pol pol_hold 0
xdpol pol_hold pol_hold vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xbias vdd vss iref ib_csa ib_krum ib_shp ib_pol ib_cmp vref_k vref_sh vref_out kohstrip_bias

* constant-gm loop opened between the pmos diode and the gates it drives, two injections
xloop vdd 0 loop_out loop_pol loop_drive loop_sense kohstrip_bias_cgm
xdlpol loop_pol loop_pol 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdloop loop_out loop_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1.0 nf=2 ad=3.422 as=3.422 pd=24.76 ps=24.76
vloop loop_sense loop_drive dc 0 ac 0
iloop 0 loop_sense dc 0 ac 0

* supply ramp of 10 us with iref already present, pmos diode loads as in the blocks
vramp vdd_ramp 0 dc {vdd} pwl(0 0 10u {vdd})
vrail rail 0 {vdd}
iref_ramp rail iref_ramp 10u
vrcsa csa_load ramp_csa 0
vrshp shp_load ramp_shp 0
vrcmp cmp_load ramp_cmp 0
vrkrum krum_load ramp_krum 0
xdcsa csa_load csa_load vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdshp shp_load shp_load vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcmp cmp_load cmp_load vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdkrum krum_load krum_load vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload_k ramp_k 0 0.1p
cload_sh ramp_sh 0 0.1p
cload_out ramp_out 0 0.1p
vrpol ramp_pol pol_load 0
xdrpol pol_load pol_load 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xramp vdd_ramp 0 iref_ramp ramp_csa ramp_krum ramp_shp ramp_pol ramp_cmp ramp_k ramp_sh ramp_out kohstrip_bias

.control
dc vhold 0.5 1.3 0.8
let ib_csa_low_ua = -i(vacsa)[0] * 1e6
let ib_csa_high_ua = -i(vacsa)[1] * 1e6
let ib_shp_low_ua = -i(vashp)[0] * 1e6
let ib_shp_high_ua = -i(vashp)[1] * 1e6
let ib_pol_low_ua = i(vapol)[0] * 1e6
let ib_pol_high_ua = i(vapol)[1] * 1e6
let ib_cmp_low_ua = -i(vacmp)[0] * 1e6
let ib_cmp_high_ua = -i(vacmp)[1] * 1e6
let ib_krum_low_ua = -i(vakrum)[0] * 1e6
let ib_krum_high_ua = -i(vakrum)[1] * 1e6
let vref_k_v = v(vref_k)[0]
let vref_sh_v = v(vref_sh)[0]
let vref_out_v = v(vref_out)[0]
let total_ua = i(vavss)[0] * 1e6
echo "ib_csa_low_ua = $&ib_csa_low_ua"
echo "ib_csa_high_ua = $&ib_csa_high_ua"
echo "ib_shp_low_ua = $&ib_shp_low_ua"
echo "ib_shp_high_ua = $&ib_shp_high_ua"
echo "ib_pol_low_ua = $&ib_pol_low_ua"
echo "ib_pol_high_ua = $&ib_pol_high_ua"
echo "ib_cmp_low_ua = $&ib_cmp_low_ua"
echo "ib_cmp_high_ua = $&ib_cmp_high_ua"
echo "ib_krum_low_ua = $&ib_krum_low_ua"
echo "ib_krum_high_ua = $&ib_krum_high_ua"
echo "vref_k_v = $&vref_k_v"
echo "vref_sh_v = $&vref_sh_v"
echo "vref_out_v = $&vref_out_v"
echo "total_ua = $&total_ua"

* the loop at dc, 1 Hz: a return ratio of a positive-feedback loop, negative and above -1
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
echo "return_ratio = $&return_ratio"
alter iloop acmag=0

* settled values of the ramped copy at full supply
op
let k_final = v(ramp_k)
let sh_final = v(ramp_sh)
let out_final = v(ramp_out)
let csa_final = i(vrcsa)
let shp_final = i(vrshp)
let cmp_final = i(vrcmp)
let krum_final = i(vrkrum)
set settled = $curplot

* settled once every reference is within 1 mV and every current within 1 %
save v(ramp_k) v(ramp_sh) v(ramp_out) i(vrcsa) i(vrshp) i(vrcmp) i(vrkrum)
tran 20n 200u 0 50n
let e1 = abs(v(ramp_k) - {$settled}.k_final) / 1e-3
let e2 = abs(v(ramp_sh) - {$settled}.sh_final) / 1e-3
let e3 = abs(v(ramp_out) - {$settled}.out_final) / 1e-3
let e4 = abs(i(vrcsa) / {$settled}.csa_final - 1) / 0.01
let e5 = abs(i(vrshp) / {$settled}.shp_final - 1) / 0.01
let e6 = abs(i(vrcmp) / {$settled}.cmp_final - 1) / 0.01
let e7 = abs(i(vrkrum) / {$settled}.krum_final - 1) / 0.01
let m1 = (e1 + e2 + abs(e1 - e2)) / 2
let m2 = (e3 + e4 + abs(e3 - e4)) / 2
let m3 = (e5 + e6 + abs(e5 - e6)) / 2
let m4 = (m1 + m2 + abs(m1 - m2)) / 2
let m5 = (m3 + e7 + abs(m3 - e7)) / 2
let error = (m4 + m5 + abs(m4 - m5)) / 2
meas tran settle when error=1 fall=last
let settle_us = settle * 1e6
* the constant-gm output leaves zero current once the supply is up
let half = {$settled}.shp_final / 2
meas tran cgm_start when i(vrshp)=$&half rise=1
let cgm_start_us = cgm_start * 1e6
let end_error = error[length(error) - 1]
echo "settle_us = $&settle_us"
echo "cgm_start_us = $&cgm_start_us"
echo "settle_end_error = $&end_error"
.endc
.end
