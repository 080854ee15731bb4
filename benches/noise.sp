* gigrail output noise, 10 Hz to 100 kHz, 5 mA, noiseless reference
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice
.param iload=5m

.control
noise v(out) vdd dec 20 10 100k 1
setplot noise2
let total = onoise_total * 1e6
print total
.endc
.end
