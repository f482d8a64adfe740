.subckt jaslna_decap vcc_rf vss
xcd1 vcc_rf vss cap_cmim w=70u l=70u            ; 7 x 7.35 pF
xcd2 vcc_rf vss cap_cmim w=70u l=70u
xcd3 vcc_rf vss cap_cmim w=70u l=70u
xcd4 vcc_rf vss cap_cmim w=70u l=70u
xcd5 vcc_rf vss cap_cmim w=70u l=70u
xcd6 vcc_rf vss cap_cmim w=70u l=70u
xcd7 vcc_rf vss cap_cmim w=70u l=70u
.ends jaslna_decap
