* two pull-ups on the pass gate below the core, and the mirror's M4 beside them
.subckt switch_cell out control supply
XMS out control supply supply sg13_lv_pmos w=48u l=0.3u ng=12
.ends switch_cell

.subckt clamp_cell ib gate vdd vss
XMKH hold ib vdd vdd sg13_lv_pmos w=12u l=1u ng=1
XMKS hold ib vss vss sg13_lv_nmos w=1u l=2u ng=1
XCLAMP gate hold vdd switch_cell
.ends clamp_cell

.subckt amp_cell ref sense out mirr vdd vss
XM3 mirr mirr vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XM4 out mirr vdd vdd sg13_lv_pmos w=200u l=2u ng=20
XM1 out ref tail vss sg13_lv_nmos w=5u l=4u ng=1
XM2 mirr sense tail vss sg13_lv_nmos w=5u l=4u ng=1
* a net of the cell's own named gate, which is not the core's
XLOCAL gate ref vdd vdd sg13_lv_pmos w=1u l=1u ng=1
.ends amp_cell

.subckt slope_cell drive pdn supply ground
XCS slope ground cap_cmim w=16u l=16u
XFD slope slope supply supply sg13_lv_pmos w=0.5u l=1u ng=1
XFO drive slope supply supply sg13_lv_pmos w=20u l=1u ng=4
XFP slope pdn supply supply sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends slope_cell

.subckt gigrail_core ref sense gate ib pd vdd vss
XBIAS ib gate vdd vss clamp_cell
XEA ref sense gate mirr vdd vss amp_cell
XASSIST gate pdn vdd vss slope_cell
XPDP pdn pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XRG gate vdd vss rhigh w=0.5u l=20u
XMN gate ib vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends gigrail_core
