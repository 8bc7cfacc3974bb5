.subckt kohstrip_bias_cgm vdd vss ib_shp ib_pol pgate pgate_mirror
* pgate is the diode side of the pmos mirror and pgate_mirror the gates it drives; the
* channel joins them, the bias bench opens the loop there to measure its return ratio

* pmos mirror, cascoded so that the loop current holds from 1.62 to 1.98 V
* 5 uA units, long for matching
xmp1 sp1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=3.48 as=3.48 pd=27.16 ps=27.16
xmp1c pgate pcasc sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=27.16 ps=27.16
* pmos cascode gate 0.14 v (25 kohm) below pgate, on the diode branch's own current
* xmp1's vds is this drop plus vgs(xmp1) - vgs(xmp1c), so it tracks both devices. a separate diode
* left xmp1c in triode at ff, 85 c and 1.62 v, and the branch that fed it formed a second loop that
* gmin stepping could not solve
xrc pgate pcasc vss sky130_fd_pr__res_high_po w=0.35 l=24
xmp2 sp2 pgate_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=3.48 as=3.48 pd=27.16 ps=27.16
xmp2c ngate pcasc sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=27.16 ps=27.16

* nmos core, 1 and 4 units of 64 um at gm/id 23, near the density of the polarity pair
* both cascoded, so the two units see nearly the same vds and the loop has no offset
xmn1 sn1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=136.64 ps=136.64
xmn1c ngate ncasc sn1 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=136.64 ps=136.64
xmn2 sn2 ngate source vss sky130_fd_pr__nfet_01v8_lvt w=256 l=2 nf=32 ad=74.24 as=74.24 pd=546.56 ps=546.56
xmn2c pcasc ncasc sn2 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=0.5 nf=32 ad=74.24 as=74.24 pd=546.56 ps=546.56
* about 1.3 vt ln 4 across the poly sets the current, so gm times the poly resistance holds;
* with res_high_po's tc1 of 0.51e-3 per K the current rises about 12% from 27 to 85 C
* wide poly keeps the head's share, which has no temperature coefficient, near that of the shaper's units
xrs source vss vss sky130_fd_pr__res_high_po w=2 l=56.6

* nmos cascode gate, one unit
xmp3 sp3 pgate_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=2 ad=3.48 as=3.48 pd=27.16 ps=27.16
xmp3c ncasc pcasc sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=27.16 ps=27.16
* narrow, about 0.2 V above the core gate
xmnd ncasc ncasc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* with no loop current sense is pulled high and the injector drives pgate into ngate; once
* ngate rises the sense device holds the injector off
xmsp1 sense vss spu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp2 spu1 vss spu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp3 spu2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn sense ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsi pgate sense ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 10 uA into the shaper's pmos diode and 10 uA into the polarity tails' diode
xmpo spo pgate_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=54.32 ps=54.32
xmpoc ib_pol pcasc spo vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=54.32 ps=54.32
xmno sno ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 ad=37.12 as=37.12 pd=273.28 ps=273.28
xmnoc ib_shp ncasc sno vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.5 nf=16 ad=37.12 as=37.12 pd=273.28 ps=273.28
.ends kohstrip_bias_cgm

.subckt kohstrip_bias vdd vss iref ib_csa ib_krum ib_shp ib_pol ib_cmp vref_k vref_sh vref_out

* constant-gm reference for the shaper
xcgm vdd vss ib_shp ib_pol pgate pgate kohstrip_bias_cgm

* reference branch
* iref is forced into the diode, so the branch has one operating point and needs no start-up circuit
* 19 kOhm puts the cascode gate 0.19 V above the mirror gate, so every mirror runs at about 0.16 V vds
xrbias iref gate vss sky130_fd_pr__res_high_po w=1 l=58
* 10 units of 1 uA, cascode unit at gm/id 20 for a low vdsat
xmcref gate iref sref vss sky130_fd_pr__nfet_01v8 w=23 l=1 nf=10 ad=6.67 as=6.67 pd=46.58 ps=46.58
* 10 units of 1 uA, mirror unit at gm/id 18, long for matching and output resistance
xmref sref gate vss vss sky130_fd_pr__nfet_01v8 w=44 l=4 nf=10 ad=12.76 as=12.76 pd=88.58 ps=88.58

* gate line filters
* 540 kOhm and 1.8 pF plus the gates, near 50 kHz
xrgate gate gate_filtered vss sky130_fd_pr__res_high_po w=0.35 l=540
xcgate gate_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrcasc iref casc_filtered vss sky130_fd_pr__res_high_po w=0.35 l=540
xccasc casc_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output mirrors
* units equal to the reference ones, cascode compliance near 0.25 V
* 10 uA
xmccsa ib_csa casc_filtered scsa vss sky130_fd_pr__nfet_01v8 w=23 l=1 nf=10 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmocsa scsa gate_filtered vss vss sky130_fd_pr__nfet_01v8 w=44 l=4 nf=10 ad=12.76 as=12.76 pd=88.58 ps=88.58
* 5 uA
xmccmp ib_cmp casc_filtered scmp vss sky130_fd_pr__nfet_01v8 w=11.5 l=1 nf=5 ad=3.33 as=3.33 pd=23.58 ps=23.58
xmocmp scmp gate_filtered vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 nf=5 ad=6.38 as=6.38 pd=44.58 ps=44.58
* 1 uA
xmckrum ib_krum casc_filtered skrum vss sky130_fd_pr__nfet_01v8 w=2.3 l=1 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
xmokrum skrum gate_filtered vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=4 nf=1 ad=1.28 as=1.28 pd=9.38 ps=9.38

* reference ladder
* 36 equal units of 1.72 kOhm, 29 uA, taps at 8, 10.5 and 19 units from vss
* low, because every filter capacitor now charges from the taps at power-up. with 6.9 kohm units
* and the filter capacitors shorted onto the taps, the taps were still 1.5% low 20 us after the ramp
* 10.5 keeps vref_sh at 0.58 V at 1.98 V, under the 0.6 V that the lvt pair of stage 1 needs
xrl1 ladder1 vss vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl2 ladder2 ladder1 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl3 ladder3 ladder2 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl4 ladder4 ladder3 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl5 ladder5 ladder4 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl6 ladder6 ladder5 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl7 ladder7 ladder6 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl8 ladder8 ladder7 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl9 ladder9 ladder8 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl10 ladder10 ladder9 vss sky130_fd_pr__res_high_po w=2 l=9.36
* the eleventh unit in two halves, each with its own head
xrl11a ladder11 ladder10h vss sky130_fd_pr__res_high_po w=2 l=4.06
xrl11b ladder10h ladder10 vss sky130_fd_pr__res_high_po w=2 l=4.06
xrl12 ladder12 ladder11 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl13 ladder13 ladder12 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl14 ladder14 ladder13 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl15 ladder15 ladder14 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl16 ladder16 ladder15 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl17 ladder17 ladder16 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl18 ladder18 ladder17 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl19 ladder19 ladder18 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl20 ladder20 ladder19 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl21 ladder21 ladder20 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl22 ladder22 ladder21 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl23 ladder23 ladder22 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl24 ladder24 ladder23 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl25 ladder25 ladder24 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl26 ladder26 ladder25 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl27 ladder27 ladder26 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl28 ladder28 ladder27 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl29 ladder29 ladder28 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl30 ladder30 ladder29 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl31 ladder31 ladder30 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl32 ladder32 ladder31 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl33 ladder33 ladder32 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl34 ladder34 ladder33 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl35 ladder35 ladder34 vss sky130_fd_pr__res_high_po w=2 l=9.36
xrl36 vdd ladder35 vss sky130_fd_pr__res_high_po w=2 l=9.36

* reference filters
* every filter capacitor goes to vss, because each stage that takes a reference is referred to vss
* above the filter corner. a capacitor split towards vdd in the ladder ratio passed that ratio of any
* ripple straight to the shaper
* vref_out and vref_sh share one time constant, 50 kOhm and 27 pF (near 90 kHz), so that below it
* their ladder ratios still cancel at out as they do at dc (stage 2 takes vref_out seven times and
* vref_sh about 4.6 times over)
* vref_sh takes 50 kOhm only: stage 2 passes its dc to out four times over, and stage 1's reference
* network draws nA from it whenever csa_out moves (2 MOhm held out 14 mV off for 100 us as csa_out
* crept to vref_k after start-up, and 40 mV off 10 us after a reset)
xrfout ladder8 vref_out vss sky130_fd_pr__res_high_po w=0.35 l=50
xcfout vref_out vss sky130_fd_pr__cap_mim_m3_1 w=80 l=168.3
xrfsh ladder10h vref_sh vss sky130_fd_pr__res_high_po w=0.35 l=50
xcfsh vref_sh vss sky130_fd_pr__cap_mim_m3_1 w=80 l=168.3
* 200 kOhm only: the unselected cf plates park on vref_k, and at ff and 85 c their off switches leak
* 0.2 uA from csa_out, which through 2 MOhm lifted vref_k out of the Krummenacher's range and latched csa_out high
xrfk ladder19 vref_k vss sky130_fd_pr__res_high_po w=0.35 l=200
* 5.8 us with the ladder, so it settles within the 20 us of csa_rst after power-up
xcfk vref_k vss sky130_fd_pr__cap_mim_m3_1 w=80 l=168.3
.ends kohstrip_bias
