* gigrail line step: 1.08 to 1.32 V and back, 1 us edges, 5 mA
.include cells/gigrail.spice
.include benches/harness.spice

* from the corner's supply to the bottom of the range, then the steps
Vdd vdd 0 PWL(0 {vdd} 1u {vdd} 5u 1.08 10u 1.08 11u 1.32 25u 1.32 26u 1.08 40u 1.08)
Iib vdd ib 10u
Rsense out sense 1
Vdemand demand 0 5m

* The time step is capped at 10 ns, not at the print step, which held every step to the print
* step and doubled the run time; the figures move by 0.3 % at most (runs/run_time.md).
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5n 40u 0 10n
let vout = v(out)
let vdd = v(vdd)
wrdata linestep.txt vout vdd
.endc
.end
