* gigrail line step: 1.08 to 1.32 V and back, 1 us edges, 5 mA
.include cells/gigrail.spice
.include benches/harness.spice

* from the corner's supply to the bottom of the range, then the steps
Vdd vdd 0 PWL(0 {vdd} 2u {vdd} 12u 1.08 30u 1.08 31u 1.32 60u 1.32 61u 1.08 90u 1.08)
Iib vdd ib 10u
Rsense out sense 1
Vdemand demand 0 5m

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5n 90u
let vout = v(out)
let vdd = v(vdd)
wrdata linestep.txt vout vdd
.endc
.end
