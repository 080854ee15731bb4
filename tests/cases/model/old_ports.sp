* a bench whose macro has the ports from before the power-down pin
.subckt gigrail ref sense out ib t4 t3 t2 t1 t0 vdd vss
R1 out vss 12k
.ends gigrail
xdut ref sense out ib t4 t3 t2 t1 t0 vdd 0 gigrail
Vdd vdd 0 1.2
.control
op
.endc
.end
