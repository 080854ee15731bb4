* gigrail load regulation: endpoint change from 0 to 5 mA at nominal input
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice

.control
dc vdemand 0 5m 0.25m
let n = length(v(out)) - 1
let regulation = abs(v(out)[n] - v(out)[0]) / 5m
print regulation
.endc
.end
