.subckt kohstrip_csa vdd vss in csa_out fb vref_k cal_hi cal_lo inj csa_rst trim3 trim2 trim1 trim0 ib_csa

* bias from ib_csa
* 10 uA at gm/id 8, one finger of the source
xpref ib_csa ib_csa s_ref vdd sky130_fd_pr__pfet_01v8_lvt w=6.2 l=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
* 30 kohm, the same 0.3 V drop as the source
xrref vdd s_ref vss sky130_fd_pr__res_high_po w=0.5 l=44.9
* 10 uA copy of the reference
xpcn vcasn ib_csa s_cn vdd sky130_fd_pr__pfet_01v8_lvt w=6.2 l=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
xrcn vdd s_cn vss sky130_fd_pr__res_high_po w=0.5 l=44.9
* cascode density at 10 uA, so the cascode node follows rncd
xncd vcasn vcasn s_ncd vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
* 55 kohm sets the cascode node near 0.52 V
xrncd s_ncd vss vss sky130_fd_pr__res_high_po w=0.5 l=83.3
* 10 uA into the pmos cascode diode
xncp vcasp vcasn s_ncp vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xrncp s_ncp vss vss sky130_fd_pr__res_high_po w=0.5 l=83.3
* pmos cascode density at 10 uA
xpcd vcasp vcasp s_pcd vdd sky130_fd_pr__pfet_01v8_lvt w=46.2 l=2 ad=13.4 as=13.4 pd=92.98 ps=92.98
* 60 kohm leaves 0.28 V across the load source
xrpcd vdd s_pcd vss sky130_fd_pr__res_high_po w=0.5 l=90

* source and load gate filter
* 1 Mohm and 20 pF, 8 kHz. the source copies the reference 95 times into the cascode node,
* so without it the bias mirror noise was 11 mV rms at out, three times the csa's own
xrfilt ib_csa vbp_filt vss sky130_fd_pr__res_high_po w=0.35 l=1003
xcfilt vbp_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=250
* cascode gate filters, 1 Mohm and 5 pF, 32 kHz, for the same mirror noise
xrfcn vcasn vcasn_filt vss sky130_fd_pr__res_high_po w=0.35 l=1003
xcfcn vcasn_filt vss sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5
xrfcp vcasp vcasp_filt vss sky130_fd_pr__res_high_po w=0.35 l=1003
xcfcp vcasp_filt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=62.5

* amplifier
* 1 mA at gm/id 13, 400 um2 for flicker, narrow to keep the miller load near 1 pF
xmin x in vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
* 50 uA at gm/id 22 keeps the cascode node gain near 10, l = 1 for gain
xmcas csa_out vcasn_filt x vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.6 ps=600.6
* 0.95 mA, 95 reference fingers
xmsrc x vbp_filt s_src vdd sky130_fd_pr__pfet_01v8_lvt w=589 l=1 nf=95 ad=170.8 as=170.8 pd=1233 ps=1233
* 316 ohm, 0.3 V degeneration cuts its noise to 6% of the input device
xrsrc vdd s_src vss sky130_fd_pr__res_high_po w=20 l=18.2
* 50 uA, five reference fingers
xmload d_load vbp_filt s_load vdd sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=5 ad=8.99 as=8.99 pd=64.9 ps=64.9
* 6 kohm, same 0.3 V drop
xrload vdd s_load vss sky130_fd_pr__res_high_po w=1 l=17.2
* 50 uA at gm/id 12, l = 2 for output resistance
xmpc csa_out vcasp_filt d_load vdd sky130_fd_pr__pfet_01v8_lvt w=231 l=2 ad=66.99 as=66.99 pd=462.6 ps=462.6
* 2.5 pF output compensation for 55 degrees with 1 pF at the input at ss, -20 C, 1.62 V
xccomp csa_out vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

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
* 228.8 fF, with 8 units gives 250 fF
xcf0 in pf sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55
* wide, its resistance in series with cf costs phase at ss and 1.62 V
xsf0n pf rst_nd fb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsf0p pf rst_bd fb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsf0rn pf rst_bd vref_k vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsf0rp pf rst_nd vref_k vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* trim groups of 1, 2, 4 and 8 units
xct0_0 in pt0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* small, a group is at most 21 fF
xst0n pt0 sel0 fb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst0p pt0 sel0_n fb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst0rn pt0 sel0_n vref_k vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst0rp pt0 sel0 vref_k vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xct1_0 in pt1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct1_1 in pt1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xst1n pt1 sel1 fb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst1p pt1 sel1_n fb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst1rn pt1 sel1_n vref_k vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst1rp pt1 sel1 vref_k vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xct2_0 in pt2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct2_1 in pt2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct2_2 in pt2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct2_3 in pt2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xst2n pt2 sel2 fb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst2p pt2 sel2_n fb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst2rn pt2 sel2_n vref_k vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst2rp pt2 sel2 vref_k vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xct3_0 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_1 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_2 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_3 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_4 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_5 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_6 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_7 in pt3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xst3n pt3 sel3 fb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst3p pt3 sel3_n fb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst3rn pt3 sel3_n vref_k vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst3rp pt3 sel3 vref_k vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reset
* small, its charge at release lands on cf
xsrstn in rst_b csa_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrstp in rst_n csa_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test injection
* 50 fF
xcinj in pinj sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* small, 0.1 ns with cinj
xsinjhn pinj inj_n cal_hi vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsinjhp pinj inj_b cal_hi vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsinjln pinj inj_b cal_lo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsinjlp pinj inj_n cal_lo vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends kohstrip_csa
