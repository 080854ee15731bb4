* gigrail_pass: common-source PMOS pass device
.subckt gigrail_pass gate out vdd

* 2.4 mm/0.3 um in 240 fingers of 10 um, sized at fs_hot: the fast pair holds the gate floor at
* 0.38 V while the slow PMOS is at its weakest, and 2.4 mm gives 285 mV of dropout there (1.8 mm gave 312 mV)
* L = 0.3 um: the ratio of on-current at fs_hot to off-current at ff_hot is best from 0.3 um up
* at ff_hot and no load the bleed alone sets the gate 182 mV below vdd, above the 150 mV that M4 needs
* ng = 240: the kit's model holds for 0.15 to 10 um a finger, and wider fingers simulate far weaker
* (48 of 50 um give 0.38 mA where 240 of 10 um give 10 mA at fs_hot, V_SD 0.3 V, gate at 0.33 V)
XMP out gate vdd vdd sg13_lv_pmos w=2400u l=0.3u ng=240
.ends gigrail_pass
