* only the mirror's M4 between the pass gate and vdd
.subckt amp_cell ref sense out mirr vdd vss
XM3 mirr mirr vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XM4 out mirr vdd vdd sg13_lv_pmos w=200u l=2u ng=20
XM1 out ref tail vss sg13_lv_nmos w=5u l=4u ng=1
.ends amp_cell

.subckt gigrail_core ref sense gate ib pd vdd vss
XEA ref sense gate mirr vdd vss amp_cell
XMN gate ib vss vss sg13_lv_nmos w=1u l=1u ng=1
XPD pdn pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends gigrail_core
