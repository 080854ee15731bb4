* gigrail start-up: vdd ramped 0 to nominal in 10 us, Ib with it or late
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* 20 ns steps read the peak and the settling as 10 ns steps do, within 10 uV and 1 ns. The record
* holds 40 us, more than twice the slowest settling (17 us, Ib 10 us late). A record shorter than
* the 50 us limit is stricter, never looser: a settling later than the record fails the tail check
* of the measure.
* The record starts from the operating point at time zero, where vdd and Ib are still 0, so it
* starts from rest. Initial conditions would take the harness's nodeset as the starting state.
tran 20n 40u
let vout = v(out)
let vdd = v(vdd)
let gate = v(xdut.gate)
wrdata startup.txt vout vdd gate
.endc
.end
