* gigrail wake-up: pd falls with a 10 ns edge once the off state has settled
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/bias_source.spice
.param iload=0
.param pd=1
.param pd_edge=5u
.param from_rest=0
.param ramp=10u

* steady supply, or with from_rest a ramp from zero in ramp that pd holds off
Vdd vdd 0 pwl(0 {vdd*(1-from_rest)} 1u {vdd*(1-from_rest)} {1u+ramp} {vdd})
Rsense out sense 1
Vdemand demand 0 {iload}

* The record starts from the operating point with pd high, the settled off state. 20 ns steps
* read the wake-up time within 0.5 ns of 10 ns steps (tt and ss_hot, 5 mA).
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10n 25u 0 20n
let vout = v(out)
let pd = v(pd)
wrdata wakeup.txt vout pd
.endc
.end
