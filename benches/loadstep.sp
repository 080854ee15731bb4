* gigrail load step: 0 to 5 mA and back, 1 us edges
.include cells/gigrail.spice
.include benches/harness.spice

Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rsense out sense 1
* 15 us after each edge, three times the 5 us settling limit; the record starts from op
Vdemand demand 0 PWL(0 0 3u 0 4u 5m 19u 5m 20u 0)

* The time step is capped at 10 ns, not at the print step, which held every step to the print
* step and doubled the run time; the figures move by 0.3 % at most (runs/run_time.md).
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5n 36u 0 10n
let vout = v(out)
let iload = v(demand)
wrdata loadstep.txt vout iload
.endc
.end
