* gigrail bench supply, bias current, Kelvin sense and load demand
* op, dc, ac and noise take the dc values. A transient from uic ramps vdd from zero in 10 us,
* and Ib in 10 us after ib_delay, which is the start-up case. ac 1 on vdd is the input of the
* supply rejection and noise benches.
.param iload=0
.param ib_delay=0
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u 0 11u {vdd})
Iib vdd ib dc 10u pwl(0 0 {1u+ib_delay} 0 {11u+ib_delay} 10u)
Rsense out sense 1
Vdemand demand 0 {iload}
