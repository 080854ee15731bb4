* gigrail_pass: common-source PMOS pass device
.subckt gigrail_pass gate out vdd

* 1.4 mm / 0.3 um, 140 fingers of 10 um
XMP out gate vdd vdd sg13_lv_pmos w=1800u l=0.3u ng=180
.ends gigrail_pass
