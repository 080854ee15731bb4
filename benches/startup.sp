* gigrail start-up: vdd ramped 0 to nominal in 10 us, Ib with it or late
.include cells/gigrail.spice
.include benches/harness.spice
.param ib_delay=0
.param iload=0

Vdd vdd 0 PWL(0 0 1u 0 11u {vdd})
Iib vdd ib PWL(0 0 {1u+ib_delay} 0 {11u+ib_delay} 10u)
Rsense out sense 1
Vdemand demand 0 {iload}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10n 100u uic
let vout = v(out)
let vdd = v(vdd)
wrdata startup.txt vout vdd
.endc
.end
