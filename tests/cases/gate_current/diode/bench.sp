.include cells.spice
.subckt gigrail gate vdd vss
XCORE gate vdd vss gigrail_core
.ends gigrail
.param iforce=0.2u
.param vdd=1.2
Vdd vdd 0 {vdd}
xdut gate vdd 0 gigrail
Iforce gate 0 {iforce}
.control
op
print v(gate)
.endc
.param iforce=2u
.end
