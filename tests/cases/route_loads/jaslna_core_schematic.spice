.subckt jaslna_core gin rfout vss
xa gin col vss leaf_a
xb col rfout vss leaf_b
.ends jaslna_core
