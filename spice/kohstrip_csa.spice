.subckt kohstrip_csa vdd vss in csa_out fb vref_k cal_hi cal_lo inj csa_rst trim3 trim2 trim1 trim0 ib_csa

* bias from ib_csa
* 10 uA at gm/id 8, one finger of the source
xpref ib_csa ib_csa s_ref vdd sky130_fd_pr__pfet_01v8_lvt w=6.2 l=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
* 25 kohm, the same 0.25 V drop as the source
xrref vdd s_ref vss sky130_fd_pr__res_high_po w=0.5 l=37.17
* 10 uA copy into the nmos diode that the other branches mirror
xpnb vbn ib_csa s_nb vdd sky130_fd_pr__pfet_01v8_lvt w=6.2 l=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
xrnb vdd s_nb vss sky130_fd_pr__res_high_po w=0.5 l=37.17
* gm/id 12, undegenerated, so its copies need only 0.15 V
xnbd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* load reference, 10 uA at gm/id 12 with a 0.1 V drop, which leaves xmpc 50 mV more at 1.62 V
xncl vbl vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xpld vbl vbl s_pld vdd sky130_fd_pr__pfet_01v8_lvt w=46.3 l=2 ad=13.427 as=13.427 pd=93.18 ps=93.18
xrpld vdd s_pld vss sky130_fd_pr__res_high_po w=0.5 l=14.09
* 10 uA from the load reference, its low vdsat keeps it saturated below vcasn
xpcn vcasn vbl s_cn vdd sky130_fd_pr__pfet_01v8_lvt w=46.3 l=2 ad=13.427 as=13.427 pd=93.18 ps=93.18
xrcn vdd s_cn vss sky130_fd_pr__res_high_po w=0.5 l=14.09
* cascode density at 10 uA, so the cascode node follows rncd
xncd vcasn vcasn s_ncd vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 40 kohm sets the cascode node near 0.4 V, which leaves the input device 0.25 V of margin
xrncd_0 s_ncd rncd_1 vss sky130_fd_pr__res_high_po w=0.5 l=30.12
xrncd_1 rncd_1 vss vss sky130_fd_pr__res_high_po w=0.5 l=30.12
* 10 uA into the pmos cascode diode
xncp vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* pmos cascode density at 10 uA
xpcd vcasp vcasp s_pcd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 34 kohm puts the load drain 0.34 V below vdd, 0.24 V across the load source
xrpcd_0 vdd rpcd_1 vss sky130_fd_pr__res_high_po w=0.5 l=24.86
xrpcd_1 rpcd_1 s_pcd vss sky130_fd_pr__res_high_po w=0.5 l=24.86
* 10 uA into the source cascode diode
xncs vcass vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* source cascode density at 10 uA
xpsd vcass vcass s_psd vdd sky130_fd_pr__pfet_01v8_lvt w=3.33 l=0.35 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
* 62 kohm holds the source drain 0.62 V below vdd, 0.37 V across the source
xrpsd_0 vdd rpsd_1 vss sky130_fd_pr__res_high_po w=0.5 l=30.5
xrpsd_1 rpsd_1 rpsd_2 vss sky130_fd_pr__res_high_po w=0.5 l=30.5
xrpsd_2 rpsd_2 s_psd vss sky130_fd_pr__res_high_po w=0.5 l=30.5

* source gate filter
* 0.93 Mohm and 20 pF, 8 kHz. the source copies the reference 90 times into the cascode node,
* so without it the bias mirror noise was 11 mV rms at out, three times the csa's own
xrfilt_0 ib_csa rfilt_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_1 rfilt_1 rfilt_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_2 rfilt_2 rfilt_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_3 rfilt_3 rfilt_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_4 rfilt_4 rfilt_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_5 rfilt_5 rfilt_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_6 rfilt_6 rfilt_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_7 rfilt_7 rfilt_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_8 rfilt_8 rfilt_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_9 rfilt_9 rfilt_10 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_10 rfilt_10 rfilt_11 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_11 rfilt_11 rfilt_12 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_12 rfilt_12 rfilt_13 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_13 rfilt_13 rfilt_14 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_14 rfilt_14 rfilt_15 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_15 rfilt_15 rfilt_16 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_16 rfilt_16 rfilt_17 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_17 rfilt_17 rfilt_18 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_18 rfilt_18 rfilt_19 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_19 rfilt_19 rfilt_20 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfilt_20 rfilt_20 vbp_filt vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xcfilt_0 vbp_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5
xcfilt_1 vbp_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5
xcfilt_2 vbp_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5
xcfilt_3 vbp_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5
* load and cascode gate filters, 0.93 Mohm and 5 pF, 34 kHz, for the same mirror noise
xrfl_0 vbl rfl_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_1 rfl_1 rfl_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_2 rfl_2 rfl_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_3 rfl_3 rfl_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_4 rfl_4 rfl_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_5 rfl_5 rfl_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_6 rfl_6 rfl_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_7 rfl_7 rfl_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_8 rfl_8 rfl_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_9 rfl_9 rfl_10 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_10 rfl_10 rfl_11 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_11 rfl_11 rfl_12 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_12 rfl_12 rfl_13 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_13 rfl_13 rfl_14 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_14 rfl_14 rfl_15 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_15 rfl_15 rfl_16 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_16 rfl_16 rfl_17 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_17 rfl_17 rfl_18 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_18 rfl_18 rfl_19 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_19 rfl_19 rfl_20 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfl_20 rfl_20 vbl_filt vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xcfl vbl_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5
xrfcn_0 vcasn rfcn_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_1 rfcn_1 rfcn_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_2 rfcn_2 rfcn_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_3 rfcn_3 rfcn_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_4 rfcn_4 rfcn_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_5 rfcn_5 rfcn_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_6 rfcn_6 rfcn_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_7 rfcn_7 rfcn_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_8 rfcn_8 rfcn_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_9 rfcn_9 rfcn_10 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_10 rfcn_10 rfcn_11 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_11 rfcn_11 rfcn_12 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_12 rfcn_12 rfcn_13 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_13 rfcn_13 rfcn_14 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_14 rfcn_14 rfcn_15 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_15 rfcn_15 rfcn_16 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_16 rfcn_16 rfcn_17 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_17 rfcn_17 rfcn_18 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_18 rfcn_18 rfcn_19 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_19 rfcn_19 rfcn_20 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcn_20 rfcn_20 vcasn_filt vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xcfcn vcasn_filt vss sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5
xrfcp_0 vcasp rfcp_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_1 rfcp_1 rfcp_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_2 rfcp_2 rfcp_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_3 rfcp_3 rfcp_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_4 rfcp_4 rfcp_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_5 rfcp_5 rfcp_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_6 rfcp_6 rfcp_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_7 rfcp_7 rfcp_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_8 rfcp_8 rfcp_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_9 rfcp_9 rfcp_10 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_10 rfcp_10 rfcp_11 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_11 rfcp_11 rfcp_12 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_12 rfcp_12 rfcp_13 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_13 rfcp_13 rfcp_14 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_14 rfcp_14 rfcp_15 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_15 rfcp_15 rfcp_16 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_16 rfcp_16 rfcp_17 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_17 rfcp_17 rfcp_18 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_18 rfcp_18 rfcp_19 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_19 rfcp_19 rfcp_20 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcp_20 rfcp_20 vcasp_filt vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xcfcp vcasp_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5
* source cascode gate filter as the load's. the source drain follows this gate, and any error
* of it across the source reaches x
xrfcs_0 vcass rfcs_1 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_1 rfcs_1 rfcs_2 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_2 rfcs_2 rfcs_3 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_3 rfcs_3 rfcs_4 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_4 rfcs_4 rfcs_5 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_5 rfcs_5 rfcs_6 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_6 rfcs_6 rfcs_7 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_7 rfcs_7 rfcs_8 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_8 rfcs_8 rfcs_9 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_9 rfcs_9 rfcs_10 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_10 rfcs_10 rfcs_11 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_11 rfcs_11 rfcs_12 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_12 rfcs_12 rfcs_13 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_13 rfcs_13 rfcs_14 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_14 rfcs_14 rfcs_15 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_15 rfcs_15 rfcs_16 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_16 rfcs_16 rfcs_17 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_17 rfcs_17 rfcs_18 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_18 rfcs_18 rfcs_19 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_19 rfcs_19 rfcs_20 vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xrfcs_20 rfcs_20 vcass_filt vss sky130_fd_pr__res_high_po w=0.35 l=47.762
xcfcs vcass_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5

* amplifier
* 1 mA at gm/id 13, 400 um2 for flicker, narrow to keep the miller load near 1 pF
xmin x in vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
* 100 uA at gm/id 19 puts the cascode node pole above 300 MHz, l = 1 for gain
xmcas csa_out vcasn_filt x vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ad=43.5 as=43.5 pd=305.8 ps=305.8
* 0.9 mA, 90 reference fingers
xmsrc d_src vbp_filt s_src vdd sky130_fd_pr__pfet_01v8_lvt w=558 l=1 nf=90 ad=161.82 as=161.82 pd=1168.2 ps=1168.2
* 278 ohm, 0.25 V degeneration cuts its noise to 8% of the input device
xrsrc vdd s_src vss sky130_fd_pr__res_high_po w=20 l=15.8
* 0.9 mA at gm/id 9. short and narrow, because its drain and overlap are all that vdd sees on x,
* and no narrower, because its gate must stay 0.18 V above vss at ss, -20 C and 1.62 V
xmsc x vcass_filt d_src vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=12 ad=87 as=87 pd=606.96 ps=606.96
* 100 uA, ten load reference fingers
xmload d_load vbl_filt s_load vdd sky130_fd_pr__pfet_01v8_lvt w=463 l=2 nf=10 ad=134.27 as=134.27 pd=931.8 ps=931.8
* 1 kohm, a tenth of rpld
xrload vdd s_load vss sky130_fd_pr__res_high_po w=5 l=14.09
* 100 uA at gm/id 11. l = 1 and 150 um halve its drain on csa_out, and at a gain of 70 the load
* side still stays far above the nmos side
xmpc csa_out vcasp_filt d_load vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=6 ad=43.5 as=43.5 pd=303.48 ps=303.48
* no output compensation: cf, the drains and the polarity stage's gates hold 55 degrees at 1 pF

* control buffers, minimum inverters
xirst1n rst_n csa_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst1p rst_n csa_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirst2n rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst2p rst_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slow copy for the plate switches, so the reset switch opens before cf reconnects
xirst3n rst_nd rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst3p rst_nd rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirst4n rst_bd rst_nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirst4p rst_bd rst_nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiinj1n inj_n inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiinj1p inj_n inj vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiinj2n inj_b inj_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiinj2p inj_b inj_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit0n trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit0p trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* group 0 selected when trim0 is set and reset is low
xsel0na sel0 trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel0nb sel0 rst_bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel0pa sel0_m trim0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0pb sel0 rst_bd sel0_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisel0n sel0_n sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel0p sel0_n sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit1n trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit1p trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* group 1 selected when trim1 is set and reset is low
xsel1na sel1 trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel1nb sel1 rst_bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel1pa sel1_m trim1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1pb sel1 rst_bd sel1_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisel1n sel1_n sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel1p sel1_n sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit2n trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit2p trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* group 2 selected when trim2 is set and reset is low
xsel2na sel2 trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2nb sel2 rst_bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2pa sel2_m trim2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel2pb sel2 rst_bd sel2_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisel2n sel2_n sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel2p sel2_n sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xit3n trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit3p trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* group 3 selected when trim3 is set and reset is low
xsel3na sel3 trim3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3nb sel3 rst_bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3pa sel3_m trim3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel3pb sel3 rst_bd sel3_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisel3n sel3_n sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel3p sel3_n sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* feedback capacitor, fixed part
* 225.5 fF, 1.25 units under 250 fF at code 8, because the drawing adds feedback capacitance
xcf0 in pf sky130_fd_pr__cap_mim_m3_1 w=10.47 l=10.47
* low threshold, so that it conducts at csa_out's level at ss and -20 C, 1.62 V.
* about 0.35 kohm there with csa_out 70 mV either side of rest, a pole above 1.2 GHz with cf
xsf0n pf rst_nd fb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsf0p pf rst_bd fb vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsf0rn pf rst_bd vref_k vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsf0rp pf rst_nd vref_k vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim groups of 1, 2, 4 and 8 units
xct0_0 in pt0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* switches scaled with the group for the fixed part's r times c, wider than the capacitance ratio
* because narrow low-threshold devices conduct less per um
xst0n pt0 sel0 fb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xst0p pt0 sel0_n fb vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xst0rn pt0 sel0_n vref_k vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst0rp pt0 sel0 vref_k vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct1_0 in pt1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct1_1 in pt1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xst1n pt1 sel1 fb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst1p pt1 sel1_n fb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xst1rn pt1 sel1_n vref_k vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst1rp pt1 sel1 vref_k vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct2_0 in pt2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct2_1 in pt2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct2_2 in pt2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct2_3 in pt2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xst2n pt2 sel2 fb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst2p pt2 sel2_n fb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xst2rn pt2 sel2_n vref_k vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst2rp pt2 sel2 vref_k vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct3_0 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_1 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_2 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_3 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_4 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_5 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_6 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_7 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xst3n pt3 sel3 fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst3p pt3 sel3_n fb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xst3rn pt3 sel3_n vref_k vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst3rp pt3 sel3 vref_k vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset
* small and low threshold: the input sits near 0.75 V at ss and -20 C, where a standard gate is off.
* its charge at release lands on cf
xsrstn in rst_b csa_out vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrstp in rst_n csa_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* test injection
* 50 fF
xcinj in pinj sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* low threshold, because standard devices at cal levels near 0.9 v are off at ss and 1.62 v,
* which let a slow leak inject the charge and made the peak grow faster than the charge
xsinjhn pinj inj_n cal_hi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinjhp pinj inj_b cal_hi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinjln pinj inj_b cal_lo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinjlp pinj inj_n cal_lo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kohstrip_csa
