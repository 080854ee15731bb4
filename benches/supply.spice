* gigrail bench supply, bias current, Kelvin sense and load demand
* op, dc, ac and noise take the dc values. A transient starts from the time-zero values, at rest,
* and ramps vdd from zero in ramp (10 us unless a bench sets it), and Ib in the same time after
* ib_delay, which is the start-up case. ac 1 on vdd is the input of the supply rejection and noise
* benches.
.param iload=0
.param ib_delay=0
.param ramp=10u
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u 0 {1u+ramp} {vdd})
Iib vdd ib dc 10u pwl(0 0 {1u+ib_delay} 0 {1u+ramp+ib_delay} 10u)
Rsense out sense 1
Vdemand demand 0 {iload}
