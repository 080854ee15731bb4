* gigrail power-down entry: pd rises with a 10 ns edge while the output regulates at no load
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/bias_source.spice
.param iload=0
.param pd=0
.param pd_edge=2u

Vdd vdd 0 {vdd}
Rsense out sense 1
Vdemand demand 0 {iload}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10n 25u 0 20n
let vout = v(out)
let pd = v(pd)
wrdata entry.txt vout pd
.endc
.end
