.subckt kohstrip_core vdd vss in csa_out vref_k cal_hi cal_lo inj csa_rst trim3 trim2 trim1 trim0 ifb1 ifb0 lk_in_en lk_out_en ib_csa ib_krum
xcsa vdd vss in csa_out csa_out vref_k cal_hi cal_lo inj csa_rst trim3 trim2 trim1 trim0 ib_csa kohstrip_csa
xkrum vdd vss in csa_out vref_k csa_rst ifb1 ifb0 lk_in_en lk_out_en ib_krum kohstrip_krum
.ends kohstrip_core
