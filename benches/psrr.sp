* gigrail supply rejection at 1 kHz
.include cells/gigrail.spice
.include benches/harness.spice
.param iload=0

Vdd vdd 0 dc {vdd} ac 1
Iib vdd ib 10u
Rsense out sense 1
Vdemand demand 0 {iload}

.control
ac lin 1 1k 1k
let psrr_1k = -db(v(out) / v(vdd))
print psrr_1k
.endc
.end
