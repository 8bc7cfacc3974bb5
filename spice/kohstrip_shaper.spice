.subckt kohstrip_shaper_inv in out vdd vss
* minimum logic inverter
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kohstrip_shaper_inv

.subckt kohstrip_shaper_tg a b en en_b vdd vss
* trim switch at 0.4 to 0.55 v, about 2 kohm against 45 ns time constants
xmn a en b vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kohstrip_shaper_tg

.subckt kohstrip_shaper_bias vdd vss vbp vbn vbp2 vbn2 vbt
* vbp is the ib_shp pin, whose 10 uA the bias block sinks
* 10 uA at gm/id 10, two 5 uA fingers as the mirror unit
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1.0 nf=2 ad=3.422 as=3.422 pd=24.76 ps=24.76

* nmos reference, 10 uA at gm/id 17 in 5 uA fingers
xmpr vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1.0 nf=2 ad=3.422 as=3.422 pd=24.76 ps=24.76
xmprc vbn vbp3 vbnc vdd sky130_fd_pr__pfet_01v8_lvt w=12.2 l=0.5 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=1.0 nf=2 ad=2.755 as=2.755 pd=20.16 ps=20.16

* nmos cascode gate, diode at the cascode density plus 0.2 v for the sinks, which leaves stage 2's
* output cascode 60 mv at ff, 85 c and 1.62 v
xmpn vbn2c vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.9 l=1.0 ad=1.711 as=1.711 pd=12.38 ps=12.38
xmpnc vbn2 vbp3 vbn2c vdd sky130_fd_pr__pfet_01v8_lvt w=6.1 l=0.5 ad=1.769 as=1.769 pd=12.78 ps=12.78
* 41 kohm, 0.2 v at 5 uA
xrn vbn2 nx vss sky130_fd_pr__res_high_po w=0.35 l=40
* 5 uA at the cascode density
xmnx nx nx vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38

* pmos cascode gate, 0.28 v below the diode, so the loads keep 50 mv at ss and -20 c with stage 1 lifted
* 5 uA at the cascode density
xmpz pz pz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.1 l=0.5 ad=1.769 as=1.769 pd=12.78 ps=12.78
* 56 kohm, 0.28 v at 5 uA
xrp pz vbp2 vss sky130_fd_pr__res_high_po w=0.35 l=55.5
* 5 uA mirror finger
xmnp vbp2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=1.0 ad=1.377 as=1.377 pd=10.08 ps=10.08

* tail cascode gate, 0.36 v below a diode at the cascode density, so the mirrors keep 0.3 v
* its current copies vbt, because vbn itself comes through a mirror cascoded from here
xmpy py py vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.2 l=0.5 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
* 36 kohm, 0.36 v at 10 uA
xry py vbp3 vss sky130_fd_pr__res_high_po w=0.35 l=35.16
xmny vbp3 vbt ytail vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xry1 ytail ry1 vss sky130_fd_pr__res_high_po w=2 l=3.69
xry2 ry1 ry2 vss sky130_fd_pr__res_high_po w=2 l=3.69
xry3 ry2 ry3 vss sky130_fd_pr__res_high_po w=2 l=3.69
xry4 ry3 ry4 vss sky130_fd_pr__res_high_po w=2 l=3.69
xry5 ry4 ry5 vss sky130_fd_pr__res_high_po w=2 l=3.69
xry6 ry5 ry6 vss sky130_fd_pr__res_high_po w=2 l=3.69
xry7 ry6 ry7 vss sky130_fd_pr__res_high_po w=2 l=3.69
xry8 ry7 ry8 vss sky130_fd_pr__res_high_po w=2 l=3.69
xry9 ry8 vss vss sky130_fd_pr__res_high_po w=2 l=3.69

* polarity tail gate, ib_pol's 10 uA from the constant-gm reference at gm/id 16, one unit of the tails
xmnt vbt vbt tail vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
* nine tail resistor units in series
xrt1 tail rt1 vss sky130_fd_pr__res_high_po w=2 l=3.69
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=2 l=3.69
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=2 l=3.69
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po w=2 l=3.69
xrt5 rt4 rt5 vss sky130_fd_pr__res_high_po w=2 l=3.69
xrt6 rt5 rt6 vss sky130_fd_pr__res_high_po w=2 l=3.69
xrt7 rt6 rt7 vss sky130_fd_pr__res_high_po w=2 l=3.69
xrt8 rt7 rt8 vss sky130_fd_pr__res_high_po w=2 l=3.69
xrt9 rt8 vss vss sky130_fd_pr__res_high_po w=2 l=3.69
.ends kohstrip_shaper_bias

.subckt kohstrip_shaper_pol vdd vss csa_out vref_k out out_ref sel sel_b vbt
* sel gives gate_a csa_out and gate_b vref_k (electrons), sel_b the reverse, so the
* selection carries no current and no switch sits in the gain ratio
* single devices rather than transmission gates: pmos on csa_out, nmos on vref_k, each on where
* its level leaves it most drive (0.79 V at least on csa_out). with a full gate on both nodes the
* operating point failed at ff and 27 c, because both nodes are held at dc by nA only
* about 1 kohm at ss and -20 c, in series with the gates only
xsap csa_out sel_b gate_a vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
xsbn vref_k sel_b gate_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xscn vref_k sel gate_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xsdp csa_out sel gate_b vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16

* degenerated pair, differential gain 2 rload / (rdeg + 2/gm), about 2.4
* the shaper takes both drains, so the common mode that the tails let through cancels
* 90 uA at gm/id 22, the density of the constant-gm core, lvt for 0.1 V more at the sources
xmna out_ref gate_a source_a vss sky130_fd_pr__nfet_01v8_lvt w=216 l=0.5 nf=24 ad=62.64 as=62.64 pd=445.92 ps=445.92
xmnb out gate_b source_b vss sky130_fd_pr__nfet_01v8_lvt w=216 l=0.5 nf=24 ad=62.64 as=62.64 pd=445.92 ps=445.92
* 90 uA tails, nine units of the vbt diode at gm/id 16, long because the sources follow vdd
* 0.8 kohm under each takes 0.07 v, which halves the tail noise and leaves 50 mv at ss
xmnta source_a vbt tail_a vss sky130_fd_pr__nfet_01v8 w=126 l=2 nf=18 ad=36.54 as=36.54 pd=262.44 ps=262.44
xmntb source_b vbt tail_b vss sky130_fd_pr__nfet_01v8 w=126 l=2 nf=18 ad=36.54 as=36.54 pd=262.44 ps=262.44
xrta tail_a vss vss sky130_fd_pr__res_high_po w=2 l=3.69
xrtb tail_b vss vss sky130_fd_pr__res_high_po w=2 l=3.69
* 5.1 kohm, i rdeg plus 2/gm is 0.55 v
* the wide poly keeps the head near the share of the shaper's units
xrdeg source_a source_b vss sky130_fd_pr__res_high_po w=2 l=30.14
* 7.58 kohm loads, 0.68 v drop
xrla vdd out_ref vss sky130_fd_pr__res_high_po w=2 l=45.4
xrlb vdd out vss sky130_fd_pr__res_high_po w=2 l=45.4

.ends kohstrip_shaper_pol

.subckt kohstrip_shaper_amp1 vdd vss inp inn out vbp vbn vbp2 vbn2
* tail cascode gate, as in the bias
xmpy py py vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.1 l=0.5 ad=1.769 as=1.769 pd=12.78 ps=12.78
* 72 kohm, 0.36 v at 5 uA
xry py vbp3 vss sky130_fd_pr__res_high_po w=0.35 l=71.25
xmny vbp3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=1.0 ad=1.377 as=1.377 pd=10.08 ps=10.08
* 160 uA tail, 32 mirror fingers
xmpt tailc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=188.8 l=1.0 nf=32 ad=54.752 as=54.752 pd=396.16 ps=396.16
xmptc tail vbp3 tailc vdd sky130_fd_pr__pfet_01v8_lvt w=195.2 l=0.5 nf=32 ad=56.608 as=56.608 pd=409.12 ps=409.12
* 80 uA at gm/id 14, 1.1 ms into the 120 kohm of stage 2 sets the loop gain at 3.5 mhz
* bulk on the tail, so that the body effect takes neither gm nor headroom
xmpa fold_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=147.0 l=0.35 nf=14 ad=42.63 as=42.63 pd=302.12 ps=302.12
xmpb fold_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=147.0 l=0.35 nf=14 ad=42.63 as=42.63 pd=302.12 ps=302.12
* 100 uA sinks at gm/id 17 for a low saturation voltage
xmnsa fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=95.0 l=1.0 nf=20 ad=27.55 as=27.55 pd=201.6 ps=201.6
xmnsb fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=95.0 l=1.0 nf=20 ad=27.55 as=27.55 pd=201.6 ps=201.6
* 20 uA cascodes at gm/id 18
xmnca mirror vbn2 fold_a vss sky130_fd_pr__nfet_01v8 w=14.0 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xmncb out vbn2 fold_b vss sky130_fd_pr__nfet_01v8 w=14.0 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
* 20 uA load mirror at gm/id 11, short for a high mirror pole
* standard threshold, because the diode side's cascode only gets the load's vgs less its vds,
* and an lvt load left it in triode at ff, 85 c and 1.62 v
xmpla load_a mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.5 nf=2 ad=3.654 as=3.654 pd=26.36 ps=26.36
xmplb load_b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.5 nf=2 ad=3.654 as=3.654 pd=26.36 ps=26.36
* 20 uA at gm/id 12
xmpca mirror vbp2 load_a vdd sky130_fd_pr__pfet_01v8_lvt w=24.4 l=0.5 nf=4 ad=7.076 as=7.076 pd=51.12 ps=51.12
xmpcb out vbp2 load_b vdd sky130_fd_pr__pfet_01v8_lvt w=24.4 l=0.5 nf=4 ad=7.076 as=7.076 pd=51.12 ps=51.12
* 450 ff for 55 degrees, the stage drives only resistors
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends kohstrip_shaper_amp1

.subckt kohstrip_shaper_amp2 vdd vss inp inn out vbp vbn vbp2 vbn2
* tail cascode gate, as in the bias
xmpy py py vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.1 l=0.5 ad=1.769 as=1.769 pd=12.78 ps=12.78
* 72 kohm, 0.36 v at 5 uA
xry py vbp3 vss sky130_fd_pr__res_high_po w=0.35 l=71.25
xmny vbp3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=1.0 ad=1.377 as=1.377 pd=10.08 ps=10.08
* 280 uA tail, 56 mirror fingers
xmpt tailc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=330.4 l=1.0 nf=56 ad=95.816 as=95.816 pd=693.28 ps=693.28
xmptc tail vbp3 tailc vdd sky130_fd_pr__pfet_01v8_lvt w=341.6 l=0.5 nf=56 ad=99.064 as=99.064 pd=716.48 ps=716.48
* 140 uA at gm/id 14, 2 ms into 0.6 pf sets the loop gain at 3.5 mhz, bulk on the tail
xmpa fold_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=257.0 l=0.35 nf=24 ad=74.53 as=74.53 pd=527.92 ps=527.92
xmpb fold_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=257.0 l=0.35 nf=24 ad=74.53 as=74.53 pd=527.92 ps=527.92
* 170 uA sinks at gm/id 17
xmnsa fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=161.5 l=1.0 nf=34 ad=46.835 as=46.835 pd=342.72 ps=342.72
xmnsb fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=161.5 l=1.0 nf=34 ad=46.835 as=46.835 pd=342.72 ps=342.72
* 30 uA cascodes at gm/id 18
xmnca mirror vbn2 fold_a vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmncb out vbn2 fold_b vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 30 uA load mirror at gm/id 11, standard threshold as in stage 1
xmpla load_a mirror vdd vdd sky130_fd_pr__pfet_01v8 w=19.0 l=0.5 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16
xmplb load_b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=19.0 l=0.5 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16
* 30 uA at gm/id 12
xmpca mirror vbp2 load_a vdd sky130_fd_pr__pfet_01v8_lvt w=36.8 l=0.5 nf=4 ad=10.672 as=10.672 pd=75.92 ps=75.92
xmpcb out vbp2 load_b vdd sky130_fd_pr__pfet_01v8_lvt w=36.8 l=0.5 nf=4 ad=10.672 as=10.672 pd=75.92 ps=75.92
.ends kohstrip_shaper_amp2

.subckt kohstrip_shaper_stage1 vdd vss in in_ref amp_out fb ref vbp vbn vbp2 vbn2 t2 t2_b t1 t1_b t0 t0_b
* amp_out and fb are one net in the shaper, the loop bench breaks it between them
* in and in_ref take the two polarity drains, so the stage amplifies their difference

* differentiator bank, c0 0.60 and binary steps of 0.114 of the bank unit, 45 ns at code 4 less the loop delay
* 503 ff
xc1f in cr sky130_fd_pr__cap_mim_m3_1 w=15.85 l=15.85
* 96, 192 and 383 ff
xc1u0 in c1u0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1u1 in c1u1 sky130_fd_pr__cap_mim_m3_1 w=9.79 l=9.79
xc1u2 in c1u2 sky130_fd_pr__cap_mim_m3_1 w=13.84 l=13.84
xs1u0 c1u0 cr t0 t0_b vdd vss kohstrip_shaper_tg
xs1u1 c1u1 cr t1 t1_b vdd vss kohstrip_shaper_tg
xs1u2 c1u2 cr t2 t2_b vdd vss kohstrip_shaper_tg
* 41 kohm, with the 7.58 kohm polarity load 48.6 kohm
xr1 cr inn vss sky130_fd_pr__res_high_po w=0.35 l=40.11

* feedback 160 kohm (four 40 kohm units), gain 3.5
xr2a fb r2a vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr2c r2b r2c vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr2d r2c inn vss sky130_fd_pr__res_high_po w=0.35 l=39.17
* 1.76 mohm to vss (eleven 160 kohm units) lifts the output's rest to 1.09 times ref. the output
* only falls on a pulse, and its n cascode needs a rest of 0.515 v for full scale at ss, 85 c and 1.62 v
xr6a inn r6a vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6b r6a r6b vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6c r6b r6c vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6d r6c r6d vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6e r6d r6e vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6f r6e r6f vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6g r6f r6g vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6h r6g r6h vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6i r6h r6i vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6j r6i r6j vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xr6k r6j vss vss sky130_fd_pr__res_high_po w=0.35 l=159.6
* 144 ff
xc2f fb inn sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47
* 27, 55 and 110 ff
xc2u0 fb c2u0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xc2u1 fb c2u1 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
xc2u2 fb c2u2 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xs2u0 c2u0 inn t0 t0_b vdd vss kohstrip_shaper_tg
xs2u1 c2u1 inn t1 t1_b vdd vss kohstrip_shaper_tg
xs2u2 c2u2 inn t2 t2_b vdd vss kohstrip_shaper_tg

* matched network on the non-inverting side, returned to ref
xd1f in_ref cr_ref sky130_fd_pr__cap_mim_m3_1 w=15.85 l=15.85
xr1u0 in_ref r1u0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xr1u1 in_ref r1u1 sky130_fd_pr__cap_mim_m3_1 w=9.79 l=9.79
xr1u2 in_ref r1u2 sky130_fd_pr__cap_mim_m3_1 w=13.84 l=13.84
xt1u0 r1u0 cr_ref t0 t0_b vdd vss kohstrip_shaper_tg
xt1u1 r1u1 cr_ref t1 t1_b vdd vss kohstrip_shaper_tg
xt1u2 r1u2 cr_ref t2 t2_b vdd vss kohstrip_shaper_tg
xq1 cr_ref inp vss sky130_fd_pr__res_high_po w=0.35 l=40.11

xq2a ref q2a vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xq2b q2a q2b vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xq2c q2b q2c vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xq2d q2c inp vss sky130_fd_pr__res_high_po w=0.35 l=39.17
* r6 again, returned to ref, where it carries no current
xq6a inp q6a vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6b q6a q6b vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6c q6b q6c vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6d q6c q6d vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6e q6d q6e vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6f q6e q6f vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6g q6f q6g vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6h q6g q6h vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6i q6h q6i vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6j q6i q6j vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xq6k q6j ref vss sky130_fd_pr__res_high_po w=0.35 l=159.6
xd2f ref inp sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47
xq2u0 ref r2u0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xq2u1 ref r2u1 sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
xq2u2 ref r2u2 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xt2u0 r2u0 inp t0 t0_b vdd vss kohstrip_shaper_tg
xt2u1 r2u1 inp t1 t1_b vdd vss kohstrip_shaper_tg
xt2u2 r2u2 inp t2 t2_b vdd vss kohstrip_shaper_tg

xamp vdd vss inp inn amp_out vbp vbn vbp2 vbn2 kohstrip_shaper_amp1
.ends kohstrip_shaper_stage1

.subckt kohstrip_shaper_stage2 vdd vss in amp_out fb ref vbp vbn vbp2 vbn2 t2 t2_b t1 t1_b t0 t0_b
* amp_out and fb as in stage 1
* input 110 kohm (three units), 8% above a gain of 4 for the csa rise in the channel and the lift
xr3a in r3a vss sky130_fd_pr__res_high_po w=0.35 l=35.96
xr3b r3a r3b vss sky130_fd_pr__res_high_po w=0.35 l=35.96
xr3c r3b inn vss sky130_fd_pr__res_high_po w=0.35 l=35.96

* 258 kohm to vss carries r3's current from stage 1's rest, so out rests at vref_out
* six units and a 37.6 kohm piece, for taps at 8 and 10.5 and stage 1's lift
xr5a inn r5a vss sky130_fd_pr__res_high_po w=0.35 l=35.96
xr5b r5a r5b vss sky130_fd_pr__res_high_po w=0.35 l=35.96
xr5c r5b r5c vss sky130_fd_pr__res_high_po w=0.35 l=35.96
xr5d r5c r5d vss sky130_fd_pr__res_high_po w=0.35 l=35.96
xr5e r5d r5e vss sky130_fd_pr__res_high_po w=0.35 l=35.96
xr5f r5e r5f vss sky130_fd_pr__res_high_po w=0.35 l=35.96
xr5g r5f vss vss sky130_fd_pr__res_high_po w=0.35 l=36.72

* feedback 480 kohm (twelve units), gain 4
xr4a fb r4a vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4b r4a r4b vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4c r4b r4c vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4d r4c r4d vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4e r4d r4e vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4f r4e r4f vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4g r4f r4g vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4h r4g r4h vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4i r4h r4i vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4j r4i r4j vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4k r4j r4k vss sky130_fd_pr__res_high_po w=0.35 l=39.17
xr4l r4k inn vss sky130_fd_pr__res_high_po w=0.35 l=39.17
* 48 ff
xc4f fb inn sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
* 9, 18 and 36 ff
xc4u0 fb c4u0 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13
xc4u1 fb c4u1 sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
xc4u2 fb c4u2 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27
xs4u0 c4u0 inn t0 t0_b vdd vss kohstrip_shaper_tg
xs4u1 c4u1 inn t1 t1_b vdd vss kohstrip_shaper_tg
xs4u2 c4u2 inn t2 t2_b vdd vss kohstrip_shaper_tg

xamp vdd vss ref inn amp_out vbp vbn vbp2 vbn2 kohstrip_shaper_amp2
.ends kohstrip_shaper_stage2

.subckt kohstrip_shaper vdd vss csa_out vref_k out pol tpk2 tpk1 tpk0 vref_sh vref_out ib_shp ib_pol
* input buffers
xipol pol pol_b vdd vss kohstrip_shaper_inv
xipol2 pol_b pol_t vdd vss kohstrip_shaper_inv
xit2 tpk2 t2_b vdd vss kohstrip_shaper_inv
xit2b t2_b t2 vdd vss kohstrip_shaper_inv
xit1 tpk1 t1_b vdd vss kohstrip_shaper_inv
xit1b t1_b t1 vdd vss kohstrip_shaper_inv
xit0 tpk0 t0_b vdd vss kohstrip_shaper_inv
xit0b t0_b t0 vdd vss kohstrip_shaper_inv

xbias vdd vss ib_shp vbn vbp2 vbn2 ib_pol kohstrip_shaper_bias
xpol vdd vss csa_out vref_k pol_out pol_ref pol_b pol_t ib_pol kohstrip_shaper_pol
xs1 vdd vss pol_out pol_ref sh1 sh1 vref_sh ib_shp vbn vbp2 vbn2 t2 t2_b t1 t1_b t0 t0_b kohstrip_shaper_stage1
xs2 vdd vss sh1 out out vref_out ib_shp vbn vbp2 vbn2 t2 t2_b t1 t1_b t0 t0_b kohstrip_shaper_stage2
.ends kohstrip_shaper
