* gigrail_core: bias, error amplifier and trim, the drawn block
.subckt gigrail_core ref sense gate ib pd t4 t3 t2 t1 t0 vdd vss
XBIAS ib pd tail nbias gate vdd vss gigrail_bias
XEA ref sense gate mirr tail vdd vss gigrail_ea
XTRIM t4 t3 t2 t1 t0 mirr gate nbias vdd vss gigrail_trim
.ends gigrail_core
