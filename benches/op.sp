* gigrail operating point: output and quiescent current at the lightest load
.include cells/gigrail.spice
.include benches/harness.spice
.param iload=0

Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rsense out sense 1
Vdemand demand 0 {iload}

.control
op
let vout = v(out)
let iq = -i(vdd)*1e6
print vout
print iq
.endc
.end
