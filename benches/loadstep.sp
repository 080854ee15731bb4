* gigrail load step: 0 to 5 mA and back, 1 us edges
.include cells/gigrail.spice
.include benches/harness.spice

Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rsense out sense 1
Vdemand demand 0 PWL(0 0 10u 0 11u 5m 40u 5m 41u 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5n 70u
let vout = v(out)
let iload = v(demand)
wrdata loadstep.txt vout iload
.endc
.end
