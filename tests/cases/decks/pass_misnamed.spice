* an extraction under another name than gigrail_pass
.subckt gigrail_pass_1 gate out vdd
XM1 out gate vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
.ends gigrail_pass_1
