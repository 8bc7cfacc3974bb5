* kohstrip charge-readout channel

.subckt kohstrip vdd vss in out iref vth cal_hi cal_lo inj csa_rst trim3 trim2 trim1 trim0
+ tpk2 tpk1 tpk0 pol ifb1 ifb0 lk_in_en lk_out_en cmp hit hit_clr

xbias vdd vss iref ib_csa ib_krum ib_shp ib_pol ib_cmp vref_k vref_sh vref_out kohstrip_bias

xcore vdd vss in csa_out vref_k cal_hi cal_lo inj csa_rst trim3 trim2 trim1 trim0
+ ifb1 ifb0 lk_in_en lk_out_en ib_csa ib_krum kohstrip_core

xshaper vdd vss csa_out vref_k out pol tpk2 tpk1 tpk0 vref_sh vref_out ib_shp ib_pol kohstrip_shaper

xcomp vdd vss out vth cmp hit hit_clr ib_cmp kohstrip_comp

* wire loads between blocks, about 0.1 fF/um on metal 2 to 4
cw_csa_out csa_out vss 15f
cw_vref_k vref_k vss 30f
cw_out out vss 25f
cw_bias ib_csa vss 20f
.ends kohstrip
