* gigrail dropout at 5 mA: input where the output is 2 % below its level at the corner's supply
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice
.param iload=5m

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let top = @vdd[dc]
dc vdd 0.6 $&top 1m
let vout = v(out)
let gate = v(xdut.gate)
wrdata dropout.txt vout gate
.endc
.end
