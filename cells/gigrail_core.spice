* gigrail_core: bias, error amplifier, trim and slew assist, the drawn block
.subckt gigrail_core ref sense gate ib pd t4 t3 t2 t1 t0 vdd vss
XBIAS ib pd pdn tail nbias biasm gate sense vdd vss gigrail_bias
XEA ref sense gate mirr tail vdd vss gigrail_ea
XTRIM t4 t3 t2 t1 t0 mirr gate nbias vdd vss gigrail_trim
XASSIST gate pdn vdd vss gigrail_assist
.ends gigrail_core
