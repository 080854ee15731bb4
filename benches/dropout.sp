* gigrail dropout at 5 mA: input where the output is 2 % below its level at the corner's supply
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice
.param iload=5m

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* The input falls from the corner's supply, as a sagging supply does. The node's own voltage is
* written beside the sweep, since ngspice's transient fallback solves a point at the source's dc
* value instead. The sweep ends at 0.77 V, below every corner's dropout point (0.81 V at ff_hot
* is the lowest). Under it the start clamp takes over, at 0.756 V at ss_cold, where its hold node
* swings rail to rail within a millivolt of input, and some sweeps solved that point only by the
* fallback.
let top = @vdd[dc]
dc vdd $&top 0.77 -1m
let vout = v(out)
let gate = v(xdut.gate)
let supply = v(vdd)
wrdata dropout.txt vout gate supply
.endc
.end
