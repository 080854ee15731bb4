* gigrail power-down current: the vdd pin and the ib pin together, bias source on or off
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/bias_source.spice
.param iload=0
.param pd=1
.param ramp=10u

* The operating point takes the dc level, and a transient ramps vdd from zero in ramp with pd high
Vdd vdd 0 dc {vdd} pwl(0 0 1u 0 {1u+ramp} {vdd})
Rsense out sense 1
Vdemand demand 0 {iload}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let vdd_pin = (-i(vdd) - i(vbias)) * 1e6
let ib_pin = i(vib) * 1e6
let current = vdd_pin + ib_pin
let vout = v(out)
print vdd_pin ib_pin
print current
print vout
print vout current > pd_point.txt

* A failed operating point falls back to a transient one without an error and can leave a latch in
* either state, so the current is read again at the settled end of a power-up from rest with pd high.
* The current tails off slowly after the ramp (at ss_cold it still falls 5 nA from the 20 to 25 us
* mean to the 25 to 30 us one), so the record runs 40 us to pass the measure's 1 nA settling check.
tran 20n 40u
let vout = v(out)
let current = -i(vdd) - i(vbias) + i(vib)
wrdata pd_tran.txt vout current
.endc
.end
