* gigrail line regulation: 1.08 to 1.32 V input, referred to the output at the corner's supply
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice

.control
op
let nominal = v(out)
dc vdd 1.08 1.32 0.01
let n = length(v(out)) - 1
let regulation = 100 * abs(v(out)[n] - v(out)[0]) / (op1.nominal * 0.24)
print regulation
.endc
.end
