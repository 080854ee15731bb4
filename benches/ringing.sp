* gigrail ringing: a tenth more load at 0, 0.5 and 5 mA, 100 ns edges
.include cells/gigrail.spice
.include benches/harness.spice
.param level=0 kick=50u

Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rsense out sense 1
Vdemand demand 0 PWL(0 {level} 3u {level} 3.1u {level+kick})

* The time step is capped at 20 ns, not at the print step, which held every step to the print
* step and doubled the run time; the figures move by 0.3 % at most (runs/run_time.md).
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* 0 mA, kick 50 uA
tran 10n 25u 0 20n
let vout = v(out)
let iload = v(demand)
wrdata ringing_1.txt vout iload

* 0.5 mA
alterparam level=0.5m
alterparam kick=50u
reset
tran 10n 25u 0 20n
let vout = v(out)
let iload = v(demand)
wrdata ringing_2.txt vout iload

* 5 mA
alterparam level=5m
alterparam kick=0.5m
reset
tran 10n 25u 0 20n
let vout = v(out)
let iload = v(demand)
wrdata ringing_3.txt vout iload
.endc
.end
