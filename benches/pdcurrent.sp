* gigrail power-down current: the vdd pin and the ib pin together, bias source on or off
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/bias_source.spice
.param iload=0
.param pd=1

Vdd vdd 0 {vdd}
Rsense out sense 1
Vdemand demand 0 {iload}

.control
op
let vdd_pin = (-i(vdd) - i(vbias)) * 1e6
let ib_pin = i(vib) * 1e6
let current = vdd_pin + ib_pin
let vout = v(out)
print vdd_pin ib_pin
print current
print vout
.endc
.end
