* gigrail operating point: output and pass gate at the lightest load, quiescent current after a start-up
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let vout = v(out)
let iq_op = -i(vdd) * 1e6
let gate_headroom = (v(vdd) - v(xdut.gate)) * 1e3
print vout
print gate_headroom
print vout iq_op > op_point.txt

* A failed operating point falls back to a transient one without an error, so iq is read at the
* settled end of a start-up from rest (the supply's time-zero values) and the op figure is kept
* beside it as a check.
tran 20n 40u
let vout = v(out)
let supply = -i(vdd)
wrdata op_tran.txt vout supply
.endc
.end
