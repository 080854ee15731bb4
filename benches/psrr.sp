* gigrail supply rejection at 1 kHz
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice

.control
ac lin 1 1k 1k
let psrr_1k = -db(v(out) / v(vdd))
print psrr_1k
.endc
.end
