* gigrail dropout at 5 mA: input where the output is 2 % below its level at the corner's supply
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice
.param iload=5m

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* The input falls from the corner's supply, as a sagging supply does. Below dropout the start
* clamp engages with some hysteresis, and a rising sweep had to jump that fold: at ss_cold ngspice
* then fell back to a transient operating point, which takes the supply's dc value, so a few points
* came out at the wrong input. The node's own voltage is written beside the sweep to catch that.
let top = @vdd[dc]
dc vdd $&top 0.6 -1m
let vout = v(out)
let gate = v(xdut.gate)
let supply = v(vdd)
wrdata dropout.txt vout gate supply
.endc
.end
